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
       wide enough for a Via1 landing on that track, with the label on Metal1 text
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
keep-out allows), and a strip still joins the contacts of one net that lie in one column. Before
a cell is written, the shapes of each net on Metal1, Metal2 and GatPoly are merged and held
against every other net. An overlap is refused as a short, and a gap under M1.b, M2.b or Gat.b,
a notch under the same rule inside one net and a piece under the area rule are refused as well.
``tests/test_route.py`` holds each of these to a case just inside and just outside the rule.
Contact bars that join nothing else are grown to M1.d.

The LEF abstract is written from the drawn GDS (``plexbit/lef.py``). Pins come from the
Metal1 pin shapes and their labels, and all other metal goes into OBS. ``make views`` copies the
built LEF into ``lef/``, and the ``rebuilt`` check of ``signoff`` holds the committed copy to a
fresh build.

px_wld_2
========

The wordline driver feeds the WL and WL_B lines of one word. A is inverted once onto WL_B and
again onto WL. The first stage sits in the bottom half. WL_B leaves its drain strip through a
gate contact onto poly column b, which crosses the VDD rail and gates the second stage in the top
half as two fingers sharing the WL drain. The cell has no Metal2.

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
     - 0.90
     - 1
     - nb
   * - XMP1
     - sg13_lv_pmos
     - 1.20
     - 1
     - pb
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

The sizes are set by hand for eight bits and 15 um of Metal2 on each phase, about 12 fF. The
second stage was widened from 1.00 and 1.50 um to fill its rows, which cut the skew between WL
and WL_B at ss from 106 to 84 ps at the same area (both from ``signoff sim signoff/plexbit.toml
wld_load`` before and after the change). The sizing loop will take this over once the word slice
rows can be measured.

The figures below are from ``make test`` on 2026-12-19 (``signoff run signoff/plexbit.toml``,
extracted netlists, benches/wld_load.sp with 12 fF on each output and A driven by sg13g2_buf_1
from a 100 ps source edge). The slew and skew rows are stretch rows of the project's own, with
targets of a tenth of the 1.25 ns high phase at 400 MHz.

.. list-table:: Results
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - Unit
   * - Area
     - 14.52
     - 14.52
     - um²
   * - Wiring capacitance (extracted)
     - 1.99
     - 1.99
     - fF
   * - Worst A-to-WL delay
     - 116
     - 185
     - ps
   * - Worst A-to-WL_B delay
     - 64
     - 101
     - ps
   * - Worst 20 to 80 % edge on WL or WL_B
     - 79
     - 119
     - ps
   * - Worst skew of WL against WL_B
     - 51
     - 84
     - ps

The bench's measurements are held to a hand calculation in ``tests/test_benches.py``. There an
ideal switch behind a resistor stands in for each output, so that each edge is a single RC with
a 20 to 80 % time of RC ln 4 and a delay of RC ln 2. The test runs with the slower resistor on
WL and then on WL_B, so that a worst taken from the wrong edge or output would show.

Cells not drawn yet
===================

The candidate study (see the storage candidate study document) picked tgff for px_bit_1: a
transmission gate, the forward inverter and a clocked feedback inverter, five sites in the study's
drawing. px_bit_1 and px_rdrv_1 are not drawn in the library yet. One rule from the second review
of the plan is part of px_bit_1's plan already. QB is its output and also drives its feedback, so
its setup and minimum pulse width are measured with QB at its largest characterised load, that
load is published as QB's max_capacitance, and a write only counts when the stored state is right
after WL closes. It stands in ``signoff/pending`` until it is built, as does every other open
item.
