=============
Design review
=============

Plexbit is a library of dense storage cells for small register files and latch arrays in 1.2 V
IHP SG13G2 blocks. The cells are double-height and sit in pairs of kit rows, and their
layouts are drawn by klayout.db code from a table of the kit rule values (``rules/sg13g2.toml``).
The ``signoff`` command judges every view against the locked limits, and no release is cut while
``signoff/pending`` still holds a row.

The plan for the first release (px_bit_1, px_wld_2 and px_rdrv_1, routed in an 8 by 8 register
file) has been read for faults twice. Cases D1 to D12 come from the first reading. Most of them
were found by reading the plan and by hand calculation, D11 by a test cell routed in a block and
D12 by a kit-only array taken through the flow. S1 and S2 come from the second reading and were
found from the plan alone. R1 came from the results of the candidate study, which the storage
candidate study document reports in full. D13 came from routing px_wld_2 in a block at the first
review. D14 to D17 come from a reading of the latch study against the paper and from the study's
own listed misses, and D18 to D29 from the review of the three central cells, where the cells were
placed in an 8x8 array beside the project and taken through the stock flow, and the plan was read
once more. D31 came from drawing attempts for the sizing loop.

Findings
========

Each fix below is part of the plan. Where the test that covers a case is not written yet, the
last column gives the key of the row in ``signoff/pending`` that holds it.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 29 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With the bit (4 sites) and its read driver (3 sites) as separate cells, and the shared cells
       of a word spread over its eight bits, a bit takes 39.0 µm², which is 0.87 of the smallest
       array that kit cells can make (AND-OR read path). The first plan hid this by comparing
       against a mux-tree array with a goal formula that left the shared cells out.
     - high
     - Area is quoted against two kit-only arrays, the same array built from kit cells and the
       smallest kit array. An area budget table replaces the goal formula, and px_bitr_1 (read
       port inside, 4 sites, 0.63 of the smallest kit array) is the first cell of the core set.
     - The array_area bench (``plexbit/array_area.py``) gives both array_area rows from routed
       cores, run by ``make array-area`` because signoff voids a command that reads no netlist.
       On 2026-12-20 px_rf8x8 had 0.84 of kit_rf8x8's routed core and 0.98 of the smallest kit
       array's (register file document, Blocks). The first misses the specification's 0.75 and
       is pending as ``plexbit:spec:array_area_vs_kit`` with its figure.
   * - D2
     - The hold test toggled D at 400 MHz for the whole 10 µs. One microsecond of such a run took
       12.5 s, and the 52 hold runs of the library bit and about 300 of the study would have
       taken hours in CI.
     - high
     - D is held at the opposite level for the 10 µs (about 0.7 s a run) and toggles only for the
       16 cycles after it. One deck holds a 0-storing and a 1-storing instance.
     - The survival and survival_mismatch benches of ``signoff/study.toml`` hold for 10 µs with D
       still and then toggle D for 16 cycles. In CI held to two cores a survival run took 46 to
       55 s (most of it the sequences of the stores part) and a mismatch sample 6.3 to 6.9 s on
       average, as the storage candidate study document (Run time) gives. The library bit's
       bit_hold bench (``benches/bit_hold.sp``, rows bit_hold_snm, bit_hold_mismatch and
       bit_hold_mismatch_ss) holds for 10 µs with D still and toggles D for 16 cycles. Its 102
       runs (50 samples and the nominal run at tt and at ss) spanned 197 s of a CI run held to
       two cores on 2026-12-20, and about 20 s for 50 samples on eight cores with ``signoff
       sim``.
   * - D3
     - All rows of the study configuration were stretch rows. Signoff fails a configuration of
       kind analog without a binding row, so the study could never leave the pending list and no
       release could be cut.
     - high
     - A binding row (survivors) asks for at least one surviving candidate at each corner. It is
       in the locked study limits, ``signoff/study.limits.toml``.
     - ``signoff run signoff/study.toml`` in ``make test``. The survivors row is met at every
       corner with four candidates (tgff, aeff, lvff, nedff).
   * - D4
     - sg13g2_lgcp_1 samples its enable at the rising clock edge, but WDATA was launched at that
       edge and reached D only during the high phase. The data of one cycle was then written into
       the word addressed in the cycle before.
     - medium
     - Kit flip-flops capture WDATA at the rising edge, and the clock gates capture WE and the
       decoded WADDR at the same edge.
     - ``make gatelevel`` simulates each routed block in Icarus on its generated and its routed
       netlist, writing and reading every word with WDATA and WADDR changing in each cycle, and
       ``tests/test_gatelevel.py`` runs every kind of block. A copy of the px netlist with two
       words' write wordlines swapped fails with 23 mismatches.
   * - D5
     - With a word count that is not a power of two (6 words, say), read addresses 6 and 7 enable
       no driver. The bitline then floats and drifts to mid-rail at ss within tens of
       microseconds.
     - medium
     - ``plexbit array`` refuses any word count that is not a power of two, with a message that
       says why.
     - ``tests/test_array.py`` refuses 6, 0, 3 and -8 words, and the command ``plexbit array 6 8``
       exits with the message and writes nothing. The decoders of 2 to 16 words select exactly
       one word for every address in a logic evaluation of the generated netlist.
   * - D6
     - About 45 rules (Gat.c, Cnt.f, M1.c1 and V1.c1 among them) are checked only by the maximal
       deck of the kit, and some (M2.c1, for example) have no key in the JSON of the main deck.
       The first rule-table test would have skipped them without a message.
     - medium
     - Each value is held to the deck that checks it. That is the JSON where the main deck reads
       the key and the rule message of the maximal deck otherwise. A rule found in neither deck is
       an error.
     - ``tests/test_rules.py`` holds each value of ``rules/sg13g2.toml`` to its deck. It fails,
       naming the rule, on a rule in neither deck, a rule missing from the table, a garbled value
       and a value 0.005 µm off.
   * - D7
     - The flow gave each of the 64 tied RESET_B pins of the kit reference array a separate
       sg13g2_tiehi. The extra ties made the reference 17% larger, and a true area ratio of 0.85
       would have read as 0.73.
     - medium
     - SKIP_REPAIR_TIE_FANOUT is set in each flow. The reference uses one shared tie, and that
       tie is counted in its area.
     - The array_area bench counts exactly one tie cell in each routed netlist, px_rf8x8 (8
       resets) and kit_rf8x8 (72), and fails on none or two. ``tests/test_array.py`` finds all 72
       resets of the kit reference on the one tie, and ``tests/test_routed.py`` finds one tie in
       each routed block.
   * - D8
     - The kit latch spends about 23 fJ a cycle in its internal clock inverters, while the
       wordline charge of the bit came from the bench sources and was not counted. The energy
       ratio read about 0.05 against a true 0.2, the energy, leakage and delay rows against the
       kit could not fail, and the energy limit of the sizing loop would not have bound.
     - medium
     - These rows are taken on a word slice, one px_wld_2 with eight px_bit_1 against eight
       sg13g2_dlhq_1. All inputs are driven through kit buffers, and the energy is summed over all
       supplies, drivers included.
     - The word_slice bench (``benches/word_slice.sp``, rows word_delay_vs_kit,
       word_energy_vs_kit and word_leakage_vs_kit) drives every input of both slices through
       sg13g2_buf_1 and takes the energy from the buffers', px_wld_2's and the bits' supplies.
       ``tests/test_word_slice.py`` holds its energy to a hand C·V² sum over the switching nodes
       of ideal stand-ins with known capacitors, within 2 %. On 2026-12-19 the library slice
       spent 1363 fJ against the kit slice's 3604 fJ at tt, of which px_wld_2 and the buffers
       took 1272 fJ.
   * - D9
     - The search for the highest routable utilisation moved in steps of 5%, which blurs the
       routed area ratio by about 7%.
     - medium
     - The search ends with a bisection to 1%. Its result is committed, and CI routes each block
       at that utilisation.
     - ``make array-utilisation`` steps by 5 % and bisects to 1 %, and its runs are committed in
       ``flow/utilisation.csv``: px_rf8x8 at 90 %, kit_rf8x8 at 92 % (its script placement; 91 %
       with global placement) and kitao_rf8x8, the smallest kit array, at 89 %. ``tests/test_utilisation.py`` runs the search on
       stand-in flows with limits from 51 to 100 % and checks the run just past each limit.
   * - D10
     - The stock ORFS track file puts Metal2 tracks 0.42 µm apart in x, which does not match the
       0.48 µm site pitch. Pins on the site grid would sit off the router tracks in most
       placements.
     - medium
     - The block gets a dedicated track file, 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5.
       Pins are Metal1 strips, as in the kit cells.
     - The block's track file ``flow/tracks.tcl`` (0.48 µm in x, 0.42 µm in y, Metal1 to Metal5)
       is read by the flow and by the pin-access run. The generator places each pin strip on the
       nearest Metal2 track, and ``tests/test_draw.py`` finds a landing on a Metal2 track and a
       Metal1 track for every signal pin of px_wld_2, px_rdrv_1 and px_bit_1. The 8x8 array,
       with its cells at 72 site positions in each of eight row pairs, routes with no DRC marker
       and passes signoff's routed check.
   * - D11
     - Where a power strap crosses a row, the grid drops a via stack onto the Metal1 rail, and
       its Metal2 landing shorts any cell Metal2 there. A test cell with a Metal2 jumper over its
       VDD rail, routed under Metal4 straps, failed block LVS with VDD shorted to the jumper.
     - high
     - No Metal2 or higher metal is drawn within 0.6 µm of the centre line of a rail. The two
       halves of a cell are joined by poly across the VDD rail.
     - The keep-out tests in ``tests/test_frame.py`` place Metal2 just inside and just outside
       the keep-out, and the shape inside must be refused. px_wld_2 and px_rdrv_1 join their
       halves by poly columns across the VDD rail and have no Metal2. px_bit_1 has Metal2 only
       inside its bottom half, between the keep-outs of the two rails.
       ``tests/test_draw.py`` runs the keep-out check on all three drawn cells. The routed 8x8
       array, with Metal4 straps and their via stacks over every row, passes LVS in signoff's
       routed check.
   * - D12
     - The ORFS floorplan step runs eliminate_dead_logic, which takes only one three-state driver
       of a net as its driver and removes the logic behind the others. A kit-only 8x8 array with
       one sg13g2_einvn_2 a bit lost 139 instances (56 latches, their drivers and seven words of
       decode) with one line in the log, and it still routed clean.
     - high
     - A PRE_FLOORPLAN_TCL script sets dont_touch on each instance with a three-state output.
     - ``flow/pre_floorplan.tcl`` sets it on the 64 px_rdrv_1 of px_rf8x8, the 64
       sg13g2_einvn_2 of kit_rf8x8 and their nets. The instance check of ``plexbit/routed.py``
       (``tests/test_routed.py``) finds every generated instance of both routed blocks under its
       name and master, and fails on a copy with one dropped. The gate-level write-then-read of
       both routed netlists (``make gatelevel``) reads every word back.
   * - D13
     - global_connect skips an instance marked dont_touch (ODB-0383), and the PDN step joins VDD
       and VSS only through it. With the D12 fix alone, every three-state driver of a routed
       block was left without supplies, which only block LVS showed.
     - high
     - The PRE_FLOORPLAN_TCL script joins VDD and VSS with global_connect first and only then
       sets dont_touch.
     - ``flow/pre_floorplan.tcl`` in that order, signoff's routed LVS of the 8x8 array, and the
       supply check of ``plexbit/routed.py``, which finds every VDD and VSS terminal of the routed
       block on its own net and fails on a copy with one VSS left open or put on VDD.
   * - D14
     - aeff was drawn with a transmission-gate input and a transmission-gate feedback, 8 devices,
       which is a second form of tgff's latch. Table 7 of the paper gives the Area Efficient FF 10
       devices with 4 clocked, and its feedback gate takes two of them, so each latch input is a
       single device. The study measured tgff twice and never the paper's aeff.
     - high
     - aeff with one NMOS input on E, 7 devices, on its own four-site plan.
     - ``study/aeff_latch.spice`` and ``study/aeff_latch.py``, clean in the study's DRC, LVS and
       extraction. In the study's rerun of 2026-12-20 aeff fails the survival rules, with 13 of 50
       mismatch samples lost at ss and the slowest delay of all (storage candidate study, Results).
   * - D15
     - lvff was drawn with a single NMOS input, which the paper does not give it. Table 7 gives
       LVFF 9 devices with 5 clocked, which needs transmission-gate inputs and one clocked
       feedback device. Its 3 lost samples of 50 at ss and its 363 ps delay came from that NMOS.
     - high
     - lvff with a transmission-gate input, 7 devices, keeping an NMOS feedback on E_B as our
       reading. With a PMOS feedback on E it would be nedff's latch, and the study says so.
     - ``study/lvff_latch.spice`` and ``study/lvff_latch.py``, four sites, clean in DRC, LVS and
       extraction. In the rerun lvff keeps every value in all 100 mismatch samples and takes
       103 ps at tt, but leaks 5.4 to 9.0 times as much as sg13g2_dlhq_1 and fails the leakage
       rule.
   * - D16
     - The retention test judged S and QB against vdd/2 only, so a transmission-gate latch with
       no keeper passed at ss with its stored 0 at 0.52 V.
     - high
     - QB must stay within a tenth of vdd of its rail after each write and at every point of the
       hold. S is reported and not judged, and a lost write is told from a lost hold.
     - ``plexbit/survival.py`` and ``tests/test_survival.py``. The keeper-less transmission-gate
       latch now fails at ss (QB sags 49 mV past the band) and the keeper-less pass-device latch
       fails its write at tt and ss. The third case, the transmission-gate latch at tt, keeps its
       value for 10 µs by the level rule (its stored 0 drifts to about 0.12 V) and stays a
       listed strict xfail.
   * - D17
     - passff and piff read 0.73 nW of leakage at ss after their stored 0 had gone, far below
       their 16 to 20 nW at tt.
     - medium
     - A leakage figure comes only from a window in which the output stayed within a tenth of
       vdd of its rail. A lost window gives a note and no figure.
     - ``plexbit/sequences.py`` and ``tests/test_sequences.py`` (a case with a lost state). In
       the rerun passff's and piff's ss leakage reads lost, and the study's table shows it so.
   * - D18
     - The LEF writer put the D net's own Metal2 strap of px_bit_1 into OBS, over the small
       Metal1 pad that was the whole D pin. The router found no access point for D in any
       placement class of a held-out 8x8 array (DRT-0073).
     - high
     - A pin's own metal goes into its PIN on every layer, and every signal pin keeps free Metal2
       above at least two Via1 landings on the block's tracks.
     - ``plexbit/lef.py`` joins metal pieces through vias to the labelled pin, and
       ``tests/test_lef.py`` finds D's strap in PIN D. ``tests/test_landings.py`` counts the
       landings of every signal pin of the drawn cells. The pin-access run (``make pin-access``,
       ``tests/test_pin_access.py``) passes for all three cells and fails on the first px_bit_1
       LEF, kept as ``tests/cases/px_bit_1_first.lef``, with DRT-0073 on D in all four
       orientations. px_rdrv_1's RE keeps one landing on the tracks, listed as a strict miss in
       ``tests/test_landings.py``; the router finds at least three access points for it.
   * - D19
     - Left to the global placer, each word's eight read drivers were spread over the block, and
       the read lines reached about 36 fF against px_wld_2's 32 fF max_capacitance. The resizer
       stopped the flow (RSZ-3006) at 60, 70 and 80 %.
     - high
     - A placement script puts each word in one row pair, bits and read drivers abutted in column
       order, with the columns of all words aligned. The same script places the kit references.
     - ``plexbit array`` writes ``place.tcl``, and ``tests/test_array.py`` holds every column to
       one x in all words. The load check of ``plexbit/routed.py`` holds every px_wld_2 output of
       the routed block within its max_capacitance and fails on a load 1 % over it.
   * - D20
     - px_bit_1's WL is a clock pin, so CTS buffered each WL net with two levels of sg13g2_buf_4
       and left WL_B alone, and the resizer buffered RE and RE_B of five words apart. The bit and
       the read driver rely on each pair switching together.
     - high
     - The wordline nets are left out of CTS (``set_cts_config -skip_nets``), and the three-state
       instances and their nets are dont_touch.
     - ``flow/pre_cts.tcl`` skips the 32 nets that px_wld_2 drives and the eight word clock nets.
       The pair check of ``plexbit/routed.py`` finds every WL, WL_B, RE and RE_B pin on a net
       driven only by its word's px_wld_2, and fails on a copy with a buffer between w0_wld and
       one bit's WL. In the kit reference it holds each latch's GATE to its word's clock gate,
       and it failed on all 64 latches of a first kit_rf8x8 run, in which CTS had buffered the
       word clock nets.
   * - D21
     - The characteriser took the three-state disable time as the time a 100 kΩ pull moves Z,
       0.39 to 9.1 ns, and STA carried that as the bitline's slew, 3.0 to 3.9 ns at the output
       buffers against sg13g2_inv_1's 2.51 ns limit. The first routed array here showed the same,
       3.7 to 4.9 ns at the read buffers.
     - medium
     - The disable arcs carry the driver's own turn-off time, which does not depend on the load,
       as sg13g2_einvn_2's do. The definition is stated in the library document.
     - ``tests/test_characterise.py`` runs the disable decks on a stand-in driver whose current
       falls in a known way and holds the times to the hand values within 1 %, and holds every
       row of the tables to one value over the loads. The Liberty at tt and ss carries 5 to 328
       ps, and the routed 8x8 array has no slew violation at the read buffers.
   * - D22
     - The ihp-sg13g2 platform builds LIB_FILES from ADDITIONAL_TYP_LIBS and ignores
       ADDITIONAL_LIBS, so the flow had no timing model of the project's cells and said nothing.
     - medium
     - The Liberty goes into ADDITIONAL_TYP_LIBS.
     - ``flow/config.mk``. The Liberty check of ``plexbit/routed.py`` reads LIB_FILES from ORFS's
       own make and the read_liberty lines of the flow's logs, and fails on a copy of the
       configuration that names the Liberty in ADDITIONAL_LIBS.
   * - D23
     - With one word a row pair, 8 words need 16 kit rows. The flow's square core had 7 row pairs
       at 80 %, and below that the space beside the narrow stack was wasted whatever the cells
       were, so the area ratio was a property of the floorplan.
     - high
     - ``plexbit array`` writes the floorplan, its height from the word stack and only its width
       from the utilisation, and refuses one with fewer row pairs than the stack needs. Each kit
       figure is the smaller of its scripted and its globally placed core.
     - ``tests/test_array.py`` holds the core height to eight row pairs at two utilisations and
       refuses seven. The committed search (``flow/utilisation.csv``, made by ``make
       array-utilisation`` on 2026-12-20) routed every kit reference with its stack placed by the
       script and by the global placer, and took the smaller core: kit_rf8x8 4064.3 µm² scripted
       against 4093.3 µm² placed freely, and the AND-OR form 3454.6 against 3483.7 µm².
   * - D24
     - CTS rebuilds every clock net it finds, which odb refuses on a dont_touch net (ODB-0370,
       read in OpenROAD's source, not seen here), and WL is a clock pin. With 16 words each WDATA
       line has 16 bit loads, twice the kit's max_fanout.
     - high
     - The wordline nets are skipped by CTS rather than made dont_touch, and the generator buffers
       each data line once for every eight words.
     - ``flow/pre_cts.tcl``, and ``tests/test_array.py`` counts one buffer a data line at 2 and 8
       words and two at 16, each with at most eight bit loads. Timing-driven global placement
       removes every buffer that is not dont_touch, so ``place.tcl`` marks the data-line buffers,
       and the instance check finds them in the routed block. A 16-word block routed clean at
       90 % on 2026-12-20 and passed its routed checks and gate-level runs, and a 1-word block
       routed at 70 % (register file document, Other word counts).
   * - D25
     - At the measured rates the plan overran CI's 60 minutes on two cores: three cells with no
       array took 33 minutes, three array flows would add about 33 and a sizing check on
       px_bit_1 about 20. Characterisation alone took 12 min 51 s of a 31 min 54 s CI run.
     - high
     - Characterisation within 5 minutes on two cores. CI routes the px array and the same kit
       array, and the smallest kit array only in ``make array-utilisation``. The sizing check
       runs on px_rdrv_1. Every part that adds CI time measures it on two cores when it lands.
     - ``make bench-characterise`` took 2 min 9 s on two cores against 11 min 11 s before (library
       document, Run time). A clean clone at commit 57e9822 with an empty HOME passed ``.ci/run``
       held to two cores in 23 min 40 s on 2026-12-21, with both array flows and their gate-level
       runs: setup, drawing and extraction 1 min 0 s, characterisation 2 min 27 s, px_rf8x8 2 min
       43 s, kit_rf8x8 2 min 30 s, pytest 2 min 38 s, gate-level runs 2 s, pin access 3 s,
       ``signoff run`` of the library 4 min 16 s and of the study 8 min 1 s (library document, CI
       run time). The smallest kit array's forms are routed only by ``make
       array-utilisation``, whose committed search took two runs on six cores (register file
       document, Utilisation search). The sizing check is not built yet and is pending as
       ``scope:loop:sizing``.
   * - D27
     - signoff's routed check needs a block that uses every row cell as drawn, while the area rows
       need the pure register file. Once px_bitr_1 replaces px_bit_1 and px_rdrv_1 in the array,
       those two and the cells of the core set have no place in it.
     - medium-high
     - From the core set on, a library block (the array and a short row of every other row cell)
       for the routed check, and the pure array for the area rows.
     - For the first release the 8x8 array is both, and it uses all three cells. The library
       block comes with the core set.
   * - D28
     - The LEF writer wrote each merged piece of other nets' metal as its bounding box. px_bit_1's
       inner Metal2 node is T-shaped, and its box covered the whole WL pad, so the router found
       no access point for WL in 24 to 27 placement classes.
     - high
     - OBS holds the exact shapes, the merged polygon cut into rectangles.
     - ``tests/test_lef.py`` draws an L of another net's Metal2 and finds the corner of its box
       free, and finds no two pieces of PIN and OBS overlapping. The pin-access run.
   * - D29
     - With exact OBS, WL_B could be reached at only half of the cell's y positions against the
       stock tracks, and which half depended on the orientation. With the stock core corner half
       the rows fell on failing positions.
     - high
     - The block's own track file and a core corner on the site, row and track grids put every
       PxSite row on one track phase. px_bit_1 was re-pinned so that WL and WL_B each have two
       landings in a row on tracks 1 and 2 with no Metal2 above, and ns reaches its bridge in
       Metal1 instead of Metal2.
     - ``plexbit/block.py`` and ``tests/test_array.py`` (one phase in x and y for the array's
       corner). The pin-access run places every cell in four orientations, three site offsets
       and two row pairs, asserts that they cover every phase the corner can produce, and finds
       at least three access points for every pin.
   * - D31
     - The area budget puts px_bit_1 at four sites with the input gate and the forward inverter in
       the top half, which would bring the 8x8 array to about 0.75 of the same kit array. A four-site
       px_bit_1 cannot be drawn in the frame. Only poly crosses the VDD rail, and devices that share
       no diffusion need a break in their row: the top row of that arrangement needs 1.83 µm of the
       1.71 µm between the cell's Act.b keep-outs, and every other split of the PMOS devices needs a
       third poly crossing of the rail or leaves ns without a gate in the full row (0.105 µm short).
     - medium
     - None to px_bit_1. The area row waits for px_bitr_1, which puts the read port inside the bit,
       or for a change to the frame's rules (Metal2 over the rail, a third crossing).
     - Found on 2026-12-20 by drawing attempts with the project's generator on the sizing loop's
       branch (five arrangements, each refused with the row or column that does not fit). The
       loop and the several-plan support are not merged yet, and ``plexbit:spec:array_area_vs_kit``
       and ``scope:loop:sizing`` in ``signoff/pending`` name the finding.
   * - D32
     - px_wld_2 drove WL from WL_B, but its A-to-WL tables were taken with WL_B open, so STA was 5 to
       12 allowances fast.
     - high
     - WL has its own stages from A, five sites.
     - Row wld_liberty_error.
   * - S1
     - QB of px_bit_1 is both its output pin and the node that drives its feedback, and under a
       heavy QB load the storage node flips quickly while QB falls slowly. If WL closes while QB
       still holds the old value, the feedback writes that value back, and setup and minimum
       pulse width tables indexed only by data and enable slew at a light QB load would let
       static timing pass that lost write.
     - high
     - Setup and minimum pulse width of px_bit_1 are measured with QB at its largest
       characterised load, and that load is published as the max_capacitance of QB. A
       measurement point passes only if the stored state is correct after WL closes.
     - ``plexbit/characterise.py`` measures setup and the least WL pulse with QB at 16 fF, the
       largest load of QB's tables, publishes 16 fF as QB's max_capacitance, and passes a point
       only if QB stands within a tenth of the supply of the value that must be stored after WL
       closes. Signoff's arcs check found the bit working at each setup, hold and pulse width of
       the committed Liberty and disturbed 30 % short of it, at tt and ss.
   * - S2
     - The mismatch samples of the candidate study ran only the hold test, which can start from
       initial conditions. A latch whose single NMOS pass device cannot write a 1 under mismatch
       (lvff at ss and 1.08 V, for example) would pass all samples and could be chosen as
       px_bit_1.
     - high
     - Each mismatch sample first writes each value over its opposite through sg13g2_buf_1 with
       a 400 MHz WL pulse and then runs the hold test. The samples run at ss as well as at tt.
     - The survival_mismatch bench of ``signoff/study.toml`` writes the opposite value and then
       the value through each candidate's sg13g2_buf_1 with two 400 MHz enable pulses before the
       hold, in every sample at tt (the locked rows) and at ss (the project's stretch rows
       CAND_mismatch_ss). In the study's first run lvff, then drawn with an NMOS input, lost its
       value in 3 of 50 samples at ss, so the case was real. In the rerun with the corrected
       candidates aeff, whose input is a single NMOS, loses 13 of 50 at ss. For px_bit_1 the bit_hold bench does the same
       through px_wld_2 and sg13g2_buf_1 in each of 50 samples, at tt (bit_hold_mismatch) and at
       ss (the project's binding row bit_hold_mismatch_ss), and checks each write before the
       hold.
   * - R1
     - tgff and nedff both survived and tied at five sites. The plan broke a tie on write energy,
       which picked nedff by 4 %, but nedff's stored 0 rests 207 mV above VSS at tt (221 mV at
       ss, 232 mV at ff), and it leaks 8.8 times as much as sg13g2_dlhq_1 at tt on its extracted
       netlist. px_bit_1 made from it would miss the binding row word_leakage_vs_kit (at most
       1.0).
     - medium
     - Leakage at most that of sg13g2_dlhq_1 at every corner is a survival rule, applied to every
       candidate before the ranking, in place of the first fix, a tie-break after the results.
     - ``plexbit/study_table.py`` applies the rule in the study's survival table
       (``tests/test_study_table.py`` has a ratio just past 1 and a lost window). In the rerun of
       2026-12-20 it removes lvff and nedff, and tgff is the only survivor.

Notes that were not faults
==========================

A few points came up in the first reading that needed no fix. They are easy to get
wrong, and we keep them here.

The first plan gave 1 fF for the Z pin of sg13g2_einvn_2. That number is the min_capacitance of
the pin, and the kit states 6.0 fF as its capacitance.

Where a poly column crosses the VDD rail, the n+ tap is broken and the tap contacts near the
crossing are lost. Each cell must still keep at least one contact of each tap kind.

sg13g2_lgcp_1 is marked dont_use for synthesis only. The array instantiates it by name, and ORFS
maps clock gates onto it as well.

A planted fault whose patch edits a cell plan must redraw the GDS in its build step, or the fault
run checks the old layout. A pin swap moves the labels and leaves the metal where it is.

A terminal keeps a single contact only while its diffusion is narrower than 0.64 µm. If a later
resize widens the feedback transistor of px_bit_1 past that, the terminal gets a second contact
and the feedback_contact_removed fault stops meaning what it says, which the fault run will show.

In px_bit_1 the feedback is a clocked inverter, and the fault takes out the contact of its gate
terminal (QB on XMN3 and XMP3), which has exactly one, the pad at level 25 in the top half. Of its
diffusion terminals, the inner nodes nn and np join only the two devices of each stack, so
leaving their contacts out changes no connection and lvs would still pass. The ns and supply
terminals sit between gates of unequal width or at the end of a row, where the plan cannot drop a
contact without redrawing the row. The gate contact stays single at any width of the feedback
devices, so the fault keeps its meaning after a resize.
