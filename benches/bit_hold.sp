* bit_hold bench of px_bit_1, written by python3 -m plexbit.bit_hold

vdd vdd 0 {vdd}

.param bit_hold_part = 0
.if (bit_hold_part == 0)

* hold: the opposite value then the value written at 400 MHz, 10 us with WL low and D opposite,
* then 16 cycles of D toggling at 400 MHz
vhold_wl hold_wl_src 0 pulse(0 {vdd} 1n 0.1n 0.1n 1.15n 2.5n 2)
vhold_d0 hold_d0_src 0 pwl(0n {vdd*1} 2.875n {vdd*1} 2.975n {vdd*0} 5.375n {vdd*0} 5.475n {vdd*1} 10005.375n {vdd*1} 10005.475n {vdd*0} 10007.875n {vdd*0} 10007.975n {vdd*1} 10010.375n {vdd*1} 10010.475n {vdd*0} 10012.875n {vdd*0} 10012.975n {vdd*1} 10015.375n {vdd*1} 10015.475n {vdd*0} 10017.875n {vdd*0} 10017.975n {vdd*1} 10020.375n {vdd*1} 10020.475n {vdd*0} 10022.875n {vdd*0} 10022.975n {vdd*1} 10025.375n {vdd*1} 10025.475n {vdd*0} 10027.875n {vdd*0} 10027.975n {vdd*1} 10030.375n {vdd*1} 10030.475n {vdd*0} 10032.875n {vdd*0} 10032.975n {vdd*1} 10035.375n {vdd*1} 10035.475n {vdd*0} 10037.875n {vdd*0} 10037.975n {vdd*1} 10040.375n {vdd*1} 10040.475n {vdd*0} 10042.875n {vdd*0} 10042.975n {vdd*1})
vhold_d1 hold_d1_src 0 pwl(0n {vdd*0} 2.875n {vdd*0} 2.975n {vdd*1} 5.375n {vdd*1} 5.475n {vdd*0} 10005.375n {vdd*0} 10005.475n {vdd*1} 10007.875n {vdd*1} 10007.975n {vdd*0} 10010.375n {vdd*0} 10010.475n {vdd*1} 10012.875n {vdd*1} 10012.975n {vdd*0} 10015.375n {vdd*0} 10015.475n {vdd*1} 10017.875n {vdd*1} 10017.975n {vdd*0} 10020.375n {vdd*0} 10020.475n {vdd*1} 10022.875n {vdd*1} 10022.975n {vdd*0} 10025.375n {vdd*0} 10025.475n {vdd*1} 10027.875n {vdd*1} 10027.975n {vdd*0} 10030.375n {vdd*0} 10030.475n {vdd*1} 10032.875n {vdd*1} 10032.975n {vdd*0} 10035.375n {vdd*0} 10035.475n {vdd*1} 10037.875n {vdd*1} 10037.975n {vdd*0} 10040.375n {vdd*0} 10040.475n {vdd*1} 10042.875n {vdd*1} 10042.975n {vdd*0})
xbw_hold a_hold hold_wl_src vdd 0 sg13g2_buf_1
xwl_hold a_hold wl_hold wlb_hold vdd 0 px_wld_2
xbd_hold0 d_hold0 hold_d0_src vdd 0 sg13g2_buf_1
xhold0 d_hold0 wl_hold wlb_hold qb_hold0 vdd 0 px_bit_1
xld_hold0 ld_hold0 qb_hold0 vdd 0 sg13g2_inv_1
xbd_hold1 d_hold1 hold_d1_src vdd 0 sg13g2_buf_1
xhold1 d_hold1 wl_hold wlb_hold qb_hold1 vdd 0 px_bit_1
xld_hold1 ld_hold1 qb_hold1 vdd 0 sg13g2_inv_1
.save v(vdd) v(qb_hold0) v(xhold0.ns) v(qb_hold1) v(xhold1.ns)

.else

* hold static noise margin: ns(QB) with WL low and D opposite the stored level, QB(ns) with
* WL high, where ns follows D through the transmission gate
vsnm snm 0 0
vsnm_lo snm_lo 0 0
vsnm_hi snm_hi 0 {vdd}
xbw_snmf a_snmf snm_hi vdd 0 sg13g2_buf_1
xwl_snmf a_snmf wl_snmf wlb_snmf vdd 0 px_wld_2
ed_snmf d_snmf 0 snm 0 {vdd}
xsnmf d_snmf wl_snmf wlb_snmf qb_snmf vdd 0 px_bit_1
xld_snmf ld_snmf qb_snmf vdd 0 sg13g2_inv_1
xbw_snmg a_snmg snm_lo vdd 0 sg13g2_buf_1
xwl_snmg a_snmg wl_snmg wlb_snmg vdd 0 px_wld_2
xbd_snmg0 d_snmg0 snm_hi vdd 0 sg13g2_buf_1
eqb_snmg0 qb_snmg0 0 snm 0 {vdd}
xsnmg0 d_snmg0 wl_snmg wlb_snmg qb_snmg0 vdd 0 px_bit_1
xld_snmg0 ld_snmg0 qb_snmg0 vdd 0 sg13g2_inv_1
xbd_snmg1 d_snmg1 snm_lo vdd 0 sg13g2_buf_1
eqb_snmg1 qb_snmg1 0 snm 0 {vdd}
xsnmg1 d_snmg1 wl_snmg wlb_snmg qb_snmg1 vdd 0 px_bit_1
xld_snmg1 ld_snmg1 qb_snmg1 vdd 0 sg13g2_inv_1
.save v(vdd) v(xsnmf.ns) v(qb_snmf) v(qb_snmg0) v(xsnmg0.ns) v(qb_snmg1)
.save v(xsnmg1.ns)

.endif

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 100n 10045.375n 0 1000n
wrdata bit_hold_hold.txt all
alterparam bit_hold_part = 1
reset
dc vsnm 0 1 0.004
wrdata bit_hold_snm.txt all
.endc

.end
