==============
Register file
==============

The register file is the block in which the library's row cells are placed and routed, and the
one that the area rows of the specification quote. It holds WORDS words of BITS bits. Each bit is
a px_bit_1 with its own px_rdrv_1 onto the column's read bitline, and each word has two px_wld_2,
one for the write wordlines and one for the read enables. Kit cells capture the write data, gate
the clock of the addressed word, decode the addresses and buffer the data and read lines.
``python -m plexbit array WORDS BITS`` (``plexbit/array.py``) writes its structural Verilog, its
constraints, its floorplan and its placement script. The same generator writes the kit-only
arrays that the area rows compare against, with the same ports, periphery and placement script
(Kit references below). ``make array`` takes the 8x8 block ``px_rf8x8`` and the same array of kit
cells ``kit_rf8x8`` through OpenROAD-flow-scripts into ``build/array``, each at the utilisation of
the committed search.

Ports
=====

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Port
     - Width
     - Function
   * - CLK
     - 1
     - Clock. A write presented before a rising edge is written while CLK is high after it.
   * - WE
     - 1
     - Write enable, sampled at the rising edge
   * - WADDR
     - log2 WORDS
     - Write word address, sampled at the rising edge
   * - WDATA
     - BITS
     - Write data, captured at the rising edge
   * - RADDR
     - log2 WORDS
     - Read word address
   * - RDATA
     - BITS
     - Read data, combinational from RADDR

A one-word block has no address ports.

Operation
=========

WDATA is captured at the rising edge of CLK by one sg13g2_dfrbpq_1 a bit, whose resets share one
sg13g2_tiehi. WE and the decoded WADDR reach the GATE of each word's sg13g2_lgcp_1, which is
transparent while CLK is low and so samples them at the same edge. The gated clock drives the
word's write px_wld_2, which drives WL and WL_B across its bits for the high phase. The data on D
stays put until the next rising edge, long after WL has fallen, so the bits see no hold race.

Each bit's QB drives its px_rdrv_1 onto the column's bitline. The read decoder enables the read
px_wld_2 of exactly one word for every RADDR, which drives RE and RE_B across its read drivers,
so a bitline never floats and needs no keeper. For that reason the generator refuses a word count
that is not a power of two. px_rdrv_1 inverts QB, so the bitline carries the stored bit, and an
sg13g2_buf_1 drives it onto RDATA.

The decoders are NOR gates on the true and inverted address lines (sg13g2_nor4_1 with WE's
complement for writes, sg13g2_nor3_1 for reads, at 8 words). Above 8 words the address is
predecoded in two groups and each word's select is an AND of one line of each. Each data line is
buffered once for every eight words (sg13g2_buf_2), so that no buffer drives more than eight bit
loads.

.. list-table:: Instances of px_rf8x8
   :header-rows: 1
   :widths: 40 15 45

   * - Cell
     - Count
     - Use
   * - px_bit_1, px_rdrv_1
     - 64 each
     - bits and their read drivers
   * - px_wld_2
     - 16
     - write wordlines and read enables, two a word
   * - sg13g2_lgcp_1
     - 8
     - word clock gates
   * - sg13g2_nor4_1, sg13g2_nor3_1
     - 8 each
     - write and read decoders
   * - sg13g2_inv_1
     - 7
     - WE and address complements
   * - sg13g2_dfrbpq_1, sg13g2_buf_2, sg13g2_buf_1
     - 8 each
     - WDATA capture, data-line buffers, read buffers
   * - sg13g2_tiehi
     - 1
     - the flip-flops' resets

Kit references
==============

The area rows quote the px block against arrays built from kit cells alone. ``plexbit array
--kind KIND`` writes each of them with the same ports, the same periphery (data flip-flops and
their shared tie, data-line buffers, word clock gates and write decoders) and the same placement
script. Every reference stores in sg13g2_dlhrq_1, whose RESET_B pins share the one sg13g2_tiehi of
the data flip-flops, and each word's clock gate drives the GATE pins of its latches directly, in
place of the write px_wld_2. Only the read path differs.

.. list-table:: Blocks of the 8x8 comparison (cell areas from the LEF sizes)
   :header-rows: 1
   :widths: 16 14 40 10 10 10

   * - Block
     - Kind
     - Read path
     - Instances
     - Cell area (µm²)
     - Stack width (µm)
   * - px_rf8x8
     - px
     - px_rdrv_1 a bit onto the bitline, read px_wld_2 a word, sg13g2_buf_1 onto RDATA
     - 200
     - 3093.6
     - 35.52
   * - kit_rf8x8
     - kit
     - sg13g2_einvn_2 a bit, enabled low by an sg13g2_nand3_1 decoder, sg13g2_inv_1 onto RDATA
       because einvn_2 inverts
     - 184
     - 3717.7
     - 46.08
   * - kitao_rf8x8
     - kit_andor
     - sg13g2_a22oi_1 on the one-hot read selects of two words and sg13g2_nand4_1 over four of
       them, a bit
     - 152
     - 3064.5
     - 28.80
   * - kitmux_rf8x8
     - kit_mux
     - two sg13g2_mux4_1 and one sg13g2_mux2_1 a bit on RADDR, with no read decoder
     - 125
     - 3295.0
     - 28.80
   * - kittri_rf8x8
     - kit_tristate
     - sg13g2_ebufn_2 a bit, enabled low by an sg13g2_nand3_1 decoder, sg13g2_buf_1 onto RDATA
     - 184
     - 3848.3
     - 48.00

kit_rf8x8 is the same array as the px block, and the ``array_area_vs_kit`` row quotes it. The
other three are the forms of the smallest kit array. All three were built and searched, and the
smallest kit array is the one with the least routed core in the committed search, so the choice
rests on routed results and not on cell area alone. By cell area the AND-OR form is smallest,
because its read logic costs 6.8 µm² a bit against 11.8 µm² for the mux tree and 18.1 µm² for a
three-state buffer.

Floorplan and placement
=======================

Each word is one pair of kit rows, 7.56 µm, with the write px_wld_2 at the left, then each bit
and its read driver in column order, then the read px_wld_2. An 8-bit word is 74 sites (35.52
µm) wide, and the columns of all words line up, so a bitline and a data line each run straight
up the stack. The placement script ``place.tcl`` runs after the floorplan step and fixes the stack
(status FIRM), each word in the orientation of its PxSite row (R0 and MX alternate as the kit's
rows do). The global placer places only the kit cells, in the space right of the stack.

A kit reference's word takes the two kit rows of its row pair, the lower row holding bits 0 to 3
and the upper row bits 4 to 7, each latch followed by its read driver where the read path has one.
So the kit stacks are as tall as the px stack, and each bit's column lines up in every word. With
``--placement global`` the script fixes nothing and the global placer places every cell. The
utilisation search routes each kit reference both ways.

The core's height is the word stack's and only its width follows the utilisation. A floorplan
with fewer row pairs than words is refused. The core's corner lies on the site grid, on the kit's
row grid (OpenROAD snaps the corner to both) and on the block's tracks, which ``flow/tracks.tcl``
puts every 0.48 µm in x and every 0.42 µm in y on Metal1 to Metal5, from the die's origin. A PxSite
row is 18 tracks tall and a site one track wide, so every cell of the block sees the same track
phase in every orientation.

Flow
====

``flow/config.mk`` is the design configuration of ORFS for every block. The flow runs in a make
of its own in ``build/array/NAME/flow``, always with two threads so that a committed utilisation
routes the same on every machine, and its final views are copied into ``build/array/NAME``.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Setting
     - Why
   * - SYNTH_NETLIST_FILES
     - The generated netlist is taken as it is, with no synthesis.
   * - ADDITIONAL_LEFS, ADDITIONAL_GDS, ADDITIONAL_SITES
     - The committed cell LEFs, the drawn GDS and PxSite.
   * - ADDITIONAL_TYP_LIBS
     - The platform builds LIB_FILES from it and ignores ADDITIONAL_LIBS.
   * - MAKE_TRACKS (``flow/tracks.tcl``)
     - The stock Metal2 pitch of 0.42 µm in x misses the site grid.
   * - PDN_TCL (``flow/pdn.tcl``)
     - Metal1 followpins on every kit row, Metal4 straps 1.84 µm wide every 20.16 µm, and the
       supply pins on the straps. The stock grid's core ring needs a core of about 100 µm.
   * - PRE_FLOORPLAN_TCL (``flow/pre_floorplan.tcl``)
     - Joins VDD and VSS with global_connect, then sets dont_touch on every instance with a
       three-state output and on its nets. In the other order global_connect skips the drivers.
   * - POST_FLOORPLAN_TCL (the generated ``place.tcl``)
     - Fixes the word stack, and sets dont_touch on the data-line buffers, which timing-driven
       global placement would otherwise remove.
   * - PRE_CTS_TCL (``flow/pre_cts.tcl``)
     - Leaves the nets that px_wld_2 drives out of CTS, which otherwise buffers WL (a clock pin
       of the bit) and not WL_B, and the word clock nets, so that a kit reference's clock gates
       drive the GATE pins directly. CTS still builds the trees of the flip-flops and clock gates.
   * - SKIP_REPAIR_TIE_FANOUT
     - Keeps one tie for all resets, eight in the px block and 72 in a kit reference.
   * - FILL_CELLS
     - Filler cells only, because the kit's decap cells break M1.b.

The clock is 400 MHz (2.5 ns), with 0.5 ns of input and output delay at every port. The flow
adds a buffer at every port and a small clock tree, which the checks below count apart from the
generated instances.

Pin access
==========

Every signal pin keeps free Metal2 above at least two Via1 landings on the block's tracks, because
the router reaches a Metal1 pin only through a Via1 from Metal2 or along Metal1. The LEF writer
puts a pin's own metal on every layer into its PIN and writes other nets' metal into OBS as drawn,
cut into rectangles. ``tests/test_landings.py`` counts the landings on the drawn cells.

.. list-table:: Via1 landings on the block's tracks
   :header-rows: 1
   :widths: 20 80

   * - Cell
     - Pins (landings)
   * - px_bit_1
     - D 2, WL 2, WL_B 2, QB 6
   * - px_rdrv_1
     - A 2, RE 1, RE_B 2, Z 2
   * - px_wld_2
     - A 2, WL 4, WL_B 6

px_bit_1 was re-pinned for this. Its first drawing had ns reach its bridge column in Metal2 at
level 8, between the WL and WL_B pads on track 2, so that neither pad had a free landing (and
D had one). The ns wire now runs in Metal1, Metal2 stays on tracks 3 and 4, and WL and WL_B each
take a row of landings on tracks 1 and 2. px_rdrv_1's RE keeps one landing, because the tall
stack's supply straps close the tracks above and below. It is listed as a strict miss in the test,
and the router finds access points for it off the tracks.

``make pin-access`` (``plexbit/pin_access.py``) places every cell in a small block with the
block's tracks, in each of the orientations N, FS, FN and S, at three site offsets and two row
pairs, and once more as two abutted words, and runs OpenROAD's pin access on it. It fails on a
pin with fewer than two access points and on any DRT-0073. On the committed LEFs every pin of
every placement has at least three points (the router stops looking at three), and the first
px_bit_1 LEF, kept as ``tests/cases/px_bit_1_first.lef``, fails with no access point for D in
all four orientations. With the router asked for 20 points, px_rdrv_1's RE still had only 3,
and every other pin 9 or more, so RE is the pin nearest to failing.

Utilisation search
==================

Each block is routed at the highest utilisation that routes with no DRC marker. Utilisation here
is the generated cell area over the core, so the flow's own port buffers, repair buffers and clock
tree count against the block that needs them. ``make array-utilisation``
(``plexbit/utilisation.py``) writes each block at a target, takes it through the flow in a run
folder of its own under ``build/utilisation``, and calls the run clean when the flow ends and
detailed routing leaves no marker, counted both in the route metrics and in the router's DRC
report. Otherwise the run's result is the flow's first error. The target starts at 80 % and steps
by 5 % up while clean (down while not), and is then bisected to 1 % between the last clean and the
first failing target, with at most 14 flows a block and placement. The core's height stays the word
stack's and only its width moves, in whole sites (D23). Each kit reference is searched twice, with
its stack placed by the script and with the flow's global placement, and its figure is the smaller
of the two routed cores, so the script never makes a kit array look worse than the flow would.

Every flow of the last search is committed in ``flow/utilisation.csv`` (block, placement, target,
core width, result, core area, cell area and instances), with the chosen run of each block marked.
The search also writes ``flow/NAME.mk`` for each block, which ``make array`` reads. A search of
some blocks only (``python -m plexbit.utilisation --kinds px``) keeps the committed rows of the
others. CI routes
px_rf8x8 and kit_rf8x8 at these values. The forms of the smallest kit array are routed only by
the search, because their row is a stretch row (D25). The search is run again whenever a cell's
size changes, and the array_area bench fails when a routed core differs from the committed one.

.. list-table:: The committed search (make array-utilisation, 2026-12-20, and px_rf8x8 on 2026-12-21)
   :header-rows: 1
   :widths: 16 10 8 14 12 40

   * - Block
     - Placement
     - Flows
     - Densest clean
     - Core (µm²)
     - First failing target above it
   * - px_rf8x8
     - script
     - 6
     - 91 % (chosen)
     - 3425.6
     - 92 %, DPL-0036 Detailed placement failed
   * - kit_rf8x8
     - script
     - 6
     - 92 % (chosen)
     - 4064.3
     - 93 %, DPL-0036 Detailed placement failed
   * - kit_rf8x8
     - global
     - 6
     - 91 %
     - 4093.3
     - 92 %, DPL-0036 Detailed placement failed
   * - kitao_rf8x8
     - script
     - 6
     - 89 % (chosen)
     - 3454.6
     - 90 %, GPL-0301 Utilization 100.482 % exceeds 100%
   * - kitao_rf8x8
     - global
     - 6
     - 88 %
     - 3483.7
     - 89 %, DPL-0036 Detailed placement failed
   * - kitmux_rf8x8
     - script
     - 6
     - 91 % (chosen)
     - 3628.8
     - 92 %, DPL-0036 Detailed placement failed
   * - kitmux_rf8x8
     - global
     - 6
     - 89 %
     - 3715.9
     - 90 %, DPL-0036 Detailed placement failed
   * - kittri_rf8x8
     - script
     - 7
     - 93 % (chosen)
     - 4151.4
     - 94 %, DPL-0036 Detailed placement failed
   * - kittri_rf8x8
     - global
     - 4
     - 82 %
     - 4702.9
     - 83 %, RSZ-0074 Failed to build tree from global routes

In every block but two the first failing run stopped in detailed placement (DPL-0036), not in
routing. The utilisation counts only the generated cells, and the flow adds port buffers, a clock
tree and repair buffers on top. In the three such runs we read (px_rf8x8 at 92 %, kit_rf8x8 at 93 %
with the script and at 92 % placed freely), global placement reported a minimum feasible density of
0.90 to 0.94, and detailed placement left one to three cells without a legal site. Two runs stopped
elsewhere. kitao_rf8x8 at 90 % with the script stopped in global placement (GPL-0301), because the
cells left to the global placer, the flow's buffers among them, needed 100.5 % of the space beside
the stack. kittri_rf8x8 placed freely failed at 83 % and 85 % in the resizer (RSZ-0074), which
could build no route tree for a bitline whose eight drivers lay scattered, the fault that the
placement script exists for (D19).

The committed search was made in two runs on 2026-12-20, each with three flows at a time on six
cores. The first was stopped after 43 finished flows, when one globally placed AND-OR run had spent
over 20 minutes in its stubborn-tile iteration, to add the iteration limit of ``flow/config.mk``.
Every clean run up to then had converged by iteration 4, and the one that needed iteration 6
(kitao_rf8x8 at 85 %, placed freely) is within the limit. The second run, with ``--reuse``, judged
those finished flows again from their files and ran the rest, in 19 min 43 s.

Blocks
======

ratio_to_kit and ratio_to_smallest_kit are the routed core over that of the reference, the
figures of the ``array_area`` bench. Core area a bit is the routed core over 64.

.. list-table:: The three 8x8 blocks, from the committed search (px_rf8x8 and kit_rf8x8 also routed by ``make array`` in CI)
   :header-rows: 1
   :widths: 16 11 12 11 12 10 14 14

   * - Block
     - Utilisation
     - Core (µm²)
     - Core a bit (µm²)
     - Cell area (µm²)
     - Instances
     - Ratio to kit_rf8x8
     - Ratio to kitao_rf8x8
   * - px_rf8x8
     - 91 %
     - 3425.6
     - 53.52
     - 3093.6
     - 232
     - 0.843
     - 0.992
   * - kit_rf8x8 (same array)
     - 92 %
     - 4064.3
     - 63.50
     - 3717.7
     - 216
     - 1
     - 1.176
   * - kitao_rf8x8 (smallest kit array)
     - 89 %
     - 3454.6
     - 53.98
     - 3064.5
     - 183
     - 0.850
     - 1

Instances are the flow's count of the final block without fillers, so they include the port
buffers and clock tree that the flow adds. The smallest kit array is the AND-OR form, as its cell
area predicts. The mux tree routed at 3628.8 µm² and the three-state form at 4151.4 µm².

The px block misses the specification's 0.75 against the same kit array. Counted cell by cell it
has 0.83 of kit_rf8x8's cell area, and both reach about the same utilisation, so the routed ratio
follows the cell areas. px_bit_1 is five sites wide, and the area budget in the architecture puts a
four-site bit at about 0.75, but a four-site px_bit_1 cannot be drawn in the frame (design review
D31). The shortfall stays in ``signoff/pending`` with the measured figure until px_bitr_1, with the
read port inside the bit, closes it.

The ``array_area`` bench (``benches/array_area.py``, ``plexbit/array_area.py``) reads the routed
core of px_rf8x8 and kit_rf8x8 from the final report of ``make array`` and that of the smallest kit
array from ``flow/utilisation.csv``, which it names as such. Before it prints a ratio, it holds
each routed block's core to a hand figure, the LEF areas of its generated cells over its committed
utilisation, within 3 %, and to the committed search within 0.1 %, and it counts exactly one tie
cell in each routed netlist (D7). At the 91 % of px_rf8x8 the hand figure is 3093.6 µm² over 0.91,
3399.5 µm², against the routed 3425.6 µm² (0.8 % more, the width rounded up to a whole site), and
at the 92 % of kit_rf8x8 it is 4041.0 µm² against 4064.3 µm². signoff's spec check runs the same
command as the bench of both array_area rows, but it voids the figures of a command that does not
open the extracted netlist of the cell it names ("never read $SIGNOFF_NETLIST"), and a routed core
area needs none. So ``make array-area`` runs the bench in ``make test`` and stands in, and the row
stays in ``signoff/pending`` with a reason that starts with ``tool:`` and gives the figures. The
stretch row prints as not measured.

Routed blocks
=============

The figures below come from ``taskset -c 0,1 make array gatelevel`` on 2026-12-21 at the committed
utilisation (5 min 57 s in all), and from ``python -m plexbit.routed`` on each result.

.. list-table:: The blocks that CI routes
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - px_rf8x8
     - kit_rf8x8
   * - Utilisation, placement
     - 91 %, script
     - 92 %, script
   * - Core
     - 56.64 by 60.48 µm, 3425.6 µm²
     - 67.20 by 60.48 µm, 4064.3 µm²
   * - Generated cell area
     - 3093.6 µm²
     - 3717.7 µm²
   * - Instances
     - 200 generated; 23 port buffers, 9 clock-tree buffers and 31 fillers added
     - 184 generated; 23 port buffers, 9 clock-tree buffers and 23 fillers added
   * - DRC markers after detailed routing
     - 0
     - 0
   * - signoff's routed check
     - DRC and LVS pass
     - not run (the routed check takes the library's block)
   * - Worst word driver load
     - w3_wld/WL_B, 21.7 of 32 fF
     - w6_gate/GCLK, 33.4 of 300 fF
   * - Timing at tt, 2.5 ns
     - no setup, hold, slew, capacitance or fanout violation
     - no setup, hold, slew, capacitance or fanout violation
   * - Flow time, two threads
     - 2 min 50 s (108 s in the steps' own reports)
     - 3 min 4 s (117 s in the steps' own reports)

kit_rf8x8 is the same block as on 2026-12-20, when its flow took 2 min 1 s (67 s in the steps'
reports), so a flow's time varies by about half from one run to the next on this machine.

The first routed run, with the Liberty of the first release, reported the read buffers' inputs
at 3.7 to 4.9 ns of slew against sg13g2_buf_1's 2.51 ns limit, because the disable arcs of
px_rdrv_1 then carried the slow pull of a resistor (design review D21). With the disable arcs
defined as the driver's own turn-off time (library document, Characterisation) the slews are
within their limits.

Checks on the routed blocks
===========================

``python -m plexbit.routed`` reads a routed database with both Liberty files and the block's
SPEF in one OpenROAD run, and checks it against the generated netlist. ``tests/test_routed.py``
runs it on px_rf8x8 and kit_rf8x8 and breaks a copy of a summary for each check, which must then
fail.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Check
     - Case
     - Rule
   * - instances
     - D12
     - Every generated instance is in the block under its name and master, and their count equals
       the netlist's. Instances that the flow adds are listed apart.
   * - supplies
     - D13
     - No instance has a VDD or VSS terminal that is open or on the other supply.
   * - wordline pairs
     - D20
     - Every WL, WL_B, RE and RE_B pin is on a net driven only by its word's px_wld_2, and in
       the kit references every latch GATE, three-state TE_B and AND-OR select pin is on a net
       driven only by the instance that the netlist gives it, with no cell inserted.
   * - wordline loads
     - D19
     - Each output of px_wld_2 and of the word clock gates has a routed load (pins and wire,
       from the SPEF) within its Liberty max_capacitance.
   * - Liberty
     - D22
     - The flow's LIB_FILES, from ORFS's own make and from the flow's step logs, names the
       project's Liberty.

The tests also count exactly one tie cell in each routed block. The first kit_rf8x8 run, made
before the word clock nets were left out of CTS, had two sg13g2_buf_2 of clock tree on each word's
GATE net, and the wordline check failed on all 64 latches.

The wire load is taken from the SPEF's own net totals. OpenSTA's SPEF reader drops the wire of a
net whose name is also that of an instance (STA-1652), which the first generator did with its
wordline drivers, so they are now named ``w{k}_wld`` and ``w{k}_rld``. Since the rename, STA's own
load of every wordline output, from its max_capacitance report, agrees with the pins plus the
SPEF's wire within 0.003 %. By hand, a write wordline carries eight WL pins of 1.52 fF from the
Liberty, 12.16 fF against STA's 12.15 fF, and WL_B eight of 1.77 fF, 14.16 fF against 14.16 fF.
The wire adds 3 to 9 fF over the 35.52 µm word (routed px_rf8x8 of 2026-12-21).

Gate-level write-then-read
==========================

``make gatelevel`` (``plexbit/gatelevel.py``) simulates each routed block in Icarus Verilog
(Debian's iverilog 12), on its generated netlist and on the routed netlist written from the final
database. The cells' Verilog models carry their specify delays, compiled with ``-gspecify``, and
the kit's models come from the PDK. The kit's models give every path zero delay, and Icarus 12
runs no timing checks, so the bench drives the delayed signals of the kit's timing checks from
their inputs in a copy of the models, as IEEE 1364 does with timing checks off.

The bench writes every word and reads every word back, in five passes of different data (a
seeded random set of distinct words, its complement, and three column patterns), so that every
bit stores both values and every two bits of a word differ in some pass. WADDR and WDATA change
in every cycle, and every second write is followed by a cycle with WE low that presents a written
word's complement, so that a spurious write shows. Inputs change 0.5 ns after each rising edge
and RDATA is compared with a model of the memory 1.5 ns later. The run fails on any mismatch, an
X or Z read, a compiler message outside three known ones on the kit's models, a missing file or
tool, and a log that is incomplete or garbled.

.. list-table:: Gate-level runs of 2026-12-20
   :header-rows: 1
   :widths: 24 16 30 30

   * - Block
     - Reads checked
     - Generated netlist
     - Routed netlist
   * - px_rf8x8
     - 99
     - pass
     - pass
   * - kit_rf8x8
     - 99
     - pass
     - pass
   * - px_rf16x8
     - 199
     - pass
     - pass
   * - px_rf1x8
     - 9
     - pass
     - pass

``tests/test_gatelevel.py`` runs every kind at 8x8 and the px block at 1, 2 and 16 words on their
generated netlists, and the routed px_rf8x8. A copy of the px netlist whose write px_wld_2 of
words 2 and 5 trade their outputs (``tests/faults/wordlines_swapped.patch``) fails with 23
mismatches, all on those two words, and a copy with one bit's D on another data line fails on
that word.

The bench checks function with the cells' own delays, not timing. The kit cells are zero-delay,
nothing is back-annotated, and RDATA is sampled once a cycle. On an RADDR change the model shows
RDATA at X for about 0.12 ns, while the old read enable has turned off and the new one not yet
on, so the bitline is briefly undriven. In silicon the bitline keeps its charge over that time.

Other word counts
=================

``make array WORDS=N`` takes the px block of N words through the same flow at px_rf8x8's
committed utilisation, or at ``px_rfNx8_UTILISATION`` when given. Each was run once, on
2026-12-21, with ``make array gatelevel`` on two cores, and checked with ``python -m
plexbit.routed``.

.. list-table::
   :header-rows: 1
   :widths: 20 18 22 40

   * - Block
     - Utilisation
     - Core, a bit
     - Result
   * - px_rf16x8
     - 91 %
     - 6444.8 µm², 50.4 µm²
     - Routed clean. Each data line has two sg13g2_buf_2, eight bit loads each, and the address
       is predecoded in two groups. Every routed check passes (393 generated instances, 512
       wordline pins on 64 nets, worst wordline load 21.8 of 32 fF). 4 min 5 s with the
       gate-level runs, on two cores beside other runs.
   * - px_rf1x8
     - 70 %
     - 1179.4 µm², 147.4 µm²
     - With the four-site px_wld_2 of 2026-12-20, 90 % and 80 % failed in detailed placement
       (DPL-0036), because the one row pair is 7.56 µm tall and its eight sg13g2_dfrbpq_1 are
       12.96 µm wide each, and the current cells were run at 70 % only. It routed clean.
       The instance, supply, wordline and Liberty checks pass. The load check fails on the read
       px_wld_2, whose A is tied high: STA gives a constant net no max_capacitance check, so its
       outputs have no limit in the summary. By hand they carry eight RE pins and a 36 µm wire,
       far below 32 fF.

``make pictures`` renders every cell and the routed blocks to PNG under ``build/pictures``.
