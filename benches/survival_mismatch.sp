* survival_mismatch bench of the candidate study, written by python3 -m plexbit.survival

vdd vdd 0 {vdd}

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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 100n 10045.375n 0 1000n
wrdata survival_hold.txt all
.endc

.end
