* word_slice bench, written by python3 -m plexbit.word_slice deck
*
* One word of px_wld_2 on eight px_bit_1 (slice px) beside eight sg13g2_dlhq_1 on one shared GATE
* buffer (slice dlhq). The word clock and D are ideal sources, and every input reaches its cell
* through sg13g2_buf_1: one for the clock of each slice, into px_wld_2's A or every GATE, and one
* for the D of each bit. Each QB and each Q carries one sg13g2_inv_1 on vload. No wire is drawn
* between the cells of a slice.
*
* Cycle k starts at 2.5 ns + k * 2.5 ns with the clock's rising edge, and the clock
* is high for 1.25 ns. Cycle 0 stores 0 and cycles 1 to 16 write 0100000000000000.
* D changes in the middle of the low phase before the cycle that stores it, never with the closing
* edge: the shared GATE buffer reaches the kit latches some tens of ps after a D buffer, and they
* would take the new D. In cycles 17 and 18 D rises and falls a quarter period into
* the high phase.
*
* Delay: every bit of both slices, each output to its own vdd/2 crossing (QB falls where Q rises).
* Clock to output runs from the rising clock at the clock buffer's output (A of px_wld_2, GATE of
* the kit latches) to the output, on the writes of 1 and of 0 in cycles 2 and 3, with D
* settled since the low phase before. D to output runs from D at the bit's pin, rising and falling,
* while the latch is transparent. The closing edge moves no output and is not measured. A slice's
* delay is the worst of the four delays of its eight bits.
*
* Energy: the charge from each slice's supplies over the 16 cycles of the sequence, from 4.125 ns
* to 44.125 ns, times vdd. vbuf_S feeds the slice's nine buffers, vwld_px feeds px_wld_2 and vcell_S
* the bits. The load inverters on vload are not counted; they are the same in both slices.
*
* Leakage: the clock stays low from cycle 19 on, through four holds of 3000 ns, each a stored
* bit and a D level: 0 and 0, 0 and 1, 1 and 1, 1 and 0. A hold's leakage is the mean over
* 100 ns, ending a period before the hold does, of the supply current of px_wld_2 and the bits,
* or of the kit latches, times vdd, plus the power into the D pins through vdpin_Sk, since an input
* gate that is off leaks from D into its storage node. The clock pins are at 0 V and take no power.
* A slice's leakage is its worst hold. The mean of its eight outputs at the end of each window shows
* that every bit kept its value.

vload pload 0 {vdd}

* D is the sequence and the tail, as two sources in series
vdseq dsrc dtail pwl(0n {vdd*0} 6.875n {vdd*0} 6.975n {vdd*1} 9.375n {vdd*1} 9.475n {vdd*0})
vdtail dtail 0 pwl(0n {vdd*0} 45.625n {vdd*0} 45.725n {vdd*1} 48.125n {vdd*1} 48.225n {vdd*0} 3050n {vdd*0} 3050.1n {vdd*1} 9050n {vdd*1} 9050.1n {vdd*0})

* the clock runs to the end of the transparent cycles, and pulses once more to store 1
vckrun cksrc ckstore pulse(0 {vdd} 2.5n 0.1n 0.1n 1.15n 2.5n 19)
vckstore ckstore 0 pulse(0 {vdd} 6050n 0.1n 0.1n 1.15n 2.5n 1)

* px
vbuf_px pbuf_px 0 {vdd}
vwld_px pwld_px 0 {vdd}
vcell_px pcell_px 0 {vdd}
xckbuf_px ck_px cksrc pbuf_px 0 sg13g2_buf_1
xwld_px ck_px wl_px wlb_px pwld_px 0 px_wld_2
xdbuf_px0 dbuf_px0 dsrc pbuf_px 0 sg13g2_buf_1
vdpin_px0 dbuf_px0 d_px0 0
xbit_px0 d_px0 wl_px wlb_px qb_px0 pcell_px 0 px_bit_1
xload_px0 y_px0 qb_px0 pload 0 sg13g2_inv_1
xdbuf_px1 dbuf_px1 dsrc pbuf_px 0 sg13g2_buf_1
vdpin_px1 dbuf_px1 d_px1 0
xbit_px1 d_px1 wl_px wlb_px qb_px1 pcell_px 0 px_bit_1
xload_px1 y_px1 qb_px1 pload 0 sg13g2_inv_1
xdbuf_px2 dbuf_px2 dsrc pbuf_px 0 sg13g2_buf_1
vdpin_px2 dbuf_px2 d_px2 0
xbit_px2 d_px2 wl_px wlb_px qb_px2 pcell_px 0 px_bit_1
xload_px2 y_px2 qb_px2 pload 0 sg13g2_inv_1
xdbuf_px3 dbuf_px3 dsrc pbuf_px 0 sg13g2_buf_1
vdpin_px3 dbuf_px3 d_px3 0
xbit_px3 d_px3 wl_px wlb_px qb_px3 pcell_px 0 px_bit_1
xload_px3 y_px3 qb_px3 pload 0 sg13g2_inv_1
xdbuf_px4 dbuf_px4 dsrc pbuf_px 0 sg13g2_buf_1
vdpin_px4 dbuf_px4 d_px4 0
xbit_px4 d_px4 wl_px wlb_px qb_px4 pcell_px 0 px_bit_1
xload_px4 y_px4 qb_px4 pload 0 sg13g2_inv_1
xdbuf_px5 dbuf_px5 dsrc pbuf_px 0 sg13g2_buf_1
vdpin_px5 dbuf_px5 d_px5 0
xbit_px5 d_px5 wl_px wlb_px qb_px5 pcell_px 0 px_bit_1
xload_px5 y_px5 qb_px5 pload 0 sg13g2_inv_1
xdbuf_px6 dbuf_px6 dsrc pbuf_px 0 sg13g2_buf_1
vdpin_px6 dbuf_px6 d_px6 0
xbit_px6 d_px6 wl_px wlb_px qb_px6 pcell_px 0 px_bit_1
xload_px6 y_px6 qb_px6 pload 0 sg13g2_inv_1
xdbuf_px7 dbuf_px7 dsrc pbuf_px 0 sg13g2_buf_1
vdpin_px7 dbuf_px7 d_px7 0
xbit_px7 d_px7 wl_px wlb_px qb_px7 pcell_px 0 px_bit_1
xload_px7 y_px7 qb_px7 pload 0 sg13g2_inv_1

* dlhq
vbuf_dlhq pbuf_dlhq 0 {vdd}
vcell_dlhq pcell_dlhq 0 {vdd}
xckbuf_dlhq ck_dlhq cksrc pbuf_dlhq 0 sg13g2_buf_1
xdbuf_dlhq0 dbuf_dlhq0 dsrc pbuf_dlhq 0 sg13g2_buf_1
vdpin_dlhq0 dbuf_dlhq0 d_dlhq0 0
xbit_dlhq0 q_dlhq0 d_dlhq0 ck_dlhq pcell_dlhq 0 sg13g2_dlhq_1
xload_dlhq0 y_dlhq0 q_dlhq0 pload 0 sg13g2_inv_1
xdbuf_dlhq1 dbuf_dlhq1 dsrc pbuf_dlhq 0 sg13g2_buf_1
vdpin_dlhq1 dbuf_dlhq1 d_dlhq1 0
xbit_dlhq1 q_dlhq1 d_dlhq1 ck_dlhq pcell_dlhq 0 sg13g2_dlhq_1
xload_dlhq1 y_dlhq1 q_dlhq1 pload 0 sg13g2_inv_1
xdbuf_dlhq2 dbuf_dlhq2 dsrc pbuf_dlhq 0 sg13g2_buf_1
vdpin_dlhq2 dbuf_dlhq2 d_dlhq2 0
xbit_dlhq2 q_dlhq2 d_dlhq2 ck_dlhq pcell_dlhq 0 sg13g2_dlhq_1
xload_dlhq2 y_dlhq2 q_dlhq2 pload 0 sg13g2_inv_1
xdbuf_dlhq3 dbuf_dlhq3 dsrc pbuf_dlhq 0 sg13g2_buf_1
vdpin_dlhq3 dbuf_dlhq3 d_dlhq3 0
xbit_dlhq3 q_dlhq3 d_dlhq3 ck_dlhq pcell_dlhq 0 sg13g2_dlhq_1
xload_dlhq3 y_dlhq3 q_dlhq3 pload 0 sg13g2_inv_1
xdbuf_dlhq4 dbuf_dlhq4 dsrc pbuf_dlhq 0 sg13g2_buf_1
vdpin_dlhq4 dbuf_dlhq4 d_dlhq4 0
xbit_dlhq4 q_dlhq4 d_dlhq4 ck_dlhq pcell_dlhq 0 sg13g2_dlhq_1
xload_dlhq4 y_dlhq4 q_dlhq4 pload 0 sg13g2_inv_1
xdbuf_dlhq5 dbuf_dlhq5 dsrc pbuf_dlhq 0 sg13g2_buf_1
vdpin_dlhq5 dbuf_dlhq5 d_dlhq5 0
xbit_dlhq5 q_dlhq5 d_dlhq5 ck_dlhq pcell_dlhq 0 sg13g2_dlhq_1
xload_dlhq5 y_dlhq5 q_dlhq5 pload 0 sg13g2_inv_1
xdbuf_dlhq6 dbuf_dlhq6 dsrc pbuf_dlhq 0 sg13g2_buf_1
vdpin_dlhq6 dbuf_dlhq6 d_dlhq6 0
xbit_dlhq6 q_dlhq6 d_dlhq6 ck_dlhq pcell_dlhq 0 sg13g2_dlhq_1
xload_dlhq6 y_dlhq6 q_dlhq6 pload 0 sg13g2_inv_1
xdbuf_dlhq7 dbuf_dlhq7 dsrc pbuf_dlhq 0 sg13g2_buf_1
vdpin_dlhq7 dbuf_dlhq7 d_dlhq7 0
xbit_dlhq7 q_dlhq7 d_dlhq7 ck_dlhq pcell_dlhq 0 sg13g2_dlhq_1
xload_dlhq7 y_dlhq7 q_dlhq7 pload 0 sg13g2_inv_1

* time points every 20 ps through each measured edge, see plexbit/word_slice.py
vgrid grid 0 pwl(7.5n 0m 7.52n 1m 7.54n 0m 7.56n 1m 7.58n 0m 7.6n 1m 7.62n 0m 7.64n 1m 7.66n 0m 7.68n 1m 7.7n 0m 7.72n 1m 7.74n 0m 7.76n 1m 7.78n 0m 7.8n 1m 7.82n 0m 7.84n 1m 7.86n 0m 7.88n 1m 7.9n 0m 7.92n 1m 7.94n 0m 7.96n 1m 7.98n 0m 8n 1m 8.02n 0m 8.04n 1m 8.06n 0m 8.08n 1m 8.1n 0m 8.12n 1m 8.14n 0m 8.16n 1m 8.18n 0m 8.2n 1m 8.22n 0m 8.24n 1m 8.26n 0m 8.28n 1m 8.3n 0m 8.32n 1m 8.34n 0m 8.36n 1m 8.38n 0m 8.4n 1m 8.42n 0m 8.44n 1m 8.46n 0m 8.48n 1m 8.5n 0m 10n 0m 10.02n 1m 10.04n 0m 10.06n 1m 10.08n 0m 10.1n 1m 10.12n 0m 10.14n 1m 10.16n 0m 10.18n 1m 10.2n 0m 10.22n 1m 10.24n 0m 10.26n 1m 10.28n 0m 10.3n 1m 10.32n 0m 10.34n 1m 10.36n 0m 10.38n 1m 10.4n 0m 10.42n 1m 10.44n 0m 10.46n 1m 10.48n 0m 10.5n 1m 10.52n 0m 10.54n 1m 10.56n 0m 10.58n 1m 10.6n 0m 10.62n 1m 10.64n 0m 10.66n 1m 10.68n 0m 10.7n 1m 10.72n 0m 10.74n 1m 10.76n 0m 10.78n 1m 10.8n 0m 10.82n 1m 10.84n 0m 10.86n 1m 10.88n 0m 10.9n 1m 10.92n 0m 10.94n 1m 10.96n 0m 10.98n 1m 11n 0m 45.625n 0m 45.645n 1m 45.665n 0m 45.685n 1m 45.705n 0m 45.725n 1m 45.745n 0m 45.765n 1m 45.785n 0m 45.805n 1m 45.825n 0m 45.845n 1m 45.865n 0m 45.885n 1m 45.905n 0m 45.925n 1m 45.945n 0m 45.965n 1m 45.985n 0m 46.005n 1m 46.025n 0m 46.045n 1m 46.065n 0m 46.085n 1m 46.105n 0m 46.125n 1m 46.145n 0m 46.165n 1m 46.185n 0m 46.205n 1m 46.225n 0m 46.245n 1m 46.265n 0m 46.285n 1m 46.305n 0m 46.325n 1m 46.345n 0m 46.365n 1m 46.385n 0m 46.405n 1m 46.425n 0m 46.445n 1m 46.465n 0m 46.485n 1m 46.505n 0m 46.525n 1m 46.545n 0m 46.565n 1m 46.585n 0m 46.605n 1m 46.625n 0m 48.125n 0m 48.145n 1m 48.165n 0m 48.185n 1m 48.205n 0m 48.225n 1m 48.245n 0m 48.265n 1m 48.285n 0m 48.305n 1m 48.325n 0m 48.345n 1m 48.365n 0m 48.385n 1m 48.405n 0m 48.425n 1m 48.445n 0m 48.465n 1m 48.485n 0m 48.505n 1m 48.525n 0m 48.545n 1m 48.565n 0m 48.585n 1m 48.605n 0m 48.625n 1m 48.645n 0m 48.665n 1m 48.685n 0m 48.705n 1m 48.725n 0m 48.745n 1m 48.765n 0m 48.785n 1m 48.805n 0m 48.825n 1m 48.845n 0m 48.865n 1m 48.885n 0m 48.905n 1m 48.925n 0m 48.945n 1m 48.965n 0m 48.985n 1m 49.005n 0m 49.025n 1m 49.045n 0m 49.065n 1m 49.085n 0m 49.105n 1m 49.125n 0m)
rgrid grid 0 1k

* short steps at the edges, long ones through the holds
.option xmu=0.45 trtol=1
.tran 0.01n 12050n 0 20n

.meas tran supply_v find v(pload) at=2.5n
* px
.meas tran t_px0_ck1 trig v(ck_px) val={vdd/2} td=7.5n rise=1 targ v(qb_px0) val={vdd/2} td=7.5n fall=1
.meas tran t_px0_ck0 trig v(ck_px) val={vdd/2} td=10n rise=1 targ v(qb_px0) val={vdd/2} td=10n rise=1
.meas tran t_px0_d1 trig v(d_px0) val={vdd/2} td=45.625n rise=1 targ v(qb_px0) val={vdd/2} td=45.625n fall=1
.meas tran t_px0_d0 trig v(d_px0) val={vdd/2} td=48.125n fall=1 targ v(qb_px0) val={vdd/2} td=48.125n rise=1
.meas tran t_px1_ck1 trig v(ck_px) val={vdd/2} td=7.5n rise=1 targ v(qb_px1) val={vdd/2} td=7.5n fall=1
.meas tran t_px1_ck0 trig v(ck_px) val={vdd/2} td=10n rise=1 targ v(qb_px1) val={vdd/2} td=10n rise=1
.meas tran t_px1_d1 trig v(d_px1) val={vdd/2} td=45.625n rise=1 targ v(qb_px1) val={vdd/2} td=45.625n fall=1
.meas tran t_px1_d0 trig v(d_px1) val={vdd/2} td=48.125n fall=1 targ v(qb_px1) val={vdd/2} td=48.125n rise=1
.meas tran t_px2_ck1 trig v(ck_px) val={vdd/2} td=7.5n rise=1 targ v(qb_px2) val={vdd/2} td=7.5n fall=1
.meas tran t_px2_ck0 trig v(ck_px) val={vdd/2} td=10n rise=1 targ v(qb_px2) val={vdd/2} td=10n rise=1
.meas tran t_px2_d1 trig v(d_px2) val={vdd/2} td=45.625n rise=1 targ v(qb_px2) val={vdd/2} td=45.625n fall=1
.meas tran t_px2_d0 trig v(d_px2) val={vdd/2} td=48.125n fall=1 targ v(qb_px2) val={vdd/2} td=48.125n rise=1
.meas tran t_px3_ck1 trig v(ck_px) val={vdd/2} td=7.5n rise=1 targ v(qb_px3) val={vdd/2} td=7.5n fall=1
.meas tran t_px3_ck0 trig v(ck_px) val={vdd/2} td=10n rise=1 targ v(qb_px3) val={vdd/2} td=10n rise=1
.meas tran t_px3_d1 trig v(d_px3) val={vdd/2} td=45.625n rise=1 targ v(qb_px3) val={vdd/2} td=45.625n fall=1
.meas tran t_px3_d0 trig v(d_px3) val={vdd/2} td=48.125n fall=1 targ v(qb_px3) val={vdd/2} td=48.125n rise=1
.meas tran t_px4_ck1 trig v(ck_px) val={vdd/2} td=7.5n rise=1 targ v(qb_px4) val={vdd/2} td=7.5n fall=1
.meas tran t_px4_ck0 trig v(ck_px) val={vdd/2} td=10n rise=1 targ v(qb_px4) val={vdd/2} td=10n rise=1
.meas tran t_px4_d1 trig v(d_px4) val={vdd/2} td=45.625n rise=1 targ v(qb_px4) val={vdd/2} td=45.625n fall=1
.meas tran t_px4_d0 trig v(d_px4) val={vdd/2} td=48.125n fall=1 targ v(qb_px4) val={vdd/2} td=48.125n rise=1
.meas tran t_px5_ck1 trig v(ck_px) val={vdd/2} td=7.5n rise=1 targ v(qb_px5) val={vdd/2} td=7.5n fall=1
.meas tran t_px5_ck0 trig v(ck_px) val={vdd/2} td=10n rise=1 targ v(qb_px5) val={vdd/2} td=10n rise=1
.meas tran t_px5_d1 trig v(d_px5) val={vdd/2} td=45.625n rise=1 targ v(qb_px5) val={vdd/2} td=45.625n fall=1
.meas tran t_px5_d0 trig v(d_px5) val={vdd/2} td=48.125n fall=1 targ v(qb_px5) val={vdd/2} td=48.125n rise=1
.meas tran t_px6_ck1 trig v(ck_px) val={vdd/2} td=7.5n rise=1 targ v(qb_px6) val={vdd/2} td=7.5n fall=1
.meas tran t_px6_ck0 trig v(ck_px) val={vdd/2} td=10n rise=1 targ v(qb_px6) val={vdd/2} td=10n rise=1
.meas tran t_px6_d1 trig v(d_px6) val={vdd/2} td=45.625n rise=1 targ v(qb_px6) val={vdd/2} td=45.625n fall=1
.meas tran t_px6_d0 trig v(d_px6) val={vdd/2} td=48.125n fall=1 targ v(qb_px6) val={vdd/2} td=48.125n rise=1
.meas tran t_px7_ck1 trig v(ck_px) val={vdd/2} td=7.5n rise=1 targ v(qb_px7) val={vdd/2} td=7.5n fall=1
.meas tran t_px7_ck0 trig v(ck_px) val={vdd/2} td=10n rise=1 targ v(qb_px7) val={vdd/2} td=10n rise=1
.meas tran t_px7_d1 trig v(d_px7) val={vdd/2} td=45.625n rise=1 targ v(qb_px7) val={vdd/2} td=45.625n fall=1
.meas tran t_px7_d0 trig v(d_px7) val={vdd/2} td=48.125n fall=1 targ v(qb_px7) val={vdd/2} td=48.125n rise=1
.meas tran q_px_buf integ i(vbuf_px) from=4.125n to=44.125n
.meas tran q_px_wld integ i(vwld_px) from=4.125n to=44.125n
.meas tran q_px_cell integ i(vcell_px) from=4.125n to=44.125n
.meas tran i_px_wld_s0d0 avg i(vwld_px) from=2947.5n to=3047.5n
.meas tran i_px_cell_s0d0 avg i(vcell_px) from=2947.5n to=3047.5n
.meas tran p_px_dpins_s0d0 avg par('v(d_px0)*i(vdpin_px0) + v(d_px1)*i(vdpin_px1) + v(d_px2)*i(vdpin_px2) + v(d_px3)*i(vdpin_px3) + v(d_px4)*i(vdpin_px4) + v(d_px5)*i(vdpin_px5) + v(d_px6)*i(vdpin_px6) + v(d_px7)*i(vdpin_px7)') from=2947.5n to=3047.5n
.meas tran i_px_wld_s0d1 avg i(vwld_px) from=5947.5n to=6047.5n
.meas tran i_px_cell_s0d1 avg i(vcell_px) from=5947.5n to=6047.5n
.meas tran p_px_dpins_s0d1 avg par('v(d_px0)*i(vdpin_px0) + v(d_px1)*i(vdpin_px1) + v(d_px2)*i(vdpin_px2) + v(d_px3)*i(vdpin_px3) + v(d_px4)*i(vdpin_px4) + v(d_px5)*i(vdpin_px5) + v(d_px6)*i(vdpin_px6) + v(d_px7)*i(vdpin_px7)') from=5947.5n to=6047.5n
.meas tran i_px_wld_s1d1 avg i(vwld_px) from=8947.5n to=9047.5n
.meas tran i_px_cell_s1d1 avg i(vcell_px) from=8947.5n to=9047.5n
.meas tran p_px_dpins_s1d1 avg par('v(d_px0)*i(vdpin_px0) + v(d_px1)*i(vdpin_px1) + v(d_px2)*i(vdpin_px2) + v(d_px3)*i(vdpin_px3) + v(d_px4)*i(vdpin_px4) + v(d_px5)*i(vdpin_px5) + v(d_px6)*i(vdpin_px6) + v(d_px7)*i(vdpin_px7)') from=8947.5n to=9047.5n
.meas tran i_px_wld_s1d0 avg i(vwld_px) from=11947.5n to=12047.5n
.meas tran i_px_cell_s1d0 avg i(vcell_px) from=11947.5n to=12047.5n
.meas tran p_px_dpins_s1d0 avg par('v(d_px0)*i(vdpin_px0) + v(d_px1)*i(vdpin_px1) + v(d_px2)*i(vdpin_px2) + v(d_px3)*i(vdpin_px3) + v(d_px4)*i(vdpin_px4) + v(d_px5)*i(vdpin_px5) + v(d_px6)*i(vdpin_px6) + v(d_px7)*i(vdpin_px7)') from=11947.5n to=12047.5n
.meas tran o_px_s0d0 find par('(v(qb_px0) + v(qb_px1) + v(qb_px2) + v(qb_px3) + v(qb_px4) + v(qb_px5) + v(qb_px6) + v(qb_px7))/8') at=3047.5n
.meas tran o_px_s0d1 find par('(v(qb_px0) + v(qb_px1) + v(qb_px2) + v(qb_px3) + v(qb_px4) + v(qb_px5) + v(qb_px6) + v(qb_px7))/8') at=6047.5n
.meas tran o_px_s1d1 find par('(v(qb_px0) + v(qb_px1) + v(qb_px2) + v(qb_px3) + v(qb_px4) + v(qb_px5) + v(qb_px6) + v(qb_px7))/8') at=9047.5n
.meas tran o_px_s1d0 find par('(v(qb_px0) + v(qb_px1) + v(qb_px2) + v(qb_px3) + v(qb_px4) + v(qb_px5) + v(qb_px6) + v(qb_px7))/8') at=12047.5n
* dlhq
.meas tran t_dlhq0_ck1 trig v(ck_dlhq) val={vdd/2} td=7.5n rise=1 targ v(q_dlhq0) val={vdd/2} td=7.5n rise=1
.meas tran t_dlhq0_ck0 trig v(ck_dlhq) val={vdd/2} td=10n rise=1 targ v(q_dlhq0) val={vdd/2} td=10n fall=1
.meas tran t_dlhq0_d1 trig v(d_dlhq0) val={vdd/2} td=45.625n rise=1 targ v(q_dlhq0) val={vdd/2} td=45.625n rise=1
.meas tran t_dlhq0_d0 trig v(d_dlhq0) val={vdd/2} td=48.125n fall=1 targ v(q_dlhq0) val={vdd/2} td=48.125n fall=1
.meas tran t_dlhq1_ck1 trig v(ck_dlhq) val={vdd/2} td=7.5n rise=1 targ v(q_dlhq1) val={vdd/2} td=7.5n rise=1
.meas tran t_dlhq1_ck0 trig v(ck_dlhq) val={vdd/2} td=10n rise=1 targ v(q_dlhq1) val={vdd/2} td=10n fall=1
.meas tran t_dlhq1_d1 trig v(d_dlhq1) val={vdd/2} td=45.625n rise=1 targ v(q_dlhq1) val={vdd/2} td=45.625n rise=1
.meas tran t_dlhq1_d0 trig v(d_dlhq1) val={vdd/2} td=48.125n fall=1 targ v(q_dlhq1) val={vdd/2} td=48.125n fall=1
.meas tran t_dlhq2_ck1 trig v(ck_dlhq) val={vdd/2} td=7.5n rise=1 targ v(q_dlhq2) val={vdd/2} td=7.5n rise=1
.meas tran t_dlhq2_ck0 trig v(ck_dlhq) val={vdd/2} td=10n rise=1 targ v(q_dlhq2) val={vdd/2} td=10n fall=1
.meas tran t_dlhq2_d1 trig v(d_dlhq2) val={vdd/2} td=45.625n rise=1 targ v(q_dlhq2) val={vdd/2} td=45.625n rise=1
.meas tran t_dlhq2_d0 trig v(d_dlhq2) val={vdd/2} td=48.125n fall=1 targ v(q_dlhq2) val={vdd/2} td=48.125n fall=1
.meas tran t_dlhq3_ck1 trig v(ck_dlhq) val={vdd/2} td=7.5n rise=1 targ v(q_dlhq3) val={vdd/2} td=7.5n rise=1
.meas tran t_dlhq3_ck0 trig v(ck_dlhq) val={vdd/2} td=10n rise=1 targ v(q_dlhq3) val={vdd/2} td=10n fall=1
.meas tran t_dlhq3_d1 trig v(d_dlhq3) val={vdd/2} td=45.625n rise=1 targ v(q_dlhq3) val={vdd/2} td=45.625n rise=1
.meas tran t_dlhq3_d0 trig v(d_dlhq3) val={vdd/2} td=48.125n fall=1 targ v(q_dlhq3) val={vdd/2} td=48.125n fall=1
.meas tran t_dlhq4_ck1 trig v(ck_dlhq) val={vdd/2} td=7.5n rise=1 targ v(q_dlhq4) val={vdd/2} td=7.5n rise=1
.meas tran t_dlhq4_ck0 trig v(ck_dlhq) val={vdd/2} td=10n rise=1 targ v(q_dlhq4) val={vdd/2} td=10n fall=1
.meas tran t_dlhq4_d1 trig v(d_dlhq4) val={vdd/2} td=45.625n rise=1 targ v(q_dlhq4) val={vdd/2} td=45.625n rise=1
.meas tran t_dlhq4_d0 trig v(d_dlhq4) val={vdd/2} td=48.125n fall=1 targ v(q_dlhq4) val={vdd/2} td=48.125n fall=1
.meas tran t_dlhq5_ck1 trig v(ck_dlhq) val={vdd/2} td=7.5n rise=1 targ v(q_dlhq5) val={vdd/2} td=7.5n rise=1
.meas tran t_dlhq5_ck0 trig v(ck_dlhq) val={vdd/2} td=10n rise=1 targ v(q_dlhq5) val={vdd/2} td=10n fall=1
.meas tran t_dlhq5_d1 trig v(d_dlhq5) val={vdd/2} td=45.625n rise=1 targ v(q_dlhq5) val={vdd/2} td=45.625n rise=1
.meas tran t_dlhq5_d0 trig v(d_dlhq5) val={vdd/2} td=48.125n fall=1 targ v(q_dlhq5) val={vdd/2} td=48.125n fall=1
.meas tran t_dlhq6_ck1 trig v(ck_dlhq) val={vdd/2} td=7.5n rise=1 targ v(q_dlhq6) val={vdd/2} td=7.5n rise=1
.meas tran t_dlhq6_ck0 trig v(ck_dlhq) val={vdd/2} td=10n rise=1 targ v(q_dlhq6) val={vdd/2} td=10n fall=1
.meas tran t_dlhq6_d1 trig v(d_dlhq6) val={vdd/2} td=45.625n rise=1 targ v(q_dlhq6) val={vdd/2} td=45.625n rise=1
.meas tran t_dlhq6_d0 trig v(d_dlhq6) val={vdd/2} td=48.125n fall=1 targ v(q_dlhq6) val={vdd/2} td=48.125n fall=1
.meas tran t_dlhq7_ck1 trig v(ck_dlhq) val={vdd/2} td=7.5n rise=1 targ v(q_dlhq7) val={vdd/2} td=7.5n rise=1
.meas tran t_dlhq7_ck0 trig v(ck_dlhq) val={vdd/2} td=10n rise=1 targ v(q_dlhq7) val={vdd/2} td=10n fall=1
.meas tran t_dlhq7_d1 trig v(d_dlhq7) val={vdd/2} td=45.625n rise=1 targ v(q_dlhq7) val={vdd/2} td=45.625n rise=1
.meas tran t_dlhq7_d0 trig v(d_dlhq7) val={vdd/2} td=48.125n fall=1 targ v(q_dlhq7) val={vdd/2} td=48.125n fall=1
.meas tran q_dlhq_buf integ i(vbuf_dlhq) from=4.125n to=44.125n
.meas tran q_dlhq_cell integ i(vcell_dlhq) from=4.125n to=44.125n
.meas tran i_dlhq_cell_s0d0 avg i(vcell_dlhq) from=2947.5n to=3047.5n
.meas tran p_dlhq_dpins_s0d0 avg par('v(d_dlhq0)*i(vdpin_dlhq0) + v(d_dlhq1)*i(vdpin_dlhq1) + v(d_dlhq2)*i(vdpin_dlhq2) + v(d_dlhq3)*i(vdpin_dlhq3) + v(d_dlhq4)*i(vdpin_dlhq4) + v(d_dlhq5)*i(vdpin_dlhq5) + v(d_dlhq6)*i(vdpin_dlhq6) + v(d_dlhq7)*i(vdpin_dlhq7)') from=2947.5n to=3047.5n
.meas tran i_dlhq_cell_s0d1 avg i(vcell_dlhq) from=5947.5n to=6047.5n
.meas tran p_dlhq_dpins_s0d1 avg par('v(d_dlhq0)*i(vdpin_dlhq0) + v(d_dlhq1)*i(vdpin_dlhq1) + v(d_dlhq2)*i(vdpin_dlhq2) + v(d_dlhq3)*i(vdpin_dlhq3) + v(d_dlhq4)*i(vdpin_dlhq4) + v(d_dlhq5)*i(vdpin_dlhq5) + v(d_dlhq6)*i(vdpin_dlhq6) + v(d_dlhq7)*i(vdpin_dlhq7)') from=5947.5n to=6047.5n
.meas tran i_dlhq_cell_s1d1 avg i(vcell_dlhq) from=8947.5n to=9047.5n
.meas tran p_dlhq_dpins_s1d1 avg par('v(d_dlhq0)*i(vdpin_dlhq0) + v(d_dlhq1)*i(vdpin_dlhq1) + v(d_dlhq2)*i(vdpin_dlhq2) + v(d_dlhq3)*i(vdpin_dlhq3) + v(d_dlhq4)*i(vdpin_dlhq4) + v(d_dlhq5)*i(vdpin_dlhq5) + v(d_dlhq6)*i(vdpin_dlhq6) + v(d_dlhq7)*i(vdpin_dlhq7)') from=8947.5n to=9047.5n
.meas tran i_dlhq_cell_s1d0 avg i(vcell_dlhq) from=11947.5n to=12047.5n
.meas tran p_dlhq_dpins_s1d0 avg par('v(d_dlhq0)*i(vdpin_dlhq0) + v(d_dlhq1)*i(vdpin_dlhq1) + v(d_dlhq2)*i(vdpin_dlhq2) + v(d_dlhq3)*i(vdpin_dlhq3) + v(d_dlhq4)*i(vdpin_dlhq4) + v(d_dlhq5)*i(vdpin_dlhq5) + v(d_dlhq6)*i(vdpin_dlhq6) + v(d_dlhq7)*i(vdpin_dlhq7)') from=11947.5n to=12047.5n
.meas tran o_dlhq_s0d0 find par('(v(q_dlhq0) + v(q_dlhq1) + v(q_dlhq2) + v(q_dlhq3) + v(q_dlhq4) + v(q_dlhq5) + v(q_dlhq6) + v(q_dlhq7))/8') at=3047.5n
.meas tran o_dlhq_s0d1 find par('(v(q_dlhq0) + v(q_dlhq1) + v(q_dlhq2) + v(q_dlhq3) + v(q_dlhq4) + v(q_dlhq5) + v(q_dlhq6) + v(q_dlhq7))/8') at=6047.5n
.meas tran o_dlhq_s1d1 find par('(v(q_dlhq0) + v(q_dlhq1) + v(q_dlhq2) + v(q_dlhq3) + v(q_dlhq4) + v(q_dlhq5) + v(q_dlhq6) + v(q_dlhq7))/8') at=9047.5n
.meas tran o_dlhq_s1d0 find par('(v(q_dlhq0) + v(q_dlhq1) + v(q_dlhq2) + v(q_dlhq3) + v(q_dlhq4) + v(q_dlhq5) + v(q_dlhq6) + v(q_dlhq7))/8') at=12047.5n

* one ngspice thread; in batch mode this block runs before the .tran
.control
set num_threads=1
.endc
.end
