* hold margin of tgff_latch by Seevinck's noise sources, a second method beside the butterfly
*
* Each lobe is a closed loop of two instances with E low and D at the level opposite the stored
* one: xf* has S forced to S of xg* plus or minus vn, and xg* has QB forced to QB of xf* minus or
* plus vn, so vn pushes both nodes towards the other state. vn ramps slowly from 0, and its value
* when the loop flips is the margin of that lobe.
.param ramp_start = 20n
.param ramp_time = 4u

vdd vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}
vn vn 0 pwl(0 0 {ramp_start} 0 {ramp_start + ramp_time} {vdd/2})

* stored 0, D = 1
xbdf0 df0 hi vdd 0 sg13g2_buf_1
xbef0 ef0 lo vdd 0 sg13g2_buf_1
xief0 ebf0 ef0 vdd 0 sg13g2_inv_1
xf0 df0 ef0 ebf0 sf0 qbf0 vdd 0 tgff_latch
xldf0 ldf0 qbf0 vdd 0 sg13g2_inv_1
bsf0 sf0 0 v = v(sg0) + v(vn)
xbdg0 dg0 hi vdd 0 sg13g2_buf_1
xbeg0 eg0 lo vdd 0 sg13g2_buf_1
xieg0 ebg0 eg0 vdd 0 sg13g2_inv_1
xg0 dg0 eg0 ebg0 sg0 qbg0 vdd 0 tgff_latch
xldg0 ldg0 qbg0 vdd 0 sg13g2_inv_1
bqbg0 qbg0 0 v = v(qbf0) - v(vn)

* stored 1, D = 0
xbdf1 df1 lo vdd 0 sg13g2_buf_1
xbef1 ef1 lo vdd 0 sg13g2_buf_1
xief1 ebf1 ef1 vdd 0 sg13g2_inv_1
xf1 df1 ef1 ebf1 sf1 qbf1 vdd 0 tgff_latch
xldf1 ldf1 qbf1 vdd 0 sg13g2_inv_1
bsf1 sf1 0 v = v(sg1) - v(vn)
xbdg1 dg1 lo vdd 0 sg13g2_buf_1
xbeg1 eg1 lo vdd 0 sg13g2_buf_1
xieg1 ebg1 eg1 vdd 0 sg13g2_inv_1
xg1 dg1 eg1 ebg1 sg1 qbg1 vdd 0 tgff_latch
xldg1 ldg1 qbg1 vdd 0 sg13g2_inv_1
bqbg1 qbg1 0 v = v(qbf1) + v(vn)

.ic v(sg0)=0 v(qbf0)={vdd} v(sg1)={vdd} v(qbf1)=0

.tran 10n {ramp_start + ramp_time} 0 20n
.meas tran snm0_v find v(vn) when v(sg0)={vdd/2} rise=1
.meas tran snm1_v find v(vn) when v(sg1)={vdd/2} fall=1

.control
set num_threads=1
run
.endc
.end
