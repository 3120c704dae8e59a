=================================
Storage candidate study: latches
=================================

The latch bit of the library, px_bit_1, is taken from six semi-static storage latches of the
single-edge flip-flop comparison paper. Each is re-sized for sg13_lv devices at 1.2 V, drawn in
the library frame with the project's generator, extracted by ``signoff`` and measured on its
extracted netlist at tt, ss and ff beside the kit's sg13g2_dlhq_1 and sg13g2_dlhrq_1. The
smallest candidate that survives at every corner becomes px_bit_1.

Candidates
==========

Every candidate is a latch that is transparent while E = 1, with E_B = !E brought in as a second
pin, as the word's shared px_wld_2 will supply it. QB is the inverse of the storage node S. S is
a port of the study cells only, so that the hold margin bench can force it. The paper's figures
are lost in the text copy, so each schematic (``study/NAME.spice``) is a reconstruction from the
text, and its header quotes the sentences it rests on and names the reading that the text
leaves open.

.. list-table::
   :header-rows: 1
   :widths: 10 30 40 10 10

   * - Cell
     - Flip-flop in the paper
     - Storage latch as drawn
     - Devices
     - Sites
   * - tgff
     - conventional transmission-gate flip-flop (section 2)
     - transmission gate, inverter, clocked feedback inverter
     - 8
     - 5
   * - passff
     - Pass FF (section 2)
     - transmission gate, inverter, PMOS half keeper from VDD gated by QB
     - 5
     - 4
   * - piff
     - Pass Isolation FF (section 2)
     - as passff, with a PMOS on E in series with the keeper
     - 6
     - 5
   * - aeff
     - Area Efficient FF (section 2)
     - NMOS pass device on E, two inverters, transmission gate feedback
     - 7
     - 4
   * - lvff
     - Low Voltage FF (section 2)
     - transmission gate, two inverters, NMOS feedback on E_B
     - 7
     - 4
   * - nedff
     - the paper's own 10-transistor flip-flop (section 3)
     - transmission gate, two inverters, PMOS feedback on E
     - 7
     - 5

aeff and lvff follow the device counts of the paper's Table 7. The Area Efficient FF has 10
devices, 4 of them clocked, and its feedback transmission gate takes two of those, so each of its
latches has a single clocked input device. We take it to be an NMOS, after section 3's remark that
the paper's own design keeps NMOS in its master. The Low Voltage FF has 9 devices, 5 of them
clocked, which needs transmission-gate inputs and leaves one clocked device for the feedback. The
text gives a single feedback transistor and not its kind, and we take an NMOS on E_B. With a PMOS
on E instead, lvff's latch would be nedff's. The first drawings had these the other way round (a
transmission-gate input for aeff, which made it a second tgff, and an NMOS input for lvff), and
the design review records them as D14 and D15.

All candidates use one sizing rule, so that the comparison shows topology rather than tuning.
Devices on the D-to-QB path are 0.50 µm wide (the forward PMOS 0.75 µm), and every other device is
0.30 µm, the narrowest width that holds a contact. All lengths are 0.13 µm.

Layout
======

Each cell is two kit rows tall on PxSite. Only poly crosses the VDD rail, so every net that two
halves share goes over on a poly column. The input gate and the feedback that share S sit in the
bottom half. The forward inverter sits in the top half, alone or with the second inverter, and
takes S on a poly column from the bottom half, either its own gate line or a bridge beside the
bottom rows that joins it over a poly bar in the top middle zone. QB goes back down on the gate
line of the device it feeds.

Where the input gate and a clocked feedback share S in one half, their gates cross (E over E_B at
one column, E_B over E at the next). The poly of each column is cut in the middle zone, E is
joined in poly across the gap between the columns and E_B in Metal1 above it. D and S then cross
the middle zone in Metal2, which keeps Metal1 free for the gate contacts. No plan for a four-site
tgff or piff was found. Their bottom rows hold three gates and a shared contact (1.63 µm), and the
S bridge needs another 0.27 µm beside them.

aeff and lvff take four sites, with both inverters in the top half as in nedff. Their bottom NMOS
row holds the input device and the feedback NMOS on a shared S contact, and the one bottom PMOS
sits over the NMOS of its own transmission gate, on a column that is cut in the middle zone. In
aeff that PMOS is the feedback device (E over E_B). E joins it to the input device in poly, the
forward inverter's gate comes down beside it for S, above the input device's gate, and nfb
crosses the VDD rail on a bridge at its other side. In lvff the PMOS is the input device (E_B
over E), and E_B joins it to the feedback NMOS in poly. The forward inverter's gate would run
over that PMOS, so S crosses the VDD rail on a bridge at the right side of the cell and nfb on
one at the left. Neither cell fits in three sites (1.44 µm). Four NMOS devices put two gates in
one NMOS row, and no two of them form a series stack with a bare middle node. That row therefore
holds at least two gates and a shared contact (1.32 µm), which need 1.53 µm with half an Act.b
space at each end.

Every candidate passes the kit's DRC, LVS against its schematic and the LEF check in
``signoff run signoff/study.toml``. The abstracts are written to ``build/lef`` and are not
committed, because the candidates are not library cells.

Benches
=======

Every input is driven through its own sg13g2_buf_1 from an ideal source with 100 ps edges. A
candidate's E_B comes from a sg13g2_inv_1 on its buffered E, and that inverter's energy is
counted, as the kit latch's internal clock inverters are. Every output carries one sg13g2_inv_1.
The enable is a 400 MHz clock at 50 % duty, and D changes in the middle of the enable's low
phase. The stimulus lives in ``plexbit/stimulus.py``.

The candidates and the two kit latches run side by side in three benches of
``signoff/study.toml``. Their decks are written by ``python3 -m plexbit.survival`` and
``python3 -m plexbit.sequences`` and committed under ``benches/``, and a post script reads each
run's data back (``plexbit/survival.py``, ``plexbit/sequences.py``).

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Bench
     - What it measures
   * - survival
     - At tt, ss and ff. A stored level is judged on QB, which must lie within a tenth of vdd
       of its rail. S is reported but not judged, because a single-device feedback (nedff, lvff)
       leaves it a threshold off its rail by design. The stores test runs the paper's five
       sequences (section Simulation, 400 MHz) and reads QB at the end of each low phase. The
       retention test writes a 0 and a 1, each over its opposite, and reads QB after each write.
       It then keeps them for 10 µs with E low and D at the opposite level and through 16 cycles
       of D toggling (one D edge a cycle), and reads QB at every time point of that hold. A
       latch retains when both writes and the whole hold pass. The figure NAME_writes and the
       post's note tell a lost write from a lost hold, and S is printed after the write and at
       the end of the hold. The hold margin is the butterfly of QB = F(S) (S forced)
       against S = G(QB) (QB forced) with E low, the lobe of a stored 0 taken at D = 1 and that
       of a stored 1 at D = 0. It is the side of the largest square in the smaller lobe, and a
       missing lobe is printed negative. The survivor count takes the candidates that store,
       retain and hold 120 mV at that corner. The mismatch samples belong to another bench, so
       they do not enter this count.
   * - survival_mismatch
     - The retention test alone, in every one of 50 mismatch samples at tt (the locked rows) and
       at ss (the project's own stretch rows, after the second review's case S2).
   * - sequences
     - At tt, ss and ff, for the six candidates and both kit latches. D-to-Q from a D edge
       placed a quarter period into the high phase, E-to-Q from the rising enable of the
       sequence 0100000000000000, each the worse of its two output edges. Average power over the
       16 cycles of each sequence, from the supply of the two input buffers and that of the
       latch with its E_B inverter (the load inverter has a supply of its own). Leakage over the
       last 100 ns of a 10 µs hold (as long as the retention test) with E low and D opposite,
       the worse of a stored 0 and a 1, from the latch, its E_B inverter and the D pin. A
       window counts only when the output stayed within a tenth of vdd of its rail all through
       it. A window whose state was lost gives no figure but a note, so the cell keeps a
       leakage figure only for the state it held and has no worse-of-two figure or leakage
       ratio. The current of a lost state belongs to no stored value.

Checks of the figures
---------------------

Each kind of figure was held once to a second method (``tests/test_survival.py``,
``tests/test_sequences.py``, runs of the schematics with the kit's models).

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Figure
     - Second method
     - Agreement
   * - Hold margin
     - Seevinck's noise sources, in a closed loop of an S-forced and a QB-forced tgff at tt,
       ramped until the state flips (``tests/cases/snm_seevinck.sp``)
     - 501.5 against 501.8 mV and 474.1 against 474.6 mV, bound 10 mV
   * - Power
     - 50 fF on a stand-in's D behind the same sg13g2_buf_1, the power with it less the power
       without it, against C vdd² times the rising D edges over 40 ns
     - 3.4 to 4.1 % high (nominal 1.873 against 1.800 µW), bound 10 %
   * - Delay
     - an ideal switch behind a resistor, the slower edge on each output edge in turn, against
       RC ln 2
     - 0.7 to 2.1 % high
   * - Leakage
     - a known resistor across the stand-in's supply, from D to ground and from the supply to D
     - within 0.01 %

The retention check was also given latches with their keeper removed
(``tests/cases/survival_dynamic_latch.spice`` and ``survival_dynamic_pass_latch.spice``), on
their schematics. The transmission-gate latch without feedback writes both values, but at ss its
stored 0 settles near 0.52 V and QB sags to 0.93 V, 49 mV below the band at its rail, so it loses
the hold. Under the earlier test at vdd/2 it passed, 16 mV on the right side. The pass-device
latch without feedback writes a 1 only to VDD less a threshold, so QB ends the write 57 mV
outside its band at tt and 386 mV outside at ss, and it fails on the write. One case stays a
listed miss. At tt the transmission-gate latch without feedback keeps its value for 10 µs,
because its stored 0 drifts only to about 0.12 V at 25 C and QB stays within a few mV of its
rail.

Results
=======

.. include:: study_results.rst

A candidate survives when it passes every rule below, and the rules are applied to every
candidate before any ranking:

- it stores every bit of the five sequences at tt, ss and ff,
- it writes and retains a 0 and a 1 at tt, ss and ff, QB within a tenth of vdd of its rail,
- its hold margin is at least 120 mV at tt, ss and ff,
- every one of its 50 mismatch samples at tt and at ss retains,
- its leakage is at most that of sg13g2_dlhq_1 at tt, ss and ff, because the binding row
  word_leakage_vs_kit compares a word of eight bits with eight kit latches.

The smallest survivor by drawn area becomes px_bit_1, and a tie goes to the lower write energy.
The leakage rule used to be a tie-break after the results (case R1 of the design review). It is
now a survival rule, so a candidate that leaks more than the kit latch cannot be ranked at all.

Every candidate stores every bit of the five sequences at every corner. passff and piff have no
lobe for a stored 0, because nothing pulls S down once the gate closes, so their hold margin is
negative at every corner. They lose a stored 0 in the hold at ss, in the nominal run and in every
one of their 50 mismatch samples, and their ss leakage is left out because the state was lost.

aeff and lvff, the two four-site candidates, both fail, for different reasons:

- aeff writes through a single NMOS, which passes a 1 only to VDD less a threshold until the
  feedback gate closes and restores it. Its writes and holds pass in the nominal runs, but 13 of
  its 50 mismatch samples at ss lose a value. It is also the slowest candidate (392 ps from D and
  434 ps from E at tt, 2.3 times sg13g2_dlhq_1's worst), and at ss QB does not follow a D edge a
  quarter period into the high phase, so the table has no D-to-Q figure there.
- lvff writes through a transmission gate and is among the fastest candidates (103 ps at tt). Its
  single NMOS feedback device restores a stored 1 only to VDD less a threshold, so S of a stored 1
  rests at 1.05 V at tt and 0.90 V at ss at the end of the hold, and the forward inverter's PMOS
  is partly on. It keeps every value in every mismatch sample, but it leaks 5.4 to 9.0 times as
  much as sg13g2_dlhq_1 (2.44 nW at tt against 0.38 nW), so it fails the leakage rule. With a
  PMOS feedback device on E in place of the NMOS on E_B, lvff's latch would be nedff's.

nedff survives every rule but leakage. Its single PMOS feedback device on E passes a 0 only
partly, and S of its stored 0 rests at 207 mV at tt, 221 mV at ss and 232 mV at ff, the average
over the leakage window of the extracted netlist (the same run's survival bench reads 207, 219
and 232 mV at the end of the hold). The forward inverter's NMOS is then partly on, and nedff leaks
5.6 to 8.8 times as much as sg13g2_dlhq_1 (3.35 nW at tt, 22 times tgff's 0.15 nW).

**The survivor is tgff**, which the library takes as px_bit_1, and it is the only one. No
candidate that fits in fewer than px_bit_1's five sites survives. tgff passes every rule at
every corner and in every mismatch sample at tt and ss. Its figures at tt against
sg13g2_dlhq_1 are 0.59 of its area, 0.65 of its power on the nominal sequence, 0.39 of its leakage
and 0.59 of its worst delay, before the shared wordline driver's share of a word is added.

The paper's Table 2 puts the Pass FF slowest and the LVFF fastest at 130 nm and 1.3 V. Here
aeff, with its single NMOS input, is the slowest by far, and lvff with its transmission-gate
input is as fast as tgff. The paper's percentages are context and no part of the choice.

Run time
--------

``bash .ci/run`` on a clean clone of commit ea5c0cb with an empty HOME, held to two cores of this
machine with ``taskset -c 0,1`` on 2026-12-20, took 23 min 21 s in all. ``signoff run
signoff/study.toml`` took 8 min 37 s of it, 515 s in its spec check. From the files of that run
(the time from each deck's writing to the end of its log), a survival run took 37 to 53 s, a
sequences run 45 to 52 s and a mismatch sample 5.8 s at tt and 7.1 s at ss on average (14 s at
most). The 100 mismatch samples are the largest share, and the stores part (30 instances over 80
cycles) is most of a survival run. The result tables of that run equal the committed ones.
