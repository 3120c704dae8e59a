* px_wld_2 with both outputs loaded, against its Liberty tables and against OpenSTA
* Three copies sit at index points of the tables with the same load on WL and WL_B, each A an
* ideal ramp whose 20 to 80 % time is the table's slew (full ramp slew / 0.6). The read-enable
* stage of px_rf8x8 drives A from sg13g2_nor3_1, and WL and WL_B into eight px_rdrv_1, with word
* 0's routed wire on each net. Delays run from px_wld_2's A to an output, both at vdd/2.
.param ton = 0.5n
.param toff = 3.5n

.param slew_p0 = 18.6p
.param load_p0 = 32f
.param slew_p1 = 96.6p
.param load_p1 = 16f
.param slew_p2 = 329.4p
.param load_p2 = 8f
.param slew_src = 96.6p

* Wire capacitance of word 0's read-select and read-enable nets, and of bitline bl0 for each Z,
* from 6_final.spef of the routed px_rf8x8 at commit eef0aa4 (2026-12-20): each net's D_NET total,
* ground and coupling capacitance taken together as grounded, as STA takes them. The SPEF holds no
* pin capacitance (PIN_CAP NONE), so nothing is subtracted.
.param wire_rsel = 7.833f
.param wire_re = 8.397f
.param wire_re_b = 6.241f
.param cap_z = 12.11f

vdd vdd 0 {vdd}
vlo lo 0 0

* table points
va0 a0 0 pwl(0 0 {ton} 0 {ton + slew_p0/0.6} {vdd} {toff} {vdd} {toff + slew_p0/0.6} 0)
x0 a0 wl0 wlb0 vdd 0 px_wld_2
cwl0 wl0 0 {load_p0}
cwlb0 wlb0 0 {load_p0}

va1 a1 0 pwl(0 0 {ton} 0 {ton + slew_p1/0.6} {vdd} {toff} {vdd} {toff + slew_p1/0.6} 0)
x1 a1 wl1 wlb1 vdd 0 px_wld_2
cwl1 wl1 0 {load_p1}
cwlb1 wlb1 0 {load_p1}

va2 a2 0 pwl(0 0 {ton} 0 {ton + slew_p2/0.6} {vdd} {toff} {vdd} {toff + slew_p2/0.6} 0)
x2 a2 wl2 wlb2 vdd 0 px_wld_2
cwl2 wl2 0 {load_p2}
cwlb2 wlb2 0 {load_p2}

* read-enable stage
vsrc src 0 pwl(0 {vdd} {ton} {vdd} {ton + slew_src/0.6} 0 {toff} 0 {toff + slew_src/0.6} {vdd})
xbuf src_buf src vdd 0 sg13g2_buf_1
xrdec rsel src_buf lo lo vdd 0 sg13g2_nor3_1
crsel rsel 0 {wire_rsel}
xrld rsel re re_b vdd 0 px_wld_2
cre re 0 {wire_re}
creb re_b 0 {wire_re_b}
xrd0 lo re re_b z0 vdd 0 px_rdrv_1
cz0 z0 0 {cap_z}
xrd1 lo re re_b z1 vdd 0 px_rdrv_1
cz1 z1 0 {cap_z}
xrd2 lo re re_b z2 vdd 0 px_rdrv_1
cz2 z2 0 {cap_z}
xrd3 lo re re_b z3 vdd 0 px_rdrv_1
cz3 z3 0 {cap_z}
xrd4 lo re re_b z4 vdd 0 px_rdrv_1
cz4 z4 0 {cap_z}
xrd5 lo re re_b z5 vdd 0 px_rdrv_1
cz5 z5 0 {cap_z}
xrd6 lo re re_b z6 vdd 0 px_rdrv_1
cz6 z6 0 {cap_z}
xrd7 lo re re_b z7 vdd 0 px_rdrv_1
cz7 z7 0 {cap_z}

.tran 1p 6.5n 0 1p

* the points, the stage and the supply, for the post script
.meas tran p0_slew_ps param='slew_p0*1e12'
.meas tran p0_load_ff param='load_p0*1e15'
.meas tran p1_slew_ps param='slew_p1*1e12'
.meas tran p1_load_ff param='load_p1*1e15'
.meas tran p2_slew_ps param='slew_p2*1e12'
.meas tran p2_load_ff param='load_p2*1e15'
.meas tran stage_slew_ps param='slew_src*1e12'
.meas tran wire_rsel_ff param='wire_rsel*1e15'
.meas tran wire_re_ff param='wire_re*1e15'
.meas tran wire_re_b_ff param='wire_re_b*1e15'
.meas tran cap_z_ff param='cap_z*1e15'
.meas tran supply_v find v(vdd) at=0.1n

* table points, A rising then falling
.meas tran t_p0_wl_rise trig v(a0) val={vdd/2} rise=1 targ v(wl0) val={vdd/2} rise=1
.meas tran t_p0_wl_fall trig v(a0) val={vdd/2} fall=1 targ v(wl0) val={vdd/2} fall=1
.meas tran t_p0_wl_b_fall trig v(a0) val={vdd/2} rise=1 targ v(wlb0) val={vdd/2} fall=1
.meas tran t_p0_wl_b_rise trig v(a0) val={vdd/2} fall=1 targ v(wlb0) val={vdd/2} rise=1
.meas tran t_p1_wl_rise trig v(a1) val={vdd/2} rise=1 targ v(wl1) val={vdd/2} rise=1
.meas tran t_p1_wl_fall trig v(a1) val={vdd/2} fall=1 targ v(wl1) val={vdd/2} fall=1
.meas tran t_p1_wl_b_fall trig v(a1) val={vdd/2} rise=1 targ v(wlb1) val={vdd/2} fall=1
.meas tran t_p1_wl_b_rise trig v(a1) val={vdd/2} fall=1 targ v(wlb1) val={vdd/2} rise=1
.meas tran t_p2_wl_rise trig v(a2) val={vdd/2} rise=1 targ v(wl2) val={vdd/2} rise=1
.meas tran t_p2_wl_fall trig v(a2) val={vdd/2} fall=1 targ v(wl2) val={vdd/2} fall=1
.meas tran t_p2_wl_b_fall trig v(a2) val={vdd/2} rise=1 targ v(wlb2) val={vdd/2} fall=1
.meas tran t_p2_wl_b_rise trig v(a2) val={vdd/2} fall=1 targ v(wlb2) val={vdd/2} rise=1

* stage, w0_rsel rising then falling
.meas tran t_stage_wl_rise trig v(rsel) val={vdd/2} rise=1 targ v(re) val={vdd/2} rise=1
.meas tran t_stage_wl_fall trig v(rsel) val={vdd/2} fall=1 targ v(re) val={vdd/2} fall=1
.meas tran t_stage_wl_b_fall trig v(rsel) val={vdd/2} rise=1 targ v(re_b) val={vdd/2} fall=1
.meas tran t_stage_wl_b_rise trig v(rsel) val={vdd/2} fall=1 targ v(re_b) val={vdd/2} rise=1
.end
