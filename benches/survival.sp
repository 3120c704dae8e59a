* survival bench of the candidate study, written by python3 -m plexbit.survival

vdd vdd 0 {vdd}

.param survival_part = 0
.if (survival_part == 0)

* hold: the opposite value then the value written at 400 MHz, 10 us with E low and D opposite,
* then 16 cycles of D toggling at 400 MHz
vhold_e hold_e_src 0 pulse(0 {vdd} 1n 0.1n 0.1n 1.15n 2.5n 2)
vhold_d0 hold_d0_src 0 pwl(0n {vdd*1} 2.875n {vdd*1} 2.975n {vdd*0} 5.375n {vdd*0} 5.475n {vdd*1} 10005.375n {vdd*1} 10005.475n {vdd*0} 10007.875n {vdd*0} 10007.975n {vdd*1} 10010.375n {vdd*1} 10010.475n {vdd*0} 10012.875n {vdd*0} 10012.975n {vdd*1} 10015.375n {vdd*1} 10015.475n {vdd*0} 10017.875n {vdd*0} 10017.975n {vdd*1} 10020.375n {vdd*1} 10020.475n {vdd*0} 10022.875n {vdd*0} 10022.975n {vdd*1} 10025.375n {vdd*1} 10025.475n {vdd*0} 10027.875n {vdd*0} 10027.975n {vdd*1} 10030.375n {vdd*1} 10030.475n {vdd*0} 10032.875n {vdd*0} 10032.975n {vdd*1} 10035.375n {vdd*1} 10035.475n {vdd*0} 10037.875n {vdd*0} 10037.975n {vdd*1} 10040.375n {vdd*1} 10040.475n {vdd*0} 10042.875n {vdd*0} 10042.975n {vdd*1})
vhold_d1 hold_d1_src 0 pwl(0n {vdd*0} 2.875n {vdd*0} 2.975n {vdd*1} 5.375n {vdd*1} 5.475n {vdd*0} 10005.375n {vdd*0} 10005.475n {vdd*1} 10007.875n {vdd*1} 10007.975n {vdd*0} 10010.375n {vdd*0} 10010.475n {vdd*1} 10012.875n {vdd*1} 10012.975n {vdd*0} 10015.375n {vdd*0} 10015.475n {vdd*1} 10017.875n {vdd*1} 10017.975n {vdd*0} 10020.375n {vdd*0} 10020.475n {vdd*1} 10022.875n {vdd*1} 10022.975n {vdd*0} 10025.375n {vdd*0} 10025.475n {vdd*1} 10027.875n {vdd*1} 10027.975n {vdd*0} 10030.375n {vdd*0} 10030.475n {vdd*1} 10032.875n {vdd*1} 10032.975n {vdd*0} 10035.375n {vdd*0} 10035.475n {vdd*1} 10037.875n {vdd*1} 10037.975n {vdd*0} 10040.375n {vdd*0} 10040.475n {vdd*1} 10042.875n {vdd*1} 10042.975n {vdd*0})
xbd_hold0_tgff d_hold0_tgff hold_d0_src vdd 0 sg13g2_buf_1
xbe_hold0_tgff e_hold0_tgff hold_e_src vdd 0 sg13g2_buf_1
xie_hold0_tgff eb_hold0_tgff e_hold0_tgff vdd 0 sg13g2_inv_1
xhold0_tgff d_hold0_tgff e_hold0_tgff eb_hold0_tgff s_hold0_tgff qb_hold0_tgff vdd 0 tgff_latch
xld_hold0_tgff ld_hold0_tgff qb_hold0_tgff vdd 0 sg13g2_inv_1
xbd_hold1_tgff d_hold1_tgff hold_d1_src vdd 0 sg13g2_buf_1
xbe_hold1_tgff e_hold1_tgff hold_e_src vdd 0 sg13g2_buf_1
xie_hold1_tgff eb_hold1_tgff e_hold1_tgff vdd 0 sg13g2_inv_1
xhold1_tgff d_hold1_tgff e_hold1_tgff eb_hold1_tgff s_hold1_tgff qb_hold1_tgff vdd 0 tgff_latch
xld_hold1_tgff ld_hold1_tgff qb_hold1_tgff vdd 0 sg13g2_inv_1
xbd_hold0_passff d_hold0_passff hold_d0_src vdd 0 sg13g2_buf_1
xbe_hold0_passff e_hold0_passff hold_e_src vdd 0 sg13g2_buf_1
xie_hold0_passff eb_hold0_passff e_hold0_passff vdd 0 sg13g2_inv_1
xhold0_passff d_hold0_passff e_hold0_passff eb_hold0_passff s_hold0_passff qb_hold0_passff vdd 0 passff_latch
xld_hold0_passff ld_hold0_passff qb_hold0_passff vdd 0 sg13g2_inv_1
xbd_hold1_passff d_hold1_passff hold_d1_src vdd 0 sg13g2_buf_1
xbe_hold1_passff e_hold1_passff hold_e_src vdd 0 sg13g2_buf_1
xie_hold1_passff eb_hold1_passff e_hold1_passff vdd 0 sg13g2_inv_1
xhold1_passff d_hold1_passff e_hold1_passff eb_hold1_passff s_hold1_passff qb_hold1_passff vdd 0 passff_latch
xld_hold1_passff ld_hold1_passff qb_hold1_passff vdd 0 sg13g2_inv_1
xbd_hold0_piff d_hold0_piff hold_d0_src vdd 0 sg13g2_buf_1
xbe_hold0_piff e_hold0_piff hold_e_src vdd 0 sg13g2_buf_1
xie_hold0_piff eb_hold0_piff e_hold0_piff vdd 0 sg13g2_inv_1
xhold0_piff d_hold0_piff e_hold0_piff eb_hold0_piff s_hold0_piff qb_hold0_piff vdd 0 piff_latch
xld_hold0_piff ld_hold0_piff qb_hold0_piff vdd 0 sg13g2_inv_1
xbd_hold1_piff d_hold1_piff hold_d1_src vdd 0 sg13g2_buf_1
xbe_hold1_piff e_hold1_piff hold_e_src vdd 0 sg13g2_buf_1
xie_hold1_piff eb_hold1_piff e_hold1_piff vdd 0 sg13g2_inv_1
xhold1_piff d_hold1_piff e_hold1_piff eb_hold1_piff s_hold1_piff qb_hold1_piff vdd 0 piff_latch
xld_hold1_piff ld_hold1_piff qb_hold1_piff vdd 0 sg13g2_inv_1
xbd_hold0_aeff d_hold0_aeff hold_d0_src vdd 0 sg13g2_buf_1
xbe_hold0_aeff e_hold0_aeff hold_e_src vdd 0 sg13g2_buf_1
xie_hold0_aeff eb_hold0_aeff e_hold0_aeff vdd 0 sg13g2_inv_1
xhold0_aeff d_hold0_aeff e_hold0_aeff eb_hold0_aeff s_hold0_aeff qb_hold0_aeff vdd 0 aeff_latch
xld_hold0_aeff ld_hold0_aeff qb_hold0_aeff vdd 0 sg13g2_inv_1
xbd_hold1_aeff d_hold1_aeff hold_d1_src vdd 0 sg13g2_buf_1
xbe_hold1_aeff e_hold1_aeff hold_e_src vdd 0 sg13g2_buf_1
xie_hold1_aeff eb_hold1_aeff e_hold1_aeff vdd 0 sg13g2_inv_1
xhold1_aeff d_hold1_aeff e_hold1_aeff eb_hold1_aeff s_hold1_aeff qb_hold1_aeff vdd 0 aeff_latch
xld_hold1_aeff ld_hold1_aeff qb_hold1_aeff vdd 0 sg13g2_inv_1
xbd_hold0_lvff d_hold0_lvff hold_d0_src vdd 0 sg13g2_buf_1
xbe_hold0_lvff e_hold0_lvff hold_e_src vdd 0 sg13g2_buf_1
xie_hold0_lvff eb_hold0_lvff e_hold0_lvff vdd 0 sg13g2_inv_1
xhold0_lvff d_hold0_lvff e_hold0_lvff eb_hold0_lvff s_hold0_lvff qb_hold0_lvff vdd 0 lvff_latch
xld_hold0_lvff ld_hold0_lvff qb_hold0_lvff vdd 0 sg13g2_inv_1
xbd_hold1_lvff d_hold1_lvff hold_d1_src vdd 0 sg13g2_buf_1
xbe_hold1_lvff e_hold1_lvff hold_e_src vdd 0 sg13g2_buf_1
xie_hold1_lvff eb_hold1_lvff e_hold1_lvff vdd 0 sg13g2_inv_1
xhold1_lvff d_hold1_lvff e_hold1_lvff eb_hold1_lvff s_hold1_lvff qb_hold1_lvff vdd 0 lvff_latch
xld_hold1_lvff ld_hold1_lvff qb_hold1_lvff vdd 0 sg13g2_inv_1
xbd_hold0_nedff d_hold0_nedff hold_d0_src vdd 0 sg13g2_buf_1
xbe_hold0_nedff e_hold0_nedff hold_e_src vdd 0 sg13g2_buf_1
xie_hold0_nedff eb_hold0_nedff e_hold0_nedff vdd 0 sg13g2_inv_1
xhold0_nedff d_hold0_nedff e_hold0_nedff eb_hold0_nedff s_hold0_nedff qb_hold0_nedff vdd 0 nedff_latch
xld_hold0_nedff ld_hold0_nedff qb_hold0_nedff vdd 0 sg13g2_inv_1
xbd_hold1_nedff d_hold1_nedff hold_d1_src vdd 0 sg13g2_buf_1
xbe_hold1_nedff e_hold1_nedff hold_e_src vdd 0 sg13g2_buf_1
xie_hold1_nedff eb_hold1_nedff e_hold1_nedff vdd 0 sg13g2_inv_1
xhold1_nedff d_hold1_nedff e_hold1_nedff eb_hold1_nedff s_hold1_nedff qb_hold1_nedff vdd 0 nedff_latch
xld_hold1_nedff ld_hold1_nedff qb_hold1_nedff vdd 0 sg13g2_inv_1
.save v(vdd) v(s_hold0_tgff) v(qb_hold0_tgff) v(s_hold1_tgff) v(qb_hold1_tgff) v(s_hold0_passff)
.save v(qb_hold0_passff) v(s_hold1_passff) v(qb_hold1_passff) v(s_hold0_piff) v(qb_hold0_piff) v(s_hold1_piff)
.save v(qb_hold1_piff) v(s_hold0_aeff) v(qb_hold0_aeff) v(s_hold1_aeff) v(qb_hold1_aeff) v(s_hold0_lvff)
.save v(qb_hold0_lvff) v(s_hold1_lvff) v(qb_hold1_lvff) v(s_hold0_nedff) v(qb_hold0_nedff) v(s_hold1_nedff)
.save v(qb_hold1_nedff)

.elseif (survival_part == 1)

* stores: the five sequences of the single-edge flip-flop comparison paper, section Simulation,
* with D changing in the middle of the enable's low phase
vstore_e store_e_src 0 pulse(0 {vdd} 1n 0.1n 0.1n 1.15n 2.5n 16)
vstore_nominal store_nominal_src 0 pwl(0n {vdd*0} 2.875n {vdd*0} 2.975n {vdd*1} 5.375n {vdd*1} 5.475n {vdd*0})
vstore_a0 store_a0_src 0 pwl(0n {vdd*0})
vstore_a018 store_a018_src 0 pwl(0n {vdd*1} 10.375n {vdd*1} 10.475n {vdd*0} 12.875n {vdd*0} 12.975n {vdd*1} 15.375n {vdd*1} 15.475n {vdd*0} 17.875n {vdd*0} 17.975n {vdd*1} 22.875n {vdd*1} 22.975n {vdd*0} 27.875n {vdd*0} 27.975n {vdd*1} 30.375n {vdd*1} 30.475n {vdd*0})
vstore_a05 store_a05_src 0 pwl(0n {vdd*1} 5.375n {vdd*1} 5.475n {vdd*0} 10.375n {vdd*0} 10.475n {vdd*1} 15.375n {vdd*1} 15.475n {vdd*0} 20.375n {vdd*0} 20.475n {vdd*1} 25.375n {vdd*1} 25.475n {vdd*0} 30.375n {vdd*0} 30.475n {vdd*1} 35.375n {vdd*1} 35.475n {vdd*0})
vstore_a1 store_a1_src 0 pwl(0n {vdd*1} 2.875n {vdd*1} 2.975n {vdd*0} 5.375n {vdd*0} 5.475n {vdd*1} 7.875n {vdd*1} 7.975n {vdd*0} 10.375n {vdd*0} 10.475n {vdd*1} 12.875n {vdd*1} 12.975n {vdd*0} 15.375n {vdd*0} 15.475n {vdd*1} 17.875n {vdd*1} 17.975n {vdd*0} 20.375n {vdd*0} 20.475n {vdd*1} 22.875n {vdd*1} 22.975n {vdd*0} 25.375n {vdd*0} 25.475n {vdd*1} 27.875n {vdd*1} 27.975n {vdd*0} 30.375n {vdd*0} 30.475n {vdd*1} 32.875n {vdd*1} 32.975n {vdd*0} 35.375n {vdd*0} 35.475n {vdd*1} 37.875n {vdd*1} 37.975n {vdd*0})
xbd_store_tgff_nominal d_store_tgff_nominal store_nominal_src vdd 0 sg13g2_buf_1
xbe_store_tgff_nominal e_store_tgff_nominal store_e_src vdd 0 sg13g2_buf_1
xie_store_tgff_nominal eb_store_tgff_nominal e_store_tgff_nominal vdd 0 sg13g2_inv_1
xstore_tgff_nominal d_store_tgff_nominal e_store_tgff_nominal eb_store_tgff_nominal s_store_tgff_nominal qb_store_tgff_nominal vdd 0 tgff_latch
xld_store_tgff_nominal ld_store_tgff_nominal qb_store_tgff_nominal vdd 0 sg13g2_inv_1
xbd_store_tgff_a0 d_store_tgff_a0 store_a0_src vdd 0 sg13g2_buf_1
xbe_store_tgff_a0 e_store_tgff_a0 store_e_src vdd 0 sg13g2_buf_1
xie_store_tgff_a0 eb_store_tgff_a0 e_store_tgff_a0 vdd 0 sg13g2_inv_1
xstore_tgff_a0 d_store_tgff_a0 e_store_tgff_a0 eb_store_tgff_a0 s_store_tgff_a0 qb_store_tgff_a0 vdd 0 tgff_latch
xld_store_tgff_a0 ld_store_tgff_a0 qb_store_tgff_a0 vdd 0 sg13g2_inv_1
xbd_store_tgff_a018 d_store_tgff_a018 store_a018_src vdd 0 sg13g2_buf_1
xbe_store_tgff_a018 e_store_tgff_a018 store_e_src vdd 0 sg13g2_buf_1
xie_store_tgff_a018 eb_store_tgff_a018 e_store_tgff_a018 vdd 0 sg13g2_inv_1
xstore_tgff_a018 d_store_tgff_a018 e_store_tgff_a018 eb_store_tgff_a018 s_store_tgff_a018 qb_store_tgff_a018 vdd 0 tgff_latch
xld_store_tgff_a018 ld_store_tgff_a018 qb_store_tgff_a018 vdd 0 sg13g2_inv_1
xbd_store_tgff_a05 d_store_tgff_a05 store_a05_src vdd 0 sg13g2_buf_1
xbe_store_tgff_a05 e_store_tgff_a05 store_e_src vdd 0 sg13g2_buf_1
xie_store_tgff_a05 eb_store_tgff_a05 e_store_tgff_a05 vdd 0 sg13g2_inv_1
xstore_tgff_a05 d_store_tgff_a05 e_store_tgff_a05 eb_store_tgff_a05 s_store_tgff_a05 qb_store_tgff_a05 vdd 0 tgff_latch
xld_store_tgff_a05 ld_store_tgff_a05 qb_store_tgff_a05 vdd 0 sg13g2_inv_1
xbd_store_tgff_a1 d_store_tgff_a1 store_a1_src vdd 0 sg13g2_buf_1
xbe_store_tgff_a1 e_store_tgff_a1 store_e_src vdd 0 sg13g2_buf_1
xie_store_tgff_a1 eb_store_tgff_a1 e_store_tgff_a1 vdd 0 sg13g2_inv_1
xstore_tgff_a1 d_store_tgff_a1 e_store_tgff_a1 eb_store_tgff_a1 s_store_tgff_a1 qb_store_tgff_a1 vdd 0 tgff_latch
xld_store_tgff_a1 ld_store_tgff_a1 qb_store_tgff_a1 vdd 0 sg13g2_inv_1
xbd_store_passff_nominal d_store_passff_nominal store_nominal_src vdd 0 sg13g2_buf_1
xbe_store_passff_nominal e_store_passff_nominal store_e_src vdd 0 sg13g2_buf_1
xie_store_passff_nominal eb_store_passff_nominal e_store_passff_nominal vdd 0 sg13g2_inv_1
xstore_passff_nominal d_store_passff_nominal e_store_passff_nominal eb_store_passff_nominal s_store_passff_nominal qb_store_passff_nominal vdd 0 passff_latch
xld_store_passff_nominal ld_store_passff_nominal qb_store_passff_nominal vdd 0 sg13g2_inv_1
xbd_store_passff_a0 d_store_passff_a0 store_a0_src vdd 0 sg13g2_buf_1
xbe_store_passff_a0 e_store_passff_a0 store_e_src vdd 0 sg13g2_buf_1
xie_store_passff_a0 eb_store_passff_a0 e_store_passff_a0 vdd 0 sg13g2_inv_1
xstore_passff_a0 d_store_passff_a0 e_store_passff_a0 eb_store_passff_a0 s_store_passff_a0 qb_store_passff_a0 vdd 0 passff_latch
xld_store_passff_a0 ld_store_passff_a0 qb_store_passff_a0 vdd 0 sg13g2_inv_1
xbd_store_passff_a018 d_store_passff_a018 store_a018_src vdd 0 sg13g2_buf_1
xbe_store_passff_a018 e_store_passff_a018 store_e_src vdd 0 sg13g2_buf_1
xie_store_passff_a018 eb_store_passff_a018 e_store_passff_a018 vdd 0 sg13g2_inv_1
xstore_passff_a018 d_store_passff_a018 e_store_passff_a018 eb_store_passff_a018 s_store_passff_a018 qb_store_passff_a018 vdd 0 passff_latch
xld_store_passff_a018 ld_store_passff_a018 qb_store_passff_a018 vdd 0 sg13g2_inv_1
xbd_store_passff_a05 d_store_passff_a05 store_a05_src vdd 0 sg13g2_buf_1
xbe_store_passff_a05 e_store_passff_a05 store_e_src vdd 0 sg13g2_buf_1
xie_store_passff_a05 eb_store_passff_a05 e_store_passff_a05 vdd 0 sg13g2_inv_1
xstore_passff_a05 d_store_passff_a05 e_store_passff_a05 eb_store_passff_a05 s_store_passff_a05 qb_store_passff_a05 vdd 0 passff_latch
xld_store_passff_a05 ld_store_passff_a05 qb_store_passff_a05 vdd 0 sg13g2_inv_1
xbd_store_passff_a1 d_store_passff_a1 store_a1_src vdd 0 sg13g2_buf_1
xbe_store_passff_a1 e_store_passff_a1 store_e_src vdd 0 sg13g2_buf_1
xie_store_passff_a1 eb_store_passff_a1 e_store_passff_a1 vdd 0 sg13g2_inv_1
xstore_passff_a1 d_store_passff_a1 e_store_passff_a1 eb_store_passff_a1 s_store_passff_a1 qb_store_passff_a1 vdd 0 passff_latch
xld_store_passff_a1 ld_store_passff_a1 qb_store_passff_a1 vdd 0 sg13g2_inv_1
xbd_store_piff_nominal d_store_piff_nominal store_nominal_src vdd 0 sg13g2_buf_1
xbe_store_piff_nominal e_store_piff_nominal store_e_src vdd 0 sg13g2_buf_1
xie_store_piff_nominal eb_store_piff_nominal e_store_piff_nominal vdd 0 sg13g2_inv_1
xstore_piff_nominal d_store_piff_nominal e_store_piff_nominal eb_store_piff_nominal s_store_piff_nominal qb_store_piff_nominal vdd 0 piff_latch
xld_store_piff_nominal ld_store_piff_nominal qb_store_piff_nominal vdd 0 sg13g2_inv_1
xbd_store_piff_a0 d_store_piff_a0 store_a0_src vdd 0 sg13g2_buf_1
xbe_store_piff_a0 e_store_piff_a0 store_e_src vdd 0 sg13g2_buf_1
xie_store_piff_a0 eb_store_piff_a0 e_store_piff_a0 vdd 0 sg13g2_inv_1
xstore_piff_a0 d_store_piff_a0 e_store_piff_a0 eb_store_piff_a0 s_store_piff_a0 qb_store_piff_a0 vdd 0 piff_latch
xld_store_piff_a0 ld_store_piff_a0 qb_store_piff_a0 vdd 0 sg13g2_inv_1
xbd_store_piff_a018 d_store_piff_a018 store_a018_src vdd 0 sg13g2_buf_1
xbe_store_piff_a018 e_store_piff_a018 store_e_src vdd 0 sg13g2_buf_1
xie_store_piff_a018 eb_store_piff_a018 e_store_piff_a018 vdd 0 sg13g2_inv_1
xstore_piff_a018 d_store_piff_a018 e_store_piff_a018 eb_store_piff_a018 s_store_piff_a018 qb_store_piff_a018 vdd 0 piff_latch
xld_store_piff_a018 ld_store_piff_a018 qb_store_piff_a018 vdd 0 sg13g2_inv_1
xbd_store_piff_a05 d_store_piff_a05 store_a05_src vdd 0 sg13g2_buf_1
xbe_store_piff_a05 e_store_piff_a05 store_e_src vdd 0 sg13g2_buf_1
xie_store_piff_a05 eb_store_piff_a05 e_store_piff_a05 vdd 0 sg13g2_inv_1
xstore_piff_a05 d_store_piff_a05 e_store_piff_a05 eb_store_piff_a05 s_store_piff_a05 qb_store_piff_a05 vdd 0 piff_latch
xld_store_piff_a05 ld_store_piff_a05 qb_store_piff_a05 vdd 0 sg13g2_inv_1
xbd_store_piff_a1 d_store_piff_a1 store_a1_src vdd 0 sg13g2_buf_1
xbe_store_piff_a1 e_store_piff_a1 store_e_src vdd 0 sg13g2_buf_1
xie_store_piff_a1 eb_store_piff_a1 e_store_piff_a1 vdd 0 sg13g2_inv_1
xstore_piff_a1 d_store_piff_a1 e_store_piff_a1 eb_store_piff_a1 s_store_piff_a1 qb_store_piff_a1 vdd 0 piff_latch
xld_store_piff_a1 ld_store_piff_a1 qb_store_piff_a1 vdd 0 sg13g2_inv_1
xbd_store_aeff_nominal d_store_aeff_nominal store_nominal_src vdd 0 sg13g2_buf_1
xbe_store_aeff_nominal e_store_aeff_nominal store_e_src vdd 0 sg13g2_buf_1
xie_store_aeff_nominal eb_store_aeff_nominal e_store_aeff_nominal vdd 0 sg13g2_inv_1
xstore_aeff_nominal d_store_aeff_nominal e_store_aeff_nominal eb_store_aeff_nominal s_store_aeff_nominal qb_store_aeff_nominal vdd 0 aeff_latch
xld_store_aeff_nominal ld_store_aeff_nominal qb_store_aeff_nominal vdd 0 sg13g2_inv_1
xbd_store_aeff_a0 d_store_aeff_a0 store_a0_src vdd 0 sg13g2_buf_1
xbe_store_aeff_a0 e_store_aeff_a0 store_e_src vdd 0 sg13g2_buf_1
xie_store_aeff_a0 eb_store_aeff_a0 e_store_aeff_a0 vdd 0 sg13g2_inv_1
xstore_aeff_a0 d_store_aeff_a0 e_store_aeff_a0 eb_store_aeff_a0 s_store_aeff_a0 qb_store_aeff_a0 vdd 0 aeff_latch
xld_store_aeff_a0 ld_store_aeff_a0 qb_store_aeff_a0 vdd 0 sg13g2_inv_1
xbd_store_aeff_a018 d_store_aeff_a018 store_a018_src vdd 0 sg13g2_buf_1
xbe_store_aeff_a018 e_store_aeff_a018 store_e_src vdd 0 sg13g2_buf_1
xie_store_aeff_a018 eb_store_aeff_a018 e_store_aeff_a018 vdd 0 sg13g2_inv_1
xstore_aeff_a018 d_store_aeff_a018 e_store_aeff_a018 eb_store_aeff_a018 s_store_aeff_a018 qb_store_aeff_a018 vdd 0 aeff_latch
xld_store_aeff_a018 ld_store_aeff_a018 qb_store_aeff_a018 vdd 0 sg13g2_inv_1
xbd_store_aeff_a05 d_store_aeff_a05 store_a05_src vdd 0 sg13g2_buf_1
xbe_store_aeff_a05 e_store_aeff_a05 store_e_src vdd 0 sg13g2_buf_1
xie_store_aeff_a05 eb_store_aeff_a05 e_store_aeff_a05 vdd 0 sg13g2_inv_1
xstore_aeff_a05 d_store_aeff_a05 e_store_aeff_a05 eb_store_aeff_a05 s_store_aeff_a05 qb_store_aeff_a05 vdd 0 aeff_latch
xld_store_aeff_a05 ld_store_aeff_a05 qb_store_aeff_a05 vdd 0 sg13g2_inv_1
xbd_store_aeff_a1 d_store_aeff_a1 store_a1_src vdd 0 sg13g2_buf_1
xbe_store_aeff_a1 e_store_aeff_a1 store_e_src vdd 0 sg13g2_buf_1
xie_store_aeff_a1 eb_store_aeff_a1 e_store_aeff_a1 vdd 0 sg13g2_inv_1
xstore_aeff_a1 d_store_aeff_a1 e_store_aeff_a1 eb_store_aeff_a1 s_store_aeff_a1 qb_store_aeff_a1 vdd 0 aeff_latch
xld_store_aeff_a1 ld_store_aeff_a1 qb_store_aeff_a1 vdd 0 sg13g2_inv_1
xbd_store_lvff_nominal d_store_lvff_nominal store_nominal_src vdd 0 sg13g2_buf_1
xbe_store_lvff_nominal e_store_lvff_nominal store_e_src vdd 0 sg13g2_buf_1
xie_store_lvff_nominal eb_store_lvff_nominal e_store_lvff_nominal vdd 0 sg13g2_inv_1
xstore_lvff_nominal d_store_lvff_nominal e_store_lvff_nominal eb_store_lvff_nominal s_store_lvff_nominal qb_store_lvff_nominal vdd 0 lvff_latch
xld_store_lvff_nominal ld_store_lvff_nominal qb_store_lvff_nominal vdd 0 sg13g2_inv_1
xbd_store_lvff_a0 d_store_lvff_a0 store_a0_src vdd 0 sg13g2_buf_1
xbe_store_lvff_a0 e_store_lvff_a0 store_e_src vdd 0 sg13g2_buf_1
xie_store_lvff_a0 eb_store_lvff_a0 e_store_lvff_a0 vdd 0 sg13g2_inv_1
xstore_lvff_a0 d_store_lvff_a0 e_store_lvff_a0 eb_store_lvff_a0 s_store_lvff_a0 qb_store_lvff_a0 vdd 0 lvff_latch
xld_store_lvff_a0 ld_store_lvff_a0 qb_store_lvff_a0 vdd 0 sg13g2_inv_1
xbd_store_lvff_a018 d_store_lvff_a018 store_a018_src vdd 0 sg13g2_buf_1
xbe_store_lvff_a018 e_store_lvff_a018 store_e_src vdd 0 sg13g2_buf_1
xie_store_lvff_a018 eb_store_lvff_a018 e_store_lvff_a018 vdd 0 sg13g2_inv_1
xstore_lvff_a018 d_store_lvff_a018 e_store_lvff_a018 eb_store_lvff_a018 s_store_lvff_a018 qb_store_lvff_a018 vdd 0 lvff_latch
xld_store_lvff_a018 ld_store_lvff_a018 qb_store_lvff_a018 vdd 0 sg13g2_inv_1
xbd_store_lvff_a05 d_store_lvff_a05 store_a05_src vdd 0 sg13g2_buf_1
xbe_store_lvff_a05 e_store_lvff_a05 store_e_src vdd 0 sg13g2_buf_1
xie_store_lvff_a05 eb_store_lvff_a05 e_store_lvff_a05 vdd 0 sg13g2_inv_1
xstore_lvff_a05 d_store_lvff_a05 e_store_lvff_a05 eb_store_lvff_a05 s_store_lvff_a05 qb_store_lvff_a05 vdd 0 lvff_latch
xld_store_lvff_a05 ld_store_lvff_a05 qb_store_lvff_a05 vdd 0 sg13g2_inv_1
xbd_store_lvff_a1 d_store_lvff_a1 store_a1_src vdd 0 sg13g2_buf_1
xbe_store_lvff_a1 e_store_lvff_a1 store_e_src vdd 0 sg13g2_buf_1
xie_store_lvff_a1 eb_store_lvff_a1 e_store_lvff_a1 vdd 0 sg13g2_inv_1
xstore_lvff_a1 d_store_lvff_a1 e_store_lvff_a1 eb_store_lvff_a1 s_store_lvff_a1 qb_store_lvff_a1 vdd 0 lvff_latch
xld_store_lvff_a1 ld_store_lvff_a1 qb_store_lvff_a1 vdd 0 sg13g2_inv_1
xbd_store_nedff_nominal d_store_nedff_nominal store_nominal_src vdd 0 sg13g2_buf_1
xbe_store_nedff_nominal e_store_nedff_nominal store_e_src vdd 0 sg13g2_buf_1
xie_store_nedff_nominal eb_store_nedff_nominal e_store_nedff_nominal vdd 0 sg13g2_inv_1
xstore_nedff_nominal d_store_nedff_nominal e_store_nedff_nominal eb_store_nedff_nominal s_store_nedff_nominal qb_store_nedff_nominal vdd 0 nedff_latch
xld_store_nedff_nominal ld_store_nedff_nominal qb_store_nedff_nominal vdd 0 sg13g2_inv_1
xbd_store_nedff_a0 d_store_nedff_a0 store_a0_src vdd 0 sg13g2_buf_1
xbe_store_nedff_a0 e_store_nedff_a0 store_e_src vdd 0 sg13g2_buf_1
xie_store_nedff_a0 eb_store_nedff_a0 e_store_nedff_a0 vdd 0 sg13g2_inv_1
xstore_nedff_a0 d_store_nedff_a0 e_store_nedff_a0 eb_store_nedff_a0 s_store_nedff_a0 qb_store_nedff_a0 vdd 0 nedff_latch
xld_store_nedff_a0 ld_store_nedff_a0 qb_store_nedff_a0 vdd 0 sg13g2_inv_1
xbd_store_nedff_a018 d_store_nedff_a018 store_a018_src vdd 0 sg13g2_buf_1
xbe_store_nedff_a018 e_store_nedff_a018 store_e_src vdd 0 sg13g2_buf_1
xie_store_nedff_a018 eb_store_nedff_a018 e_store_nedff_a018 vdd 0 sg13g2_inv_1
xstore_nedff_a018 d_store_nedff_a018 e_store_nedff_a018 eb_store_nedff_a018 s_store_nedff_a018 qb_store_nedff_a018 vdd 0 nedff_latch
xld_store_nedff_a018 ld_store_nedff_a018 qb_store_nedff_a018 vdd 0 sg13g2_inv_1
xbd_store_nedff_a05 d_store_nedff_a05 store_a05_src vdd 0 sg13g2_buf_1
xbe_store_nedff_a05 e_store_nedff_a05 store_e_src vdd 0 sg13g2_buf_1
xie_store_nedff_a05 eb_store_nedff_a05 e_store_nedff_a05 vdd 0 sg13g2_inv_1
xstore_nedff_a05 d_store_nedff_a05 e_store_nedff_a05 eb_store_nedff_a05 s_store_nedff_a05 qb_store_nedff_a05 vdd 0 nedff_latch
xld_store_nedff_a05 ld_store_nedff_a05 qb_store_nedff_a05 vdd 0 sg13g2_inv_1
xbd_store_nedff_a1 d_store_nedff_a1 store_a1_src vdd 0 sg13g2_buf_1
xbe_store_nedff_a1 e_store_nedff_a1 store_e_src vdd 0 sg13g2_buf_1
xie_store_nedff_a1 eb_store_nedff_a1 e_store_nedff_a1 vdd 0 sg13g2_inv_1
xstore_nedff_a1 d_store_nedff_a1 e_store_nedff_a1 eb_store_nedff_a1 s_store_nedff_a1 qb_store_nedff_a1 vdd 0 nedff_latch
xld_store_nedff_a1 ld_store_nedff_a1 qb_store_nedff_a1 vdd 0 sg13g2_inv_1
.save v(vdd) v(qb_store_tgff_nominal) v(qb_store_tgff_a0) v(qb_store_tgff_a018) v(qb_store_tgff_a05) v(qb_store_tgff_a1)
.save v(qb_store_passff_nominal) v(qb_store_passff_a0) v(qb_store_passff_a018) v(qb_store_passff_a05) v(qb_store_passff_a1) v(qb_store_piff_nominal)
.save v(qb_store_piff_a0) v(qb_store_piff_a018) v(qb_store_piff_a05) v(qb_store_piff_a1) v(qb_store_aeff_nominal) v(qb_store_aeff_a0)
.save v(qb_store_aeff_a018) v(qb_store_aeff_a05) v(qb_store_aeff_a1) v(qb_store_lvff_nominal) v(qb_store_lvff_a0) v(qb_store_lvff_a018)
.save v(qb_store_lvff_a05) v(qb_store_lvff_a1) v(qb_store_nedff_nominal) v(qb_store_nedff_a0) v(qb_store_nedff_a018) v(qb_store_nedff_a05)
.save v(qb_store_nedff_a1)

.else

* hold static noise margin: E low, D at the level opposite the stored one
vsnm snm 0 0
vsnm_lo snm_lo 0 0
vsnm_hi snm_hi 0 {vdd}
esnmf_tgff s_snmf_tgff 0 snm 0 {vdd}
xbd_snmf_tgff d_snmf_tgff snm_lo vdd 0 sg13g2_buf_1
xbe_snmf_tgff e_snmf_tgff snm_lo vdd 0 sg13g2_buf_1
xie_snmf_tgff eb_snmf_tgff e_snmf_tgff vdd 0 sg13g2_inv_1
xsnmf_tgff d_snmf_tgff e_snmf_tgff eb_snmf_tgff s_snmf_tgff qb_snmf_tgff vdd 0 tgff_latch
xld_snmf_tgff ld_snmf_tgff qb_snmf_tgff vdd 0 sg13g2_inv_1
esnmg0_tgff qb_snmg0_tgff 0 snm 0 {vdd}
xbd_snmg0_tgff d_snmg0_tgff snm_hi vdd 0 sg13g2_buf_1
xbe_snmg0_tgff e_snmg0_tgff snm_lo vdd 0 sg13g2_buf_1
xie_snmg0_tgff eb_snmg0_tgff e_snmg0_tgff vdd 0 sg13g2_inv_1
xsnmg0_tgff d_snmg0_tgff e_snmg0_tgff eb_snmg0_tgff s_snmg0_tgff qb_snmg0_tgff vdd 0 tgff_latch
xld_snmg0_tgff ld_snmg0_tgff qb_snmg0_tgff vdd 0 sg13g2_inv_1
esnmg1_tgff qb_snmg1_tgff 0 snm 0 {vdd}
xbd_snmg1_tgff d_snmg1_tgff snm_lo vdd 0 sg13g2_buf_1
xbe_snmg1_tgff e_snmg1_tgff snm_lo vdd 0 sg13g2_buf_1
xie_snmg1_tgff eb_snmg1_tgff e_snmg1_tgff vdd 0 sg13g2_inv_1
xsnmg1_tgff d_snmg1_tgff e_snmg1_tgff eb_snmg1_tgff s_snmg1_tgff qb_snmg1_tgff vdd 0 tgff_latch
xld_snmg1_tgff ld_snmg1_tgff qb_snmg1_tgff vdd 0 sg13g2_inv_1
esnmf_passff s_snmf_passff 0 snm 0 {vdd}
xbd_snmf_passff d_snmf_passff snm_lo vdd 0 sg13g2_buf_1
xbe_snmf_passff e_snmf_passff snm_lo vdd 0 sg13g2_buf_1
xie_snmf_passff eb_snmf_passff e_snmf_passff vdd 0 sg13g2_inv_1
xsnmf_passff d_snmf_passff e_snmf_passff eb_snmf_passff s_snmf_passff qb_snmf_passff vdd 0 passff_latch
xld_snmf_passff ld_snmf_passff qb_snmf_passff vdd 0 sg13g2_inv_1
esnmg0_passff qb_snmg0_passff 0 snm 0 {vdd}
xbd_snmg0_passff d_snmg0_passff snm_hi vdd 0 sg13g2_buf_1
xbe_snmg0_passff e_snmg0_passff snm_lo vdd 0 sg13g2_buf_1
xie_snmg0_passff eb_snmg0_passff e_snmg0_passff vdd 0 sg13g2_inv_1
xsnmg0_passff d_snmg0_passff e_snmg0_passff eb_snmg0_passff s_snmg0_passff qb_snmg0_passff vdd 0 passff_latch
xld_snmg0_passff ld_snmg0_passff qb_snmg0_passff vdd 0 sg13g2_inv_1
esnmg1_passff qb_snmg1_passff 0 snm 0 {vdd}
xbd_snmg1_passff d_snmg1_passff snm_lo vdd 0 sg13g2_buf_1
xbe_snmg1_passff e_snmg1_passff snm_lo vdd 0 sg13g2_buf_1
xie_snmg1_passff eb_snmg1_passff e_snmg1_passff vdd 0 sg13g2_inv_1
xsnmg1_passff d_snmg1_passff e_snmg1_passff eb_snmg1_passff s_snmg1_passff qb_snmg1_passff vdd 0 passff_latch
xld_snmg1_passff ld_snmg1_passff qb_snmg1_passff vdd 0 sg13g2_inv_1
esnmf_piff s_snmf_piff 0 snm 0 {vdd}
xbd_snmf_piff d_snmf_piff snm_lo vdd 0 sg13g2_buf_1
xbe_snmf_piff e_snmf_piff snm_lo vdd 0 sg13g2_buf_1
xie_snmf_piff eb_snmf_piff e_snmf_piff vdd 0 sg13g2_inv_1
xsnmf_piff d_snmf_piff e_snmf_piff eb_snmf_piff s_snmf_piff qb_snmf_piff vdd 0 piff_latch
xld_snmf_piff ld_snmf_piff qb_snmf_piff vdd 0 sg13g2_inv_1
esnmg0_piff qb_snmg0_piff 0 snm 0 {vdd}
xbd_snmg0_piff d_snmg0_piff snm_hi vdd 0 sg13g2_buf_1
xbe_snmg0_piff e_snmg0_piff snm_lo vdd 0 sg13g2_buf_1
xie_snmg0_piff eb_snmg0_piff e_snmg0_piff vdd 0 sg13g2_inv_1
xsnmg0_piff d_snmg0_piff e_snmg0_piff eb_snmg0_piff s_snmg0_piff qb_snmg0_piff vdd 0 piff_latch
xld_snmg0_piff ld_snmg0_piff qb_snmg0_piff vdd 0 sg13g2_inv_1
esnmg1_piff qb_snmg1_piff 0 snm 0 {vdd}
xbd_snmg1_piff d_snmg1_piff snm_lo vdd 0 sg13g2_buf_1
xbe_snmg1_piff e_snmg1_piff snm_lo vdd 0 sg13g2_buf_1
xie_snmg1_piff eb_snmg1_piff e_snmg1_piff vdd 0 sg13g2_inv_1
xsnmg1_piff d_snmg1_piff e_snmg1_piff eb_snmg1_piff s_snmg1_piff qb_snmg1_piff vdd 0 piff_latch
xld_snmg1_piff ld_snmg1_piff qb_snmg1_piff vdd 0 sg13g2_inv_1
esnmf_aeff s_snmf_aeff 0 snm 0 {vdd}
xbd_snmf_aeff d_snmf_aeff snm_lo vdd 0 sg13g2_buf_1
xbe_snmf_aeff e_snmf_aeff snm_lo vdd 0 sg13g2_buf_1
xie_snmf_aeff eb_snmf_aeff e_snmf_aeff vdd 0 sg13g2_inv_1
xsnmf_aeff d_snmf_aeff e_snmf_aeff eb_snmf_aeff s_snmf_aeff qb_snmf_aeff vdd 0 aeff_latch
xld_snmf_aeff ld_snmf_aeff qb_snmf_aeff vdd 0 sg13g2_inv_1
esnmg0_aeff qb_snmg0_aeff 0 snm 0 {vdd}
xbd_snmg0_aeff d_snmg0_aeff snm_hi vdd 0 sg13g2_buf_1
xbe_snmg0_aeff e_snmg0_aeff snm_lo vdd 0 sg13g2_buf_1
xie_snmg0_aeff eb_snmg0_aeff e_snmg0_aeff vdd 0 sg13g2_inv_1
xsnmg0_aeff d_snmg0_aeff e_snmg0_aeff eb_snmg0_aeff s_snmg0_aeff qb_snmg0_aeff vdd 0 aeff_latch
xld_snmg0_aeff ld_snmg0_aeff qb_snmg0_aeff vdd 0 sg13g2_inv_1
esnmg1_aeff qb_snmg1_aeff 0 snm 0 {vdd}
xbd_snmg1_aeff d_snmg1_aeff snm_lo vdd 0 sg13g2_buf_1
xbe_snmg1_aeff e_snmg1_aeff snm_lo vdd 0 sg13g2_buf_1
xie_snmg1_aeff eb_snmg1_aeff e_snmg1_aeff vdd 0 sg13g2_inv_1
xsnmg1_aeff d_snmg1_aeff e_snmg1_aeff eb_snmg1_aeff s_snmg1_aeff qb_snmg1_aeff vdd 0 aeff_latch
xld_snmg1_aeff ld_snmg1_aeff qb_snmg1_aeff vdd 0 sg13g2_inv_1
esnmf_lvff s_snmf_lvff 0 snm 0 {vdd}
xbd_snmf_lvff d_snmf_lvff snm_lo vdd 0 sg13g2_buf_1
xbe_snmf_lvff e_snmf_lvff snm_lo vdd 0 sg13g2_buf_1
xie_snmf_lvff eb_snmf_lvff e_snmf_lvff vdd 0 sg13g2_inv_1
xsnmf_lvff d_snmf_lvff e_snmf_lvff eb_snmf_lvff s_snmf_lvff qb_snmf_lvff vdd 0 lvff_latch
xld_snmf_lvff ld_snmf_lvff qb_snmf_lvff vdd 0 sg13g2_inv_1
esnmg0_lvff qb_snmg0_lvff 0 snm 0 {vdd}
xbd_snmg0_lvff d_snmg0_lvff snm_hi vdd 0 sg13g2_buf_1
xbe_snmg0_lvff e_snmg0_lvff snm_lo vdd 0 sg13g2_buf_1
xie_snmg0_lvff eb_snmg0_lvff e_snmg0_lvff vdd 0 sg13g2_inv_1
xsnmg0_lvff d_snmg0_lvff e_snmg0_lvff eb_snmg0_lvff s_snmg0_lvff qb_snmg0_lvff vdd 0 lvff_latch
xld_snmg0_lvff ld_snmg0_lvff qb_snmg0_lvff vdd 0 sg13g2_inv_1
esnmg1_lvff qb_snmg1_lvff 0 snm 0 {vdd}
xbd_snmg1_lvff d_snmg1_lvff snm_lo vdd 0 sg13g2_buf_1
xbe_snmg1_lvff e_snmg1_lvff snm_lo vdd 0 sg13g2_buf_1
xie_snmg1_lvff eb_snmg1_lvff e_snmg1_lvff vdd 0 sg13g2_inv_1
xsnmg1_lvff d_snmg1_lvff e_snmg1_lvff eb_snmg1_lvff s_snmg1_lvff qb_snmg1_lvff vdd 0 lvff_latch
xld_snmg1_lvff ld_snmg1_lvff qb_snmg1_lvff vdd 0 sg13g2_inv_1
esnmf_nedff s_snmf_nedff 0 snm 0 {vdd}
xbd_snmf_nedff d_snmf_nedff snm_lo vdd 0 sg13g2_buf_1
xbe_snmf_nedff e_snmf_nedff snm_lo vdd 0 sg13g2_buf_1
xie_snmf_nedff eb_snmf_nedff e_snmf_nedff vdd 0 sg13g2_inv_1
xsnmf_nedff d_snmf_nedff e_snmf_nedff eb_snmf_nedff s_snmf_nedff qb_snmf_nedff vdd 0 nedff_latch
xld_snmf_nedff ld_snmf_nedff qb_snmf_nedff vdd 0 sg13g2_inv_1
esnmg0_nedff qb_snmg0_nedff 0 snm 0 {vdd}
xbd_snmg0_nedff d_snmg0_nedff snm_hi vdd 0 sg13g2_buf_1
xbe_snmg0_nedff e_snmg0_nedff snm_lo vdd 0 sg13g2_buf_1
xie_snmg0_nedff eb_snmg0_nedff e_snmg0_nedff vdd 0 sg13g2_inv_1
xsnmg0_nedff d_snmg0_nedff e_snmg0_nedff eb_snmg0_nedff s_snmg0_nedff qb_snmg0_nedff vdd 0 nedff_latch
xld_snmg0_nedff ld_snmg0_nedff qb_snmg0_nedff vdd 0 sg13g2_inv_1
esnmg1_nedff qb_snmg1_nedff 0 snm 0 {vdd}
xbd_snmg1_nedff d_snmg1_nedff snm_lo vdd 0 sg13g2_buf_1
xbe_snmg1_nedff e_snmg1_nedff snm_lo vdd 0 sg13g2_buf_1
xie_snmg1_nedff eb_snmg1_nedff e_snmg1_nedff vdd 0 sg13g2_inv_1
xsnmg1_nedff d_snmg1_nedff e_snmg1_nedff eb_snmg1_nedff s_snmg1_nedff qb_snmg1_nedff vdd 0 nedff_latch
xld_snmg1_nedff ld_snmg1_nedff qb_snmg1_nedff vdd 0 sg13g2_inv_1
.save v(vdd) v(s_snmf_tgff) v(qb_snmf_tgff) v(qb_snmg0_tgff) v(s_snmg0_tgff) v(qb_snmg1_tgff)
.save v(s_snmg1_tgff) v(s_snmf_passff) v(qb_snmf_passff) v(qb_snmg0_passff) v(s_snmg0_passff) v(qb_snmg1_passff)
.save v(s_snmg1_passff) v(s_snmf_piff) v(qb_snmf_piff) v(qb_snmg0_piff) v(s_snmg0_piff) v(qb_snmg1_piff)
.save v(s_snmg1_piff) v(s_snmf_aeff) v(qb_snmf_aeff) v(qb_snmg0_aeff) v(s_snmg0_aeff) v(qb_snmg1_aeff)
.save v(s_snmg1_aeff) v(s_snmf_lvff) v(qb_snmf_lvff) v(qb_snmg0_lvff) v(s_snmg0_lvff) v(qb_snmg1_lvff)
.save v(s_snmg1_lvff) v(s_snmf_nedff) v(qb_snmf_nedff) v(qb_snmg0_nedff) v(s_snmg0_nedff) v(qb_snmg1_nedff)
.save v(s_snmg1_nedff)

.endif

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 100n 10045.375n 0 1000n
wrdata survival_hold.txt all
alterparam survival_part = 1
reset
tran 1n 41n
wrdata survival_stores.txt all
alterparam survival_part = 2
reset
dc vsnm 0 1 0.004
wrdata survival_snm.txt all
.endc

.end
