=================
Plexbit library
=================

Plexbit cells are two SG13G2 kit rows tall and sit on their own site, PxSite (0.48 by 7.56 um).
Ground runs along the bottom and top edges and VDD through the middle, so the bottom half of a
cell matches a kit row placed R0 and the top half matches the row above it, placed MX. A block
therefore puts a Plexbit cell only in a pair of kit rows that starts on an even row.

Every layout is drawn by ``plexbit/draw.py`` with klayout.db from two hand-written sources, the
schematic ``cells/NAME.spice`` and the plan ``cells/NAME.py``. No PCell is called and no kit cell
is copied. The drawing code holds no literal dimension. Rule values come from
``rules/sg13g2.toml``, and the frame's sizes come from the kit's LEF and GDS.

Frame
=====

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Feature
     - Value and source
   * - Height
     - 7.56 um, twice the kit's CoreSite height
   * - Width
     - A whole number of 0.48 um sites (the kit's CoreSite width)
   * - Rails
     - Metal1, 0.44 um (the kit's rail), VSS centred on y = 0 and y = 7.56, VDD on y = 3.78
   * - Substrate taps
     - p+ Activ under both VSS rails, covered by pSD, one contact row on the 0.48 um site pitch
   * - Well tap
     - n+ Activ under the VDD rail, left out under every poly line that crosses the rail
   * - NWell
     - One band from y = 1.75 to y = 5.81 (the kit row's edge), NW.e past both cell sides
   * - Device rows
     - nb (NMOS) and pb (PMOS) in the bottom half, pt (PMOS) and nt (NMOS) in the top half,
       each row's Activ held to its rail side
   * - Pins
     - Metal1 strips on the nearest 0.48 um Metal2 track, at least the kit's 0.23 um wide, and
       wide enough for a Via1 landing on that track, or Metal1 with such a landing at a crossing
       of a Metal2 and a Metal1 track, with the label on Metal1 text. Each signal pin keeps
       free Metal2 above two such landings, but for px_rdrv_1's RE and px_wld_2's A. The LEF
       puts a pin's own metal on every layer into its PIN and other nets' metal into OBS as drawn
   * - Boundary
     - prBoundary at the cell outline

Two halves share a gate by running its poly straight across the VDD rail, and the n+ tap is
broken there by Gat.d on each side. A drain that must reach the other half takes the same route
through a gate contact onto its own poly column. Metal2 and above never come within 0.6 um of a
rail's centre line, because the block's power grid drops via stacks onto the rails wherever a
strap crosses a row, and their Metal2 landings would short any cell wire there.
``plexbit.frame.rail_keepout_faults`` finds such shapes, and the frame tests hold it to shapes
just inside and just outside the keep-out.

Plans
=====

A plan lists each row as a chain of contacted diffusions (a net name) and gates (a device of the
schematic, with an optional column name after ``@``). The generator takes the widths from the
schematic, lines a row up with the columns that are already placed, and derives every coordinate
from Cnt.c, Cnt.a, Cnt.f, Gat.b and the other rules. A column whose gates lie in both halves, or
whose gate contact lies in the other half, crosses the VDD rail. Supply diffusions are strapped
to their rail. The plan then adds gate contacts, strips and pins. The generator refuses a row
that does not fit the width, a device in the wrong row, a gate between nets that are not its
drain and source, a finger count that differs from the schematic's ``ng``, and a poly column
that would run over another device's Activ.

A row may hold several diffusions, separated by ``|`` (Act.b apart). Where a contact lies between
a wide and a narrow gate, the wide part of its diffusion stops Gat.d short of the narrow gate's
poly and the contacts move into the narrow gate's height, so that the poly beside the step keeps
its space. Two gates of different nets may stand in one vertical line (``align``), one in each
device row of a half, with the poly cut between them in the middle zone. This is how the input
gate and the clocked feedback of a latch share S and cross E over E_B.

Routes are drawn with their net (``plexbit/route.py``). A gate contact can sit at a chosen level
of the middle zone, in steps of half a Metal1 track, or be moved in from the cell side so that a
neighbour's poly keeps Gat.b. Poly bars join columns at a level and extend both columns to it,
and a free column can be placed beside a row or at a cell side to carry a net across the VDD rail.
``wire`` draws a rectilinear Metal1 or Metal2 path through given points, ``via`` and ``via_on``
draw a Via1 with both landings (``via_on`` on a contact bar, as near the middle zone as the rail
keep-out allows), and ``landing_at`` draws the Metal1 of a pin where the router's Via1 lands on a
track crossing. A strip covers the contacts of one net in one half on the Metal2 track nearest
them. Where the net's contacts lie in two columns, as at the output of a NAND, given a level the
strip reaches down or up to it and each contact of the other column joins it by ``ell``, an
L-shaped Metal1 route that leaves a shape along its centre line and turns once into the other. A
gate contact can also be moved ``beside`` a neighbouring column, just far enough for the two
polys to keep Gat.b. Before
a cell is written, the shapes of each net on Metal1, Metal2 and GatPoly are merged and held
against every other net. An overlap is refused as a short, and a gap under M1.b, M2.b or Gat.b,
a notch under the same rule inside one net and a piece under the area rule are refused as well.
``tests/test_route.py`` holds each of these to a case just inside and just outside the rule.
Contact bars that join nothing else are grown to M1.d.

The LEF abstract is written from the drawn GDS (``plexbit/lef.py``). The labelled Metal1 pin
shapes name their nets, and every piece of metal joined to a pin through metal and vias goes into
that pin's PIN, on every layer. All other metal goes into OBS as drawn, each merged piece cut
into rectangles, because a bounding box hides whatever it covers: the box of px_bit_1's T-shaped
inner Metal2 once covered the whole WL pad. ``tests/test_lef.py`` holds both. ``make views`` copies the
built LEF into ``lef/``, and the ``rebuilt`` check of ``signoff`` holds the committed copy to a
fresh build.

px_wld_2
========

The wordline driver feeds the WL and WL_B lines of one word. Each output has a stage of its own
on A, so that the delay to either output depends on its own load alone. WL_B is one inverter,
and WL is a small inverter onto the inner node nin followed by a second stage of two fingers
that share the WL drain. WL's two stages fill the top half. WL_B's inverter sits in the bottom half on
the same poly column as nin's inverter, so A crosses the VDD rail. nin reaches the second stage's
poly through a contact placed Gat.b from A's column. The top row holds three gates and needs
2.04 um, more than four sites give, so the cell is five sites wide. It has no Metal2.

.. list-table:: Ports
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Function
   * - A
     - input
     - word clock from the clock gate
   * - WL
     - output
     - A, drives the WL pins of the word's bits
   * - WL_B
     - output
     - not A, drives the WL_B pins of the word's bits
   * - VDD, VSS
     - supply
     - middle rail, and both outer rails

.. list-table:: Devices (``cells/px_wld_2.spice``)
   :header-rows: 1
   :widths: 15 20 20 15 30

   * - Device
     - Type
     - W (um)
     - Fingers
     - Rows
   * - XMN1
     - sg13_lv_nmos
     - 0.60
     - 1
     - nt
   * - XMP1
     - sg13_lv_pmos
     - 0.80
     - 1
     - pt
   * - XMN2
     - sg13_lv_nmos
     - 1.80
     - 2
     - nt
   * - XMP2
     - sg13_lv_pmos
     - 2.40
     - 2
     - pt
   * - XMN3
     - sg13_lv_nmos
     - 0.90
     - 1
     - nb
   * - XMP3
     - sg13_lv_pmos
     - 1.20
     - 1
     - pb

The sizes are set by hand for eight bits and 15 um of Metal2 on each line, about 14 fF on WL and
16 fF on WL_B. The second stage fills its rows. nin's inverter is smaller than WL_B's, because
it drives only the second stage's gates and its own gates add to A's capacitance. The sizing loop
will take this over once the word slice rows can be measured.

The figures below are from ``signoff sim signoff/plexbit.toml wld_load`` on 2026-12-21 at tt and
ss (extracted netlists), with A driven from sg13g2_buf_1 behind a 100 ps source edge. The slew and
skew rows are stretch rows of the project's own, with targets of a tenth of the 1.25 ns high phase
at 400 MHz. The bench puts 12 fF on each output, which is lighter than an eight-bit word.

.. list-table:: Results
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - Unit
   * - Area
     - 18.14
     - 18.14
     - um²
   * - Wiring capacitance (extracted)
     - 2.40
     - 2.40
     - fF
   * - Worst A-to-WL delay
     - 82
     - 131
     - ps
   * - Worst A-to-WL_B delay
     - 55
     - 88
     - ps
   * - Worst 20 to 80 % edge on WL or WL_B
     - 55
     - 86
     - ps
   * - Worst skew of WL against WL_B
     - 31
     - 50
     - ps

The bench's measurements are held to a hand calculation in ``tests/test_benches.py``. There an
ideal switch behind a resistor stands in for each output, so that each edge is a single RC with
a 20 to 80 % time of RC ln 4 and a delay of RC ln 2. The test runs with the slower resistor on
WL and then on WL_B, so that a worst taken from the wrong edge or output would show.

Liberty under both loads
------------------------

Every arc is characterised with its own output loaded and the other output open. Since WL and
WL_B each have a stage of their own from A, a px_wld_2 table holds whatever the other output
carries. The ``wld_liberty`` bench (``benches/wld_liberty.sp``, post script
``plexbit/wld_liberty.py``) holds the committed Liberty to the cell as it is used:

- Three copies of px_wld_2 at index points of the tables, each with the table's load on WL and
  the same load on WL_B, A an ideal straight ramp of the table's slew. Each delay is compared with
  the Liberty's cell_rise or cell_fall entry at that point.
- The read-enable stage of px_rf8x8: an ideal source through sg13g2_buf_1 into sg13g2_nor3_1,
  whose output drives A. WL drives the RE pins and WL_B the RE_B pins of eight px_rdrv_1, and
  each net carries the routed wire capacitance of word 0. OpenSTA times the same stage from the
  kit's Liberty and ours, with the same input slew and the wire capacitances set as net loads,
  and its px_wld_2 arc delays are compared with the simulated ones.

An error may be 5 % of the simulated delay or 2 ps, whichever is larger. The bench prints every
delay and error in ps and the worst ratio of error to allowance: over the table points and the
stage's WL (excess, row wld_liberty_error), and for the stage's WL_B alone (stage_wl_b_excess,
row wld_liberty_stage_wl_b). The wire capacitances are the D_NET totals of 6_final.spef of the
routed px_rf8x8 at commit eef0aa4 (2026-12-20). That SPEF declares PIN_CAP NONE, and w0_re's
total is less than its eight RE pins alone, so no pin capacitance was subtracted. About half of
each total is coupling to other nets, 1.5 fF of it between w0_re and w0_re_b, and both the bench
and OpenSTA take it as grounded.

.. list-table:: Wire capacitance of word 0 in px_rf8x8
   :header-rows: 1
   :widths: 30 20 50

   * - Net
     - fF
     - Use in the bench
   * - w0_rsel
     - 7.833
     - sg13g2_nor3_1 Y to px_wld_2 A
   * - w0_re
     - 8.397
     - WL to the eight RE pins
   * - w0_re_b
     - 6.241
     - WL_B to the eight RE_B pins
   * - bl0
     - 12.11
     - each px_rdrv_1 Z, one capacitor each

``signoff sim signoff/plexbit.toml wld_liberty`` at tt and ss on 2026-12-21 (extracted netlists,
committed Liberty) gave the figures below, simulated against the Liberty or OpenSTA.

.. list-table:: px_wld_2 with both outputs loaded (ps)
   :header-rows: 1
   :widths: 40 30 30

   * - Delay, rise / fall, simulated against Liberty or STA
     - tt
     - ss
   * - A to WL, 18.6 ps and 32 fF
     - 94.4 / 96.8 against 94.4 / 96.8
     - 146.5 / 149.4 against 146.5 / 149.4
   * - A to WL, 96.6 ps and 16 fF
     - 107.1 / 113.3 against 107.1 / 113.3
     - 148.7 / 157.2 against 148.7 / 157.2
   * - A to WL, 329.4 ps and 8 fF
     - 163.6 / 173.0 against 163.6 / 173.0
     - 222.6 / 234.2 against 222.6 / 234.2
   * - A to WL_B, all three points
     - within 0.03 of the Liberty
     - within 0.04 of the Liberty
   * - Stage, A to RE
     - 150.7 / 99.6 against 146.2 / 98.8
     - 247.2 / 160.5 against 247.0 / 158.2
   * - Stage, A to RE_B
     - 89.3 / 131.1 against 82.2 / 119.4
     - 141.9 / 212.8 against 130.1 / 201.9
   * - excess / stage_wl_b_excess
     - 0.60 / 1.78
     - 0.29 / 1.66

The stage's A-to-RE_B delays miss OpenSTA's by 7.1 and 11.7 ps at tt and 11.8 and 10.9 ps at
ss, although the A-to-WL_B entries hold at the table points. The tables are taken with ideal
ramps, and A's edge as sg13g2_nor3_1 makes it, with the kickback of WL_B's inverter through its
gate, is slower near its end than a ramp of the same 20 to 80 % time. In a one-off ngspice run at
tt on the same netlists (not kept as a bench), px_wld_2 driven by ideal ramps of the stage's
simulated A slews (215.8 ps rising, 52.3 ps falling) with the stage's loads gave 125.6 ps for
WL_B falling and 82.2 ps for WL_B rising, against 131.1 and 89.3 ps in the stage. The rest of the
error is OpenSTA's interpolation between the slew index values and sg13g2_nor3_1's table slew at
A (208 and 60 ps). So row wld_liberty_stage_wl_b stays open in ``signoff/pending``.

``tests/test_wld_liberty.py`` holds the post script to a kept tt run (its log, a copy of the tt
Liberty of the first px_wld_2 and OpenSTA's output), to the allowance on both sides of its 5 % and
2 ps branches, to each output's stage figure in both orders, and to a missing or garbled log line,
Liberty group or STA line, each of which must fail.

px_rdrv_1
=========

The read-port driver puts one bit onto a read bitline that the other rows of the column share.
It is a clocked inverter, Z = not A while RE = 1 and RE_B = 0, and Z floats while RE = 0 and
RE_B = 1. RE and RE_B come from the word's read-enable driver, so the cell has no inverter of its
own, and the sign-off configuration declares the pair ``legal``.

Every idle row of a column loads the bitline with its Z, so the order of the two series stacks is
chosen for the least Z capacitance with the driver off. The enable devices (XMN2 on RE, XMP2 on
RE_B) sit next to Z and the A devices next to the rails. An idle driver then shows the bitline only
the drains of two devices that are off, and the inner nodes nn and np stay behind them. With A
next to Z, as in sg13g2_einvn_2, the A device that is on joins an inner node to Z.

Both stacks lie in the bottom half, the NMOS stack in nb and the PMOS stack in pb, with Z at
their right end. RE and RE_B share one poly line, cut in the middle zone. RE is contacted there,
beside A's poly, and reaches its Metal1 track by an L. A and RE_B run across the VDD rail and are
contacted in the top half, which holds no device. Z joins its two drains right of the RE contact
and offers a Via1 landing on track 2. The cell is three sites wide and has no Metal2.

.. list-table:: Ports
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Function
   * - A
     - input
     - data, from the bit's QB
   * - RE
     - input
     - read enable, Z is driven while RE = 1
   * - RE_B
     - input
     - complement of RE
   * - Z
     - output
     - not A while enabled, high impedance otherwise, onto the read bitline
   * - VDD, VSS
     - supply
     - middle rail, and both outer rails

.. list-table:: Devices (``cells/px_rdrv_1.spice``)
   :header-rows: 1
   :widths: 15 20 20 15 30

   * - Device
     - Type
     - W (um)
     - Gate
     - Row, position
   * - XMN1
     - sg13_lv_nmos
     - 0.70
     - A
     - nb, next to VSS
   * - XMN2
     - sg13_lv_nmos
     - 0.70
     - RE
     - nb, next to Z
   * - XMP1
     - sg13_lv_pmos
     - 1.24
     - A
     - pb, next to VDD
   * - XMP2
     - sg13_lv_pmos
     - 1.24
     - RE_B
     - pb, next to Z

The PMOS stack takes the full height that the NWell edge leaves in pb. The NMOS stack was
narrowed from that limit (0.96 um) to 0.70 um in schematic runs of the bitline bench. Its
falling edge had margin, and the smaller A and Z capacitance sped up the rising edge, which is
the slower one.

The bench ``benches/rdrv_bitline.sp`` runs on the extracted netlists, with every input driven by
sg13g2_buf_1 from an ideal source. The off capacitance is the charge that a source delivers to Z
over a 1 ns ramp from 0 to vdd and back, over the swing, with the driver off and A at 0 and at 1.
The larger of the four values is taken for each cell. The delay is that of an enabled driver on a
bitline of seven idle drivers of the same cell, 60 um of Metal2 in eight segments of 7.5 um (one
row each) and one sg13g2_inv_1 at the far end. It runs from A at the driver's pin to Z at the far
end, at half the supply, and the worst of the two Z edges and two states of the idle drivers' A
is taken. The wire has 0.515 ohm and 0.0930 fF per um. These come from the SG13G2 standard-cell
technology LEF, layer Metal2 at its 0.20 um width, as RPERSQ 0.103 ohm, CPERSQDIST 1.81e-5 pF/um²
and EDGECAPACITANCE 4.47e-5 pF/um on each edge.

The figures below are from ``signoff run signoff/plexbit.toml`` on 2026-12-20, after A, RE_B
and Z each got a second Via1 landing (extracted netlists, ngspice 45).

.. list-table:: Results
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - Unit
   * - Area
     - 10.89
     - 10.89
     - um²
   * - Wiring capacitance (extracted)
     - 1.65
     - 1.65
     - fF
   * - Z capacitance off, px_rdrv_1
     - 1.80
     - 1.89
     - fF
   * - Z capacitance off, sg13g2_einvn_2
     - 5.86
     - 5.89
     - fF
   * - Off capacitance ratio (at most 1.0)
     - 0.31
     - 0.32
     -
   * - A to Z rise / fall, px_rdrv_1
     - 148 / 133
     - 240 / 226
     - ps
   * - A to Z rise / fall, sg13g2_einvn_2
     - 170 / 129
     - 272 / 216
     - ps
   * - Delay ratio, worst edges (at most 1.25)
     - 0.87
     - 0.88
     -

The row takes each driver with its seven idle drivers in their worst state, all A at 0 or all at
1. The bench also drives a third bitline of each cell with the idle inputs mixed, four at 0 and
three at 1, and prints that ratio beside the row, where it bounds nothing. ``signoff sim
signoff/plexbit.toml rdrv_bitline`` on 2026-12-20 gave the figures below on the extracted
netlists.

.. list-table:: Bitline delay by arrangement of the idle inputs
   :header-rows: 1
   :widths: 40 20 20 20

   * - Arrangement
     - px_rdrv_1 (ps, tt / ss)
     - sg13g2_einvn_2 (ps, tt / ss)
     - Ratio (tt / ss)
   * - worst state, all idle A alike (the row's)
     - 149 / 242
     - 170 / 273
     - 0.88 / 0.89
   * - mixed, four idle A at 0 and three at 1
     - 149 / 242
     - 133 / 213
     - 1.12 / 1.14

px_rdrv_1 keeps its A devices next to the rails, so its delay does not depend on the idle
drivers' inputs. sg13g2_einvn_2's worst state is 28 % slower than its mixed one at tt, so the
mixed arrangement puts px_rdrv_1 12 % behind the kit's driver while the row's arrangement puts it
12 % ahead. Both are within the 1.25 of the row. An independent bench beside the project found
1.05 and 1.07 for the mixed ratio and 0.84 and 0.85 for the worst state, within 7 % of ours.

The kit states 6.0 fF for sg13g2_einvn_2's Z, and the bench reads 5.86 fF at tt. sg13g2_einvn_2 is
a two-finger cell with about twice the drive of px_rdrv_1, but on this bitline the load of seven
idle drivers dominates, and px_rdrv_1's idle drivers load it three times less. sg13g2_einvn_2's
slow edge is the rising one with the idle drivers' A at 1, when each idle driver's on NMOS joins
its inner node to the bitline.

The bench's figures are checked in ``tests/test_bitline.py``. Ideal stand-ins, a switched
conductance behind a known resistance with a known capacitor on Z, run through the deck, and the
delays are held within 2 % to ln 2 times the Elmore constant of driver, line and loads, with the
slower resistance on the rising and then on the falling Z edge. The off capacitance is held
within 10 % to a second method on the same schematic netlist, a small-signal AC run of each cell
held off at five Z biases from 0 to vdd, averaged over the swing by Simpson's rule. On
2026-12-19 that run gave 1.568 fF against the bench's 1.569 fF for px_rdrv_1, and 5.83 fF against
5.72 fF for sg13g2_einvn_2. The measuring code is tested on made-up logs with ratios just past
each limit, unequal edges, idle states and A states in both orders, and broken logs that must
fail.

The order of the stacks was compared on the schematics, with the same devices turned over so that
A sits next to Z (``tests/cases/px_rdrv_1_a_next_to_z.spice``). Both ran through the bitline bench
with ngspice 45 on 2026-12-19, at tt with the deck of ``tests/test_bitline.py`` and at ss with
the same deck on the ss models and 125 C. These are schematic figures, without the layout's
wiring.

.. list-table:: Stack order, schematic netlists
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Enable next to Z
     - A next to Z
     - Unit
   * - Z capacitance off, tt
     - 1.57
     - 3.77
     - fF
   * - Worst A-to-Z delay on the bitline, tt
     - 151
     - 202
     - ps
   * - Z capacitance off, ss
     - 1.65
     - 3.80
     - fF
   * - Worst A-to-Z delay on the bitline, ss
     - 243
     - 347
     - ps

On this bitline the order costs no delay, because the seven idle drivers are most of the load
and the chosen order halves their capacitance. With A next to Z the delay ratio would have been
1.25 at tt and 1.35 at ss, past the limit. The order's own cost is an inner node that must swing
with Z. When A falls, XMP1 charges np as well as Z, and the rising edge is the slower one (148
against 132 ps at tt, extracted). A driver with a light load would see this, but the
specification's bitline does not.

px_bit_1
========

The latch bit stores one bit of a word. While WL = 1 and WL_B = 0 a transmission gate (XMN1,
XMP1) passes D onto the storage node ns, the forward inverter (XMN2, XMP2) drives QB = not ns, and
the clocked feedback inverter (XMP3, XMP4, XMN3, XMN4) is off. When WL falls, the transmission gate
opens and the feedback inverter closes the loop from QB back onto ns. WL and WL_B come from the
word's px_wld_2, so the bit has no clock inverter of its own, and the configuration declares the
pair ``legal``. It is tgff of the storage candidate study, which survived every corner and every
mismatch sample there.

The transmission gate and the feedback share ns in the bottom half. Their gates cross, as in the
study: WL gates XMN1 and XMP4, WL_B gates XMP1 and XMN4, on two poly lines that are each cut in the
middle zone. WL joins its two halves by a poly bar, and WL_B by Metal1 under it. ns crosses the
bottom gap in Metal2 and reaches a poly column at the left side of the cell, which runs over the
VDD rail to the forward inverter in the top half. QB returns to the feedback gates through a
single gate contact in the top half, on the poly column that carries them over the rail.

.. list-table:: Ports
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Function
   * - D
     - input
     - data, written while WL = 1
   * - WL
     - input
     - write enable from px_wld_2, transparent while 1
   * - WL_B
     - input
     - complement of WL from px_wld_2
   * - QB
     - output
     - not the stored bit, to the read port and the word's outputs
   * - VDD, VSS
     - supply
     - middle rail, and both outer rails

.. list-table:: Devices (``cells/px_bit_1.spice``)
   :header-rows: 1
   :widths: 15 20 12 15 38

   * - Device
     - Type
     - W (um)
     - Gate
     - Role, row
   * - XMN1
     - sg13_lv_nmos
     - 0.50
     - WL
     - transmission gate, nb
   * - XMP1
     - sg13_lv_pmos
     - 0.50
     - WL_B
     - transmission gate, pb
   * - XMN2
     - sg13_lv_nmos
     - 0.50
     - ns
     - forward inverter, nt
   * - XMP2
     - sg13_lv_pmos
     - 0.75
     - ns
     - forward inverter, pt
   * - XMN3, XMN4
     - sg13_lv_nmos
     - 0.30
     - QB, WL_B
     - feedback stack, nb
   * - XMP3, XMP4
     - sg13_lv_pmos
     - 0.30
     - QB, WL
     - feedback stack, pb

The schematic is the study's, with E and E_B renamed WL and WL_B and the storage node made
internal. The drawing changed in five ways. The bottom rows are mirrored, with D at the right end
and the bridge column for ns at the left side instead of the right. This puts D's drain under
Metal2 track 4. The pins were then redrawn for the router. The first drawing ran ns to its bridge
in Metal2 at level 8, between the WL and WL_B pads on track 2, which left neither pad a Via1
landing with free Metal2 above, and an 8x8 array beside the project found no access point for
them once D's own strap was no longer hidden. Now ns reaches its bridge in Metal1, Metal2 stays on
tracks 3 and 4 (the ns and D links), the WL_B contact on the PMOS side sits on track 4, and WL
and WL_B each take a row of two landings on tracks 1 and 2, at levels 12 and 6. D has a landing
on each of its drains under its own Metal2 strap, and QB six on its strip. The register file
document gives the pin-access run that holds them. The forward inverter moved right of the
feedback's QB column, which now crosses the VDD rail beside it. The via of the ns bridge keeps its
Metal2 half a space from the cell side, which the abutment check asked for when a first drawing
put it 0.095 um from the side. The cell keeps the study's five sites (18.14 um²).

Two planted faults are drawn from patched copies of the plan and must fail lvs in signoff's
faults check. ``tests/faults/feedback_contact_removed.patch`` leaves out the only contact of the
feedback inverter's gate terminal, the QB pad in the top half, so the feedback gates float.
``tests/faults/we_d_swapped.patch`` pins the WL metal as D and the D metal as WL, leaving every
shape where it is. Both were caught by lvs on 2026-12-19, and again after the re-pinning on
2026-12-20, with the patches redrawn against the new plan.

The figures below are from ``signoff run signoff/plexbit.toml`` on 2026-12-21 (extracted
netlists, ngspice 45). ``benches/bit_hold.sp`` drives WL and WL_B from one px_wld_2 behind
sg13g2_buf_1, D through sg13g2_buf_1, and loads QB with one sg13g2_inv_1. Each bit writes the
opposite value and then its own at 400 MHz, holds it for 10 us with WL low and D at the opposite
level, and then sees 16 cycles of D toggling. A write or hold counts only while QB stays within a
tenth of the supply of its rail and ns, read where it has settled after each D edge, within a
twentieth. The butterfly of the hold noise margin is taken in two halves, because ns is not a
port. The forward curve comes from a bit with WL = 1, where ns follows D at DC, and the feedback
curve from bits with WL = 0 and QB forced, with ns probed inside the cell.

``benches/word_slice.sp`` runs one px_wld_2 on eight px_bit_1 beside eight sg13g2_dlhq_1 on one
GATE buffer, every input through sg13g2_buf_1, with one sg13g2_inv_1 on each output. D changes in
the middle of the clock's low phase. The delay is the worst of the clock-to-output delay (from
the rising clock at the clock buffer's output) and the D-to-output delay while transparent, over
all eight bits. The energy is the charge from the buffers', px_wld_2's and the bits' own supplies
over the 16 cycles of 0100000000000000, times the supply. The output loads sit on a supply of
their own and are not counted, since both slices have the same. The leakage is the worst of four
holds (stored 0 or 1, D at 0 or 1) with the clock low.

.. list-table:: Results
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - Unit
   * - Area
     - 18.14
     - 18.14
     - um²
   * - Wiring capacitance (extracted)
     - 4.72
     - 4.72
     - fF
   * - Hold noise margin, stored 0 / stored 1 (at least 120)
     - 502 / 474
     - 454 / 433
     - mV
   * - Mismatch samples that write and hold both values (50 each)
     - 50
     - 50
     -
   * - Least retention margin over the samples
     - 55.5
     - 48.6
     - mV
   * - Slice delay, px_bit_1 / sg13g2_dlhq_1
     - 174 / 225
     - 283 / 365
     - ps
   * - Slice energy over 16 cycles, px_bit_1 / sg13g2_dlhq_1
     - 1526 / 3613
     - 1230 / 2894
     - fJ
   * - Slice leakage, worst state, px_bit_1 / sg13g2_dlhq_1
     - 1.15 / 3.07
     - 6.34 / 16.8
     - nW
   * - Delay ratio (at most 1.0)
     - 0.77
     - 0.78
     -
   * - Energy ratio (at most 1.0)
     - 0.42
     - 0.42
     -
   * - Leakage ratio (at most 1.0)
     - 0.38
     - 0.38
     -

In the library slice px_wld_2 spends most of the energy (1437 of 1526 fJ at tt, buffers
included), because it switches WL and WL_B every cycle whether or not a bit changes. The kit
latches spend theirs inside, on their own clock inverters. The mismatch samples ran at tt for the
specification's row and at ss for the project's row bit_hold_mismatch_ss. The whole spec check, 102
bit_hold runs with the word slice, bitline and wordline benches at both corners, took 76 s on
the eight cores of this machine. In a CI run held to two cores on 2026-12-20 the spec check
took 200 s, of which the 102 bit_hold runs spanned 197 s beside the other benches, and the
whole ``.ci/run`` took 13 min 55 s.

The benches are checked in ``tests/test_bit_hold.py`` and ``tests/test_word_slice.py``. The hold
noise margin of the schematic at tt is held within 10 mV to Seevinck's noise sources in the
loop (500.7 and 474.4 mV against the bench's 501.5 and 474.1 mV). The bit with its feedback
removed must lose its value at tt. The slice's energy, delays and leakage are held to hand
figures on ideal stand-ins with known capacitors and resistors, a C·V² sum over the nodes that
switch in the sequence within 2 % (the bound is 20 %), ln 2 RC with the slower edge on each
transition in turn, and state-dependent resistors. The kit slice's leakage on the schematics
agrees with the per-state leakage of sg13g2_dlhq_1 in the kit's Liberty within 10 %. The measuring
code is tested with margins and ratios just past each limit, unequal lobes, delays and leakage
states in both orders, a sample that loses its value and broken data, which must fail.

Characterisation
================

``make lib`` extracts each cell with ``signoff extract`` and runs ``python -m plexbit
characterise`` on the cells that the Makefile names, which writes
``build/lib/plexbit_tt_1p20V_25C.lib`` and ``build/lib/plexbit_ss_1p08V_125C.lib``. ``make
views`` copies them to ``lib/`` and writes the Verilog models in ``verilog/`` from
``cells/NAME.v`` with a specify block taken from the tt file (``plexbit/specify.py``). The
characteriser simulates the extracted netlists and nothing else, each ngspice process in its own
folder with one thread, one worker a core of those the process may use.

The characteriser names no cell. Each plan file gives its cell's logic as ``LIBERTY``, a
``CellSpec`` of ``plexbit/cellspec.py``, and the input pins come from the plan's ``DIRECTIONS``:

.. list-table:: Cell description in the plan
   :header-rows: 1
   :widths: 22 78

   * - Field
     - Content
   * - outputs
     - each output pin and its Liberty function
   * - arcs
     - related pin, output, timing sense, and the levels of the other inputs while it is taken
   * - loads_ff
     - the five loads of the delay, slew and energy tables, in fF
   * - partners
     - legal complementary pairs, which switch together (RE and RE_B, WL and WL_B)
   * - three_state, off
     - a three-state output's Liberty condition, and the inputs that turn it off for its
       capacitance
   * - enables
     - an output switched by a rising enable, a three-state enable or a latch opening
   * - latch
     - enable, data, storage node and output of a latch, for the constraints

A new cell is its schematic, its plan with this description, its Verilog model and a line in
the Makefile and ``signoff/plexbit.toml``. The loader refuses a plan with no description, with
outputs other than its pins, or with an arc on a pin the cell does not have.

Every input is a straight ramp whose 20 to 80 % time is the table's slew, and the complement of
a legal pair (RE_B, WL_B) ramps the other way at the same time. Delays are taken at half the
supply and output slews from 20 to 80 %, on a 5 by 5 grid of slew (18.6 ps to 1.263 ns) and
load. Pin capacitance is the charge over swing from an ideal ramp, in the legal state of the
other inputs where it is largest, and Z's is taken with the driver off. Leakage is the power of
every supply and input source in each legal state, and for the latch in each value it holds.
The energy of an arc is that of the supplies over its edge, less leakage and the load's C·V²
where the output rises. Both px_wld_2 outputs switch on one edge of A, so the energy of A is
given on WL. Every arc is taken with its own output loaded and any other output open. For
px_wld_2 the tables hold under any load on the other output, because WL and WL_B each have a stage
of their own (Liberty under both loads, under px_wld_2).

A three-state enable starts from the other rail. The disable arc, which signoff does not
simulate, follows the kit's sg13g2_einvn_2, whose disable times do not depend on the load. Z is
held at half the supply by an ideal source, and the delay runs from RE at half the supply until
the driver's current into Z has fallen to a hundredth of that of a twin copy, left enabled in
the same run. cell_rise is taken with A at 1, where the driver was pulling Z low, and cell_fall
with A at 0. The load drops out, so one run a slew gives one value for each row of the table.
We use a hundredth rather than a tenth because RE and RE_B gate the output stack directly. The
current is down to about a tenth as RE crosses half the supply, and a tenth would give times of
zero or less at slow slews and at ss. The transition tables repeat the delay, as the kit's do.
Z makes no edge of its own when the driver lets go, and the next edge on the bitline comes with
the slew of whichever driver makes it.

The latch's setup and hold of D against the falling WL, and the least high pulse of WL, come
from 8 steps of bisection on 3 by 3 tables of slew. A point passes only if QB stands within a
tenth of the supply of the value that must be stored, 1.5 ns after WL closes, so a point where
the latch is still metastable then (QB between the rails) fails, as it would in a block. The
re-pinned px_bit_1 gave such a point in the setup bisection at tt. Setup and pulse
width are taken with QB at its largest load, 16 fF, which is published as QB's
max_capacitance (the second review's case S1). Hold is taken at the smallest and the largest
load, and the worse is kept, because a light QB takes a late data edge more readily. A
bisection whose answer lies outside its window stops the run and names the point.

Time steps
----------

The cells' nodes hold a few fC, below ngspice's default charge tolerance (chgtol) of 10 fC, so
with the defaults the truncation error never limits the step and every step is the maximum. The
first characteriser therefore set a 1 ps maximum everywhere, and a 13 ns arc deck took 17,000
points. The decks now set chgtol to 1e-17 C and trtol to 0.1, with a 20 ps maximum. The step
then shrinks on every edge and grows where nothing moves. On the decks we tried, a 50 ps maximum
moved the fall energy of px_bit_1 at ss and the slowest slew by 1.3 % against the 1 ps run, and
20 ps kept every figure within 0.35 %. ``tests/test_characterise.py`` holds that deck's tables to
the fixed 1 ps run within 1 %.

The disable decks keep a fixed 1 ps step, because their figure is a ratio of two currents,
which the truncation error does not follow, and they end 0.5 ns after the ramp. At the fastest
slew the ratio sits near the hundredth for the whole ramp, since RE's own coupling still drives
a little current into Z. There the tighter tolerances change the answer: the 1 ps step alone
gave 5.9 ps for cell_rise at ss, and 15.7 ps with them. Fixed steps of 0.2 and 0.1 ps give
15.8 and 15.7 ps, so the tolerances are kept here as well.

The latch constraints run one copy of the cell at a time. A deck with 36 copies side by side
steps through the union of their data edges, which cover most of its time axis, so each copy
paid for the others' edges. Each constraint deck is now a control loop that alters the three
sources and the load between transients of a single copy (``alter @vd[pwl]``), so that each
transient steps only through its own edges and the models are read once. A width deck holds
the points that write one value, because its storage node is preset by ``.ic``. Every latch and
corner is bisected in the same rounds, each round a deck for every latch, corner, kind and data
edge, so that the ten rounds do not add up as cells and corners are added.

Run time
--------

``make bench-characterise`` characterises the three cells at tt and ss on the cores that it is
given and prints the table below from the ``run.time`` line of every ngspice process (its run
time, ngspice's analysis time, the simulated time and the timepoints). Time outside the analysis
is the start-up, model loading and parsing. Both runs were made with ``taskset -c 0,1 make
bench-characterise`` on 2026-12-20 with nothing else running, before at commit dd589ef (1 ps
steps, 36 copies a constraint deck, the corners' bisections one after the other) and after at
commit 43aad05.

.. list-table:: Characterisation on two cores, tt and ss together
   :header-rows: 1
   :widths: 16 18 11 15 15 13 12

   * - Cell
     - Family
     - Processes before / after
     - Timepoints before
     - Timepoints after
     - Run time before (s)
     - Run time after (s)
   * - px_wld_2
     - A to WL, A to WL_B
     - 20 / 20
     - 233,024
     - 20,779
     - 157.4
     - 21.9
   * - px_wld_2
     - capacitance, leakage
     - 4 / 4
     - 17,358
     - 1,608
     - 2.7
     - 1.4
   * - px_rdrv_1
     - A to Z
     - 10 / 10
     - 116,512
     - 8,933
     - 56.0
     - 7.4
   * - px_rdrv_1
     - RE enable
     - 10 / 10
     - 92,968
     - 6,302
     - 90.6
     - 10.3
   * - px_rdrv_1
     - RE disable
     - 10 / 10
     - 52,968
     - 18,100
     - 24.8
     - 10.0
   * - px_rdrv_1
     - capacitance, leakage
     - 16 / 16
     - 120,798
     - 8,457
     - 17.0
     - 4.8
   * - px_bit_1
     - D to QB
     - 10 / 10
     - 116,512
     - 8,887
     - 112.3
     - 11.4
   * - px_bit_1
     - WL to QB (latch opening)
     - 10 / 10
     - 92,968
     - 7,728
     - 158.6
     - 16.8
   * - px_bit_1
     - capacitance, leakage
     - 14 / 14
     - 103,558
     - 7,240
     - 22.5
     - 5.0
   * - px_bit_1
     - setup, hold, pulse width
     - 60 / 120
     - 88,075 (36 copies a deck)
     - 568,952 (one copy a transient)
     - 547.2
     - 162.6
   * - all
     -
     - 164 / 224
     - 1,034,741
     - 656,986
     - 1189.2
     - 251.5

The whole characterisation took 11 min 11 s before and 2 min 9 s after, on two cores. Time
outside the analysis was 75.6 s of the 1189 s before (45.5 s of it in the constraint decks)
and 58.1 s of 251.5 s after, so model loading was never what bounded it: the 1 ps steps and the
constraint decks' shared time axis were. Processes and their time are per cell and corner, so
they grow linearly with both, and the bisection adds no rounds for either. ``make lib`` on six
cores gave the same Liberty files byte for byte, and the timepoints of a run repeat exactly.

The Liberty of the faster characteriser was compared once, entry by entry, with the one that the
1 ps characteriser had committed. All but the entries below agree within 0.52 %.

.. list-table:: Liberty entries that moved by more than 1 %
   :header-rows: 1
   :widths: 38 30 32

   * - Entries
     - Before / after
     - Why
   * - px_rdrv_1 RE disable, 18.6 ps slew, every load, delay and transition
     - ss 5.93 / 15.74 ps and 4.96 / 5.47 ps, tt 5.61 / 5.77 ps and 6.16 / 5.87 ps
     - the ratio near a hundredth during the ramp, above, with 0.1 ps steps giving 15.71, 5.44,
       5.73 and 5.84 ps
   * - px_rdrv_1 RE disable, 96.6 ps slew, cell_rise and rise_transition
     - tt 22.16 / 21.79 ps, ss 22.15 / 21.75 ps
     - the same; 0.1 ps steps give 22.00 and 21.85 ps
   * - px_rdrv_1 RE enable, cell_fall at tt, 1.263 ns slew and 1 fF
     - 0.587 / 0.534 ps
     - a delay of half a picosecond, 0.05 ps apart
   * - five energy entries of px_rdrv_1 and px_bit_1 between 0.05 and 0.12 fJ
     - one unit of the written last digit (1 aJ)
     - rounding
   * - px_bit_1 hold of a rising D at tt, data and enable slew 18.6 ps and 1.263 ns, and
       1.263 ns and 18.6 ps
     - -245.9 / -256.5 ps and -244.8 / -238.3 ps
     - one bisection step each (10.6 and 6.6 ps)
   * - px_bit_1 setup of a falling D at ss, data and enable slew 329 ps and 1.263 ns
     - 504.9 / 493.3 ps
     - one bisection step (11.6 ps)

A bisection answer is defined only to its last step, the window over 256, and a decision on the
latch's metastable edge flips with any change of the simulation. The committed Liberty files are
those of the faster characteriser. We budget 5 of CI's 60 minutes on two cores for the
characterisation.

The characteriser's own figures are checked in ``tests/test_characterise.py`` at one point each.
px_wld_2's A takes 5.99 fF at tt, inside a hand bracket of 4.07 fF (the gate overlaps and the wiring on A) to 8.50 fF (the
same plus both channels at the full oxide capacitance of the kit's PSP model parameters). The
delay from A to WL_B at 0.329 ns and 8 fF agrees within 0.5 % with a second run driven through
sg13g2_buf_1 at the same 20 to 80 % slew. The setup of D at the
fastest slews is tried in a plain transient of two copies on a fixed 1 ps step, 3 ps later,
where the bit must store the new value, and 3 ps earlier, where it must not. Three points of the
control loop give the QB of a plain transient of each point alone within a tenth of the supply,
and a fake latch with four different thresholds, two cells at two corners in both orders, is
bisected to each of them in ten shared rounds. ngspice goes on after an alter that it cannot
carry out, so a loop with a wrong source name must fail on its error line. The disable time is checked on a stand-in driver
of two ideal current sources, whose currents fall to a hundredth at times we know by hand. The
readers are tested with broken logs, and the bisection with answers just outside its window.

CI run time
-----------

CI must end within 60 minutes on two cores. The runs below are ``bash .ci/run`` on a clean clone in
a fresh folder, with an empty HOME and a read-only copy of the shared folder beside it, held to two
cores with ``taskset -c 0,1`` on 2026-12-20 and, for 57e9822, 2026-12-21. Each passed, with SIGNOFF
OPEN for the library (array_area_vs_kit open, and at 57e9822 also wld_liberty_stage_wl_b, both
pending) and SIGNOFF PASS for the study. Commit abc0745 added the kit reference's flow and the
gate-level runs, ea5c0cb the study's corrected candidates and its stricter checks, and 57e9822 the
five-site px_wld_2 and the wld_liberty bench (770, 875 and 922 tests passed). Each part's time is
read from the clock at its first line of output.

.. list-table:: CI on two cores
   :header-rows: 1
   :widths: 46 18 18 18

   * - Part
     - abc0745
     - ea5c0cb
     - 57e9822
   * - setup, drawing and extraction of the cells and the study
     - 1 min 4 s
     - 52 s
     - 1 min 0 s
   * - characterisation, tt and ss
     - 2 min 25 s
     - 2 min 1 s
     - 2 min 27 s
   * - px_rf8x8 through the flow
     - 2 min 21 s
     - 2 min 12 s
     - 2 min 43 s
   * - kit_rf8x8 through the flow
     - 2 min 15 s
     - 2 min 17 s
     - 2 min 30 s
   * - unit tests (pytest)
     - 2 min 37 s
     - 3 min 1 s
     - 2 min 38 s
   * - gate-level runs of both blocks, generated and routed
     - 3 s
     - 2 s
     - 2 s
   * - array_area bench (``make array-area``)
     - under 1 s
     - under 1 s
     - under 1 s
   * - pin access
     - 3 s
     - 3 s
     - 3 s
   * - ``signoff run signoff/plexbit.toml``
     - 4 min 13 s
     - 4 min 14 s
     - 4 min 16 s
   * - ``signoff run signoff/study.toml``
     - 7 min 51 s
     - 8 min 37 s
     - 8 min 1 s
   * - whole run
     - 22 min 52 s
     - 23 min 21 s
     - 23 min 40 s

The study's sign-off took 5 min 22 s at commit 3e0eab6 and 7 min 51 s at abc0745 with no change to
the study, so a part's time varies by minutes from one run to the next.

Timing
======

The figures below are single entries of the committed Liberty files, at an input slew of
96.6 ps and the load given, as written by ``make lib`` on 2026-12-20 (px_wld_2's on 2026-12-21)
with the time steps and constraint decks described under Characterisation. The kit's figures
beside them come from the kit's own Liberty (typical 1.20 V 25 C, and slow 1.08 V 125 C) at the same
slew, its tables interpolated linearly to the same load.

.. list-table:: px_wld_2 at 16 fF
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - tt
     - ss
   * - A to WL, rise / fall (ps)
     - 107.1 / 113.3
     - 148.7 / 157.2
   * - A to WL_B, rise / fall (ps)
     - 92.2 / 79.1
     - 123.1 / 103.7
   * - A capacitance (fF)
     - 5.99
     - 5.77
   * - Leakage, mean of states (pW)
     - 243
     - 1239

Each output's entries hold with any load on the other output, because each has its own stage
from A (Liberty under both loads, under px_wld_2).

.. list-table:: px_rdrv_1 against sg13g2_einvn_2 at 32 fF
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - tt
     - ss
   * - A to Z, rise / fall (ps), px_rdrv_1
     - 225.1 / 199.2
     - 339.4 / 309.3
   * - A to Z, rise / fall (ps), sg13g2_einvn_2
     - 135.0 / 105.1
     - 197.3 / 150.9
   * - Enable to Z rising (ps), px_rdrv_1 (RE) / sg13g2_einvn_2 (TE_B)
     - 212.2 / 139.5
     - 316.0 / 206.2
   * - Disable, Z from low / from high (ps), px_rdrv_1 (RE) at any load
     - 21.8 / 26.4
     - 21.8 / 25.2
   * - Disable from low (ps), sg13g2_einvn_2 (TE_B) at any load
     - 81.3
     - 113.8
   * - Pin capacitance A / enable / Z off (fF), px_rdrv_1
     - 3.24 / 1.36 (RE), 1.55 (RE_B) / 1.80
     - 3.12 / 1.37, 1.49 / 1.89
   * - Pin capacitance A / TE_B / Z (fF), sg13g2_einvn_2
     - 4.08 / 4.86 / 6.00
     - 4.01 / 4.53 / 5.67
   * - Leakage, mean of states (pW), px_rdrv_1 / sg13g2_einvn_2
     - 52 / 240
     - 240 / 698

.. list-table:: px_bit_1 against sg13g2_dlhq_1 at 4 fF (QB against Q)
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - tt
     - ss
   * - D to output, rise / fall (ps), px_bit_1
     - 95.3 / 102.5
     - 129.6 / 144.0
   * - D to output, rise / fall (ps), sg13g2_dlhq_1
     - 219.0 / 197.0
     - 327.6 / 293.1
   * - Enable to output, rise / fall (ps), px_bit_1 (WL)
     - 101.0 / 121.1
     - 141.0 / 170.3
   * - Enable to output, rise / fall (ps), sg13g2_dlhq_1 (GATE)
     - 193.2 / 202.5
     - 287.3 / 304.6
   * - Setup of D rise / fall (ps), px_bit_1 / sg13g2_dlhq_1
     - 126.8 / 106.3 and 117.6 / 44.7
     - 171.0 / 141.2 and 178.9 / 74.3
   * - Hold of D rise / fall (ps), px_bit_1 / sg13g2_dlhq_1
     - -88.6 / -78.1 and -108.0 / -35.6
     - -119.8 / -104.0 and -164.0 / -60.2
   * - Least WL high pulse (ps), px_bit_1
     - 121.8
     - 176.4
   * - Pin capacitance D / WL / WL_B (fF), px_bit_1
     - 6.09 / 1.52 / 1.77
     - 6.05 / 1.48 / 1.74
   * - Pin capacitance D / GATE (fF), sg13g2_dlhq_1
     - 2.28 / 2.28
     - 2.13 / 2.13
   * - Leakage, mean of states (pW), px_bit_1 / sg13g2_dlhq_1
     - 71 / 369
     - 399 / 1701

px_rdrv_1 is slower than sg13g2_einvn_2 at a fixed load, because it is about half its width. On a
bitline the seven idle drivers are most of the load, and there px_rdrv_1 is the faster (see
the bitline bench above). px_bit_1's D capacitance is taken while transparent, where D drives
the storage node and the forward inverter's gates, and its WL and WL_B loads come from the word's
px_wld_2. px_bit_1's setup is taken with 16 fF on QB (case S1), while the kit latch's
conditions are its own.

