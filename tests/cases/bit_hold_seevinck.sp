* hold margin of px_bit_1 by Seevinck's noise sources, a second method beside the bench's butterfly
*
* Each lobe is a closed loop of two instances. xf* has WL high, so its ns follows D, and D is forced
* to ns of xg* plus or minus vn. xg* has WL low, D at the level opposite the stored one, and QB
* forced to QB of xf* minus or plus vn, so vn pushes both nodes towards the other state. vn ramps
* slowly from 0, and its value when the loop flips is the margin of that lobe.
.param ramp_start = 20n
.param ramp_time = 4u

vdd vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}
vn vn 0 pwl(0 0 {ramp_start} 0 {ramp_start + ramp_time} {vdd/2})

* wordlines, high for the xf* and low for the xg*
xbwf awf hi vdd 0 sg13g2_buf_1
xwlf awf wlf wlbf vdd 0 px_wld_2
xbwg awg lo vdd 0 sg13g2_buf_1
xwlg awg wlg wlbg vdd 0 px_wld_2

* stored 0, D = 1
xf0 df0 wlf wlbf qbf0 vdd 0 px_bit_1
xldf0 ldf0 qbf0 vdd 0 sg13g2_inv_1
bdf0 df0 0 v = v(xg0.ns) + v(vn)
xbdg0 dg0 hi vdd 0 sg13g2_buf_1
xg0 dg0 wlg wlbg qbg0 vdd 0 px_bit_1
xldg0 ldg0 qbg0 vdd 0 sg13g2_inv_1
bqbg0 qbg0 0 v = v(qbf0) - v(vn)

* stored 1, D = 0
xf1 df1 wlf wlbf qbf1 vdd 0 px_bit_1
xldf1 ldf1 qbf1 vdd 0 sg13g2_inv_1
bdf1 df1 0 v = v(xg1.ns) - v(vn)
xbdg1 dg1 lo vdd 0 sg13g2_buf_1
xg1 dg1 wlg wlbg qbg1 vdd 0 px_bit_1
xldg1 ldg1 qbg1 vdd 0 sg13g2_inv_1
bqbg1 qbg1 0 v = v(qbf1) + v(vn)

.ic v(xg0.ns)=0 v(qbf0)={vdd} v(xg1.ns)={vdd} v(qbf1)=0

.tran 10n {ramp_start + ramp_time} 0 20n
.meas tran snm0_v find v(vn) when v(xg0.ns)={vdd/2} rise=1
.meas tran snm1_v find v(vn) when v(xg1.ns)={vdd/2} fall=1

.control
set num_threads=1
run
.endc
.end
