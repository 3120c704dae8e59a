* sequences bench of the candidate study, written by python3 -m plexbit.sequences deck
*
* Delay, power and leakage of the six candidate latches beside sg13g2_dlhq_1 and
* sg13g2_dlhrq_1, with the stimulus of the single-edge flip-flop comparison paper,
* section Simulation. Every latch has its own sg13g2_buf_1 on D and on E, a candidate
* has its own sg13g2_inv_1 making E_B from the buffered E, and every output carries
* one sg13g2_inv_1.
*
* Each cell has two counted supplies, vbuf_CELL for its two input buffers and vcell_CELL
* for its latch and E_B inverter (RESET_B of sg13g2_dlhrq_1 is tied to vcell_CELL). The
* load inverters sit on vload, which is not counted. Leakage is the power into the latch
* and its E_B inverter alone, from vcell_CELL plus the power into the D pin through
* vdpin_CELL, because a candidate's input gate leaks from D into its storage node.
* The output's level furthest from its rail in each leakage window shows whether the
* state was kept, and a candidate's average S in the window is reported.
*
* Cycle k starts at 2.5 ns + k * 2.5 ns with the enable's rising edge.
* Cycle 0 stores 0. Cycles 1 to 80 run the sequences nominal, a0, a018, a05, a1,
* each starting with D at 0 as when it repeats, and each power window spans its 16
* cycles from 0.65 of a period before its first. In cycles 81 and 82 D rises and falls
* a quarter period into the high phase. Cycle 82 then stores 0, which is held for 10000 ns
* with D at 1, and cycle 4083 stores 1, held as long with D at 0. Each hold's leakage is
* its last 100 ns, after the internal nodes of the stacks have settled.

vload pload 0 {vdd}

* D is the sequences and the tail, as two sources in series
vdseq dsrc dtail pwl(0n {vdd*0} 6.875n {vdd*0} 6.975n {vdd*1} 9.375n {vdd*1} 9.475n {vdd*0} 84.375n {vdd*0} 84.475n {vdd*1} 94.375n {vdd*1} 94.475n {vdd*0} 96.875n {vdd*0} 96.975n {vdd*1} 99.375n {vdd*1} 99.475n {vdd*0} 101.875n {vdd*0} 101.975n {vdd*1} 106.875n {vdd*1} 106.975n {vdd*0} 111.875n {vdd*0} 111.975n {vdd*1} 114.375n {vdd*1} 114.475n {vdd*0} 124.375n {vdd*0} 124.475n {vdd*1} 129.375n {vdd*1} 129.475n {vdd*0} 134.375n {vdd*0} 134.475n {vdd*1} 139.375n {vdd*1} 139.475n {vdd*0} 144.375n {vdd*0} 144.475n {vdd*1} 149.375n {vdd*1} 149.475n {vdd*0} 154.375n {vdd*0} 154.475n {vdd*1} 159.375n {vdd*1} 159.475n {vdd*0} 164.375n {vdd*0} 164.475n {vdd*1} 166.875n {vdd*1} 166.975n {vdd*0} 169.375n {vdd*0} 169.475n {vdd*1} 171.875n {vdd*1} 171.975n {vdd*0} 174.375n {vdd*0} 174.475n {vdd*1} 176.875n {vdd*1} 176.975n {vdd*0} 179.375n {vdd*0} 179.475n {vdd*1} 181.875n {vdd*1} 181.975n {vdd*0} 184.375n {vdd*0} 184.475n {vdd*1} 186.875n {vdd*1} 186.975n {vdd*0} 189.375n {vdd*0} 189.475n {vdd*1} 191.875n {vdd*1} 191.975n {vdd*0} 194.375n {vdd*0} 194.475n {vdd*1} 196.875n {vdd*1} 196.975n {vdd*0} 199.375n {vdd*0} 199.475n {vdd*1} 201.875n {vdd*1} 201.975n {vdd*0})
vdtail dtail 0 pwl(0n {vdd*0} 205.625n {vdd*0} 205.725n {vdd*1} 208.125n {vdd*1} 208.225n {vdd*0} 209.375n {vdd*0} 209.475n {vdd*1} 10211.875n {vdd*1} 10211.975n {vdd*0})

* the enable runs to the end of the transparent cycles, and pulses once more to store 1
veclock esrc estore pulse(0 {vdd} 2.5n 0.1n 0.1n 1.15n 2.5n 83)
vestore estore 0 pulse(0 {vdd} 10210n 0.1n 0.1n 1.15n 2.5n 1)

* tgff
vbuf_tgff pbuf_tgff 0 {vdd}
vcell_tgff pcell_tgff 0 {vdd}
xdbuf_tgff dbuf_tgff dsrc pbuf_tgff 0 sg13g2_buf_1
vdpin_tgff dbuf_tgff d_tgff 0
xebuf_tgff e_tgff esrc pbuf_tgff 0 sg13g2_buf_1
xeinv_tgff eb_tgff e_tgff pcell_tgff 0 sg13g2_inv_1
xlatch_tgff d_tgff e_tgff eb_tgff s_tgff q_tgff pcell_tgff 0 tgff_latch
xload_tgff y_tgff q_tgff pload 0 sg13g2_inv_1

* passff
vbuf_passff pbuf_passff 0 {vdd}
vcell_passff pcell_passff 0 {vdd}
xdbuf_passff dbuf_passff dsrc pbuf_passff 0 sg13g2_buf_1
vdpin_passff dbuf_passff d_passff 0
xebuf_passff e_passff esrc pbuf_passff 0 sg13g2_buf_1
xeinv_passff eb_passff e_passff pcell_passff 0 sg13g2_inv_1
xlatch_passff d_passff e_passff eb_passff s_passff q_passff pcell_passff 0 passff_latch
xload_passff y_passff q_passff pload 0 sg13g2_inv_1

* piff
vbuf_piff pbuf_piff 0 {vdd}
vcell_piff pcell_piff 0 {vdd}
xdbuf_piff dbuf_piff dsrc pbuf_piff 0 sg13g2_buf_1
vdpin_piff dbuf_piff d_piff 0
xebuf_piff e_piff esrc pbuf_piff 0 sg13g2_buf_1
xeinv_piff eb_piff e_piff pcell_piff 0 sg13g2_inv_1
xlatch_piff d_piff e_piff eb_piff s_piff q_piff pcell_piff 0 piff_latch
xload_piff y_piff q_piff pload 0 sg13g2_inv_1

* aeff
vbuf_aeff pbuf_aeff 0 {vdd}
vcell_aeff pcell_aeff 0 {vdd}
xdbuf_aeff dbuf_aeff dsrc pbuf_aeff 0 sg13g2_buf_1
vdpin_aeff dbuf_aeff d_aeff 0
xebuf_aeff e_aeff esrc pbuf_aeff 0 sg13g2_buf_1
xeinv_aeff eb_aeff e_aeff pcell_aeff 0 sg13g2_inv_1
xlatch_aeff d_aeff e_aeff eb_aeff s_aeff q_aeff pcell_aeff 0 aeff_latch
xload_aeff y_aeff q_aeff pload 0 sg13g2_inv_1

* lvff
vbuf_lvff pbuf_lvff 0 {vdd}
vcell_lvff pcell_lvff 0 {vdd}
xdbuf_lvff dbuf_lvff dsrc pbuf_lvff 0 sg13g2_buf_1
vdpin_lvff dbuf_lvff d_lvff 0
xebuf_lvff e_lvff esrc pbuf_lvff 0 sg13g2_buf_1
xeinv_lvff eb_lvff e_lvff pcell_lvff 0 sg13g2_inv_1
xlatch_lvff d_lvff e_lvff eb_lvff s_lvff q_lvff pcell_lvff 0 lvff_latch
xload_lvff y_lvff q_lvff pload 0 sg13g2_inv_1

* nedff
vbuf_nedff pbuf_nedff 0 {vdd}
vcell_nedff pcell_nedff 0 {vdd}
xdbuf_nedff dbuf_nedff dsrc pbuf_nedff 0 sg13g2_buf_1
vdpin_nedff dbuf_nedff d_nedff 0
xebuf_nedff e_nedff esrc pbuf_nedff 0 sg13g2_buf_1
xeinv_nedff eb_nedff e_nedff pcell_nedff 0 sg13g2_inv_1
xlatch_nedff d_nedff e_nedff eb_nedff s_nedff q_nedff pcell_nedff 0 nedff_latch
xload_nedff y_nedff q_nedff pload 0 sg13g2_inv_1

* dlhq
vbuf_dlhq pbuf_dlhq 0 {vdd}
vcell_dlhq pcell_dlhq 0 {vdd}
xdbuf_dlhq dbuf_dlhq dsrc pbuf_dlhq 0 sg13g2_buf_1
vdpin_dlhq dbuf_dlhq d_dlhq 0
xebuf_dlhq e_dlhq esrc pbuf_dlhq 0 sg13g2_buf_1
xlatch_dlhq q_dlhq d_dlhq e_dlhq pcell_dlhq 0 sg13g2_dlhq_1
xload_dlhq y_dlhq q_dlhq pload 0 sg13g2_inv_1

* dlhrq
vbuf_dlhrq pbuf_dlhrq 0 {vdd}
vcell_dlhrq pcell_dlhrq 0 {vdd}
xdbuf_dlhrq dbuf_dlhrq dsrc pbuf_dlhrq 0 sg13g2_buf_1
vdpin_dlhrq dbuf_dlhrq d_dlhrq 0
xebuf_dlhrq e_dlhrq esrc pbuf_dlhrq 0 sg13g2_buf_1
xlatch_dlhrq q_dlhrq d_dlhrq e_dlhrq pcell_dlhrq pcell_dlhrq 0 sg13g2_dlhrq_1
xload_dlhrq y_dlhrq q_dlhrq pload 0 sg13g2_inv_1

* large steps between edges, see plexbit/sequences.py
.option trtol=1 xmu=0.45
.tran 20n 20212.5n

.meas tran supply_v find v(pload) at=2.5n
* tgff
.meas tran tgff_dq_rise trig v(d_tgff) val={vdd/2} td=205.625n rise=1 targ v(q_tgff) val={vdd/2} td=205.625n fall=1
.meas tran tgff_dq_fall trig v(d_tgff) val={vdd/2} td=208.125n fall=1 targ v(q_tgff) val={vdd/2} td=208.125n rise=1
.meas tran tgff_eq_write1 trig v(e_tgff) val={vdd/2} td=7.5n rise=1 targ v(q_tgff) val={vdd/2} td=7.5n fall=1
.meas tran tgff_eq_write0 trig v(e_tgff) val={vdd/2} td=10n rise=1 targ v(q_tgff) val={vdd/2} td=10n rise=1
.meas tran tgff_ibuf_nominal avg i(vbuf_tgff) from=4.125n to=44.125n
.meas tran tgff_icell_nominal avg i(vcell_tgff) from=4.125n to=44.125n
.meas tran tgff_ibuf_a0 avg i(vbuf_tgff) from=44.125n to=84.125n
.meas tran tgff_icell_a0 avg i(vcell_tgff) from=44.125n to=84.125n
.meas tran tgff_ibuf_a018 avg i(vbuf_tgff) from=84.125n to=124.125n
.meas tran tgff_icell_a018 avg i(vcell_tgff) from=84.125n to=124.125n
.meas tran tgff_ibuf_a05 avg i(vbuf_tgff) from=124.125n to=164.125n
.meas tran tgff_icell_a05 avg i(vcell_tgff) from=124.125n to=164.125n
.meas tran tgff_ibuf_a1 avg i(vbuf_tgff) from=164.125n to=204.125n
.meas tran tgff_icell_a1 avg i(vcell_tgff) from=164.125n to=204.125n
.meas tran tgff_icell_hold0 avg i(vcell_tgff) from=10110n to=10210n
.meas tran tgff_pdpin_hold0 avg par('v(d_tgff)*i(vdpin_tgff)') from=10110n to=10210n
.meas tran tgff_out_hold0 min v(q_tgff) from=10110n to=10210n
.meas tran tgff_s_hold0 avg v(s_tgff) from=10110n to=10210n
.meas tran tgff_icell_hold1 avg i(vcell_tgff) from=20112.5n to=20212.5n
.meas tran tgff_pdpin_hold1 avg par('v(d_tgff)*i(vdpin_tgff)') from=20112.5n to=20212.5n
.meas tran tgff_out_hold1 max v(q_tgff) from=20112.5n to=20212.5n
.meas tran tgff_s_hold1 avg v(s_tgff) from=20112.5n to=20212.5n
* passff
.meas tran passff_dq_rise trig v(d_passff) val={vdd/2} td=205.625n rise=1 targ v(q_passff) val={vdd/2} td=205.625n fall=1
.meas tran passff_dq_fall trig v(d_passff) val={vdd/2} td=208.125n fall=1 targ v(q_passff) val={vdd/2} td=208.125n rise=1
.meas tran passff_eq_write1 trig v(e_passff) val={vdd/2} td=7.5n rise=1 targ v(q_passff) val={vdd/2} td=7.5n fall=1
.meas tran passff_eq_write0 trig v(e_passff) val={vdd/2} td=10n rise=1 targ v(q_passff) val={vdd/2} td=10n rise=1
.meas tran passff_ibuf_nominal avg i(vbuf_passff) from=4.125n to=44.125n
.meas tran passff_icell_nominal avg i(vcell_passff) from=4.125n to=44.125n
.meas tran passff_ibuf_a0 avg i(vbuf_passff) from=44.125n to=84.125n
.meas tran passff_icell_a0 avg i(vcell_passff) from=44.125n to=84.125n
.meas tran passff_ibuf_a018 avg i(vbuf_passff) from=84.125n to=124.125n
.meas tran passff_icell_a018 avg i(vcell_passff) from=84.125n to=124.125n
.meas tran passff_ibuf_a05 avg i(vbuf_passff) from=124.125n to=164.125n
.meas tran passff_icell_a05 avg i(vcell_passff) from=124.125n to=164.125n
.meas tran passff_ibuf_a1 avg i(vbuf_passff) from=164.125n to=204.125n
.meas tran passff_icell_a1 avg i(vcell_passff) from=164.125n to=204.125n
.meas tran passff_icell_hold0 avg i(vcell_passff) from=10110n to=10210n
.meas tran passff_pdpin_hold0 avg par('v(d_passff)*i(vdpin_passff)') from=10110n to=10210n
.meas tran passff_out_hold0 min v(q_passff) from=10110n to=10210n
.meas tran passff_s_hold0 avg v(s_passff) from=10110n to=10210n
.meas tran passff_icell_hold1 avg i(vcell_passff) from=20112.5n to=20212.5n
.meas tran passff_pdpin_hold1 avg par('v(d_passff)*i(vdpin_passff)') from=20112.5n to=20212.5n
.meas tran passff_out_hold1 max v(q_passff) from=20112.5n to=20212.5n
.meas tran passff_s_hold1 avg v(s_passff) from=20112.5n to=20212.5n
* piff
.meas tran piff_dq_rise trig v(d_piff) val={vdd/2} td=205.625n rise=1 targ v(q_piff) val={vdd/2} td=205.625n fall=1
.meas tran piff_dq_fall trig v(d_piff) val={vdd/2} td=208.125n fall=1 targ v(q_piff) val={vdd/2} td=208.125n rise=1
.meas tran piff_eq_write1 trig v(e_piff) val={vdd/2} td=7.5n rise=1 targ v(q_piff) val={vdd/2} td=7.5n fall=1
.meas tran piff_eq_write0 trig v(e_piff) val={vdd/2} td=10n rise=1 targ v(q_piff) val={vdd/2} td=10n rise=1
.meas tran piff_ibuf_nominal avg i(vbuf_piff) from=4.125n to=44.125n
.meas tran piff_icell_nominal avg i(vcell_piff) from=4.125n to=44.125n
.meas tran piff_ibuf_a0 avg i(vbuf_piff) from=44.125n to=84.125n
.meas tran piff_icell_a0 avg i(vcell_piff) from=44.125n to=84.125n
.meas tran piff_ibuf_a018 avg i(vbuf_piff) from=84.125n to=124.125n
.meas tran piff_icell_a018 avg i(vcell_piff) from=84.125n to=124.125n
.meas tran piff_ibuf_a05 avg i(vbuf_piff) from=124.125n to=164.125n
.meas tran piff_icell_a05 avg i(vcell_piff) from=124.125n to=164.125n
.meas tran piff_ibuf_a1 avg i(vbuf_piff) from=164.125n to=204.125n
.meas tran piff_icell_a1 avg i(vcell_piff) from=164.125n to=204.125n
.meas tran piff_icell_hold0 avg i(vcell_piff) from=10110n to=10210n
.meas tran piff_pdpin_hold0 avg par('v(d_piff)*i(vdpin_piff)') from=10110n to=10210n
.meas tran piff_out_hold0 min v(q_piff) from=10110n to=10210n
.meas tran piff_s_hold0 avg v(s_piff) from=10110n to=10210n
.meas tran piff_icell_hold1 avg i(vcell_piff) from=20112.5n to=20212.5n
.meas tran piff_pdpin_hold1 avg par('v(d_piff)*i(vdpin_piff)') from=20112.5n to=20212.5n
.meas tran piff_out_hold1 max v(q_piff) from=20112.5n to=20212.5n
.meas tran piff_s_hold1 avg v(s_piff) from=20112.5n to=20212.5n
* aeff
.meas tran aeff_dq_rise trig v(d_aeff) val={vdd/2} td=205.625n rise=1 targ v(q_aeff) val={vdd/2} td=205.625n fall=1
.meas tran aeff_dq_fall trig v(d_aeff) val={vdd/2} td=208.125n fall=1 targ v(q_aeff) val={vdd/2} td=208.125n rise=1
.meas tran aeff_eq_write1 trig v(e_aeff) val={vdd/2} td=7.5n rise=1 targ v(q_aeff) val={vdd/2} td=7.5n fall=1
.meas tran aeff_eq_write0 trig v(e_aeff) val={vdd/2} td=10n rise=1 targ v(q_aeff) val={vdd/2} td=10n rise=1
.meas tran aeff_ibuf_nominal avg i(vbuf_aeff) from=4.125n to=44.125n
.meas tran aeff_icell_nominal avg i(vcell_aeff) from=4.125n to=44.125n
.meas tran aeff_ibuf_a0 avg i(vbuf_aeff) from=44.125n to=84.125n
.meas tran aeff_icell_a0 avg i(vcell_aeff) from=44.125n to=84.125n
.meas tran aeff_ibuf_a018 avg i(vbuf_aeff) from=84.125n to=124.125n
.meas tran aeff_icell_a018 avg i(vcell_aeff) from=84.125n to=124.125n
.meas tran aeff_ibuf_a05 avg i(vbuf_aeff) from=124.125n to=164.125n
.meas tran aeff_icell_a05 avg i(vcell_aeff) from=124.125n to=164.125n
.meas tran aeff_ibuf_a1 avg i(vbuf_aeff) from=164.125n to=204.125n
.meas tran aeff_icell_a1 avg i(vcell_aeff) from=164.125n to=204.125n
.meas tran aeff_icell_hold0 avg i(vcell_aeff) from=10110n to=10210n
.meas tran aeff_pdpin_hold0 avg par('v(d_aeff)*i(vdpin_aeff)') from=10110n to=10210n
.meas tran aeff_out_hold0 min v(q_aeff) from=10110n to=10210n
.meas tran aeff_s_hold0 avg v(s_aeff) from=10110n to=10210n
.meas tran aeff_icell_hold1 avg i(vcell_aeff) from=20112.5n to=20212.5n
.meas tran aeff_pdpin_hold1 avg par('v(d_aeff)*i(vdpin_aeff)') from=20112.5n to=20212.5n
.meas tran aeff_out_hold1 max v(q_aeff) from=20112.5n to=20212.5n
.meas tran aeff_s_hold1 avg v(s_aeff) from=20112.5n to=20212.5n
* lvff
.meas tran lvff_dq_rise trig v(d_lvff) val={vdd/2} td=205.625n rise=1 targ v(q_lvff) val={vdd/2} td=205.625n fall=1
.meas tran lvff_dq_fall trig v(d_lvff) val={vdd/2} td=208.125n fall=1 targ v(q_lvff) val={vdd/2} td=208.125n rise=1
.meas tran lvff_eq_write1 trig v(e_lvff) val={vdd/2} td=7.5n rise=1 targ v(q_lvff) val={vdd/2} td=7.5n fall=1
.meas tran lvff_eq_write0 trig v(e_lvff) val={vdd/2} td=10n rise=1 targ v(q_lvff) val={vdd/2} td=10n rise=1
.meas tran lvff_ibuf_nominal avg i(vbuf_lvff) from=4.125n to=44.125n
.meas tran lvff_icell_nominal avg i(vcell_lvff) from=4.125n to=44.125n
.meas tran lvff_ibuf_a0 avg i(vbuf_lvff) from=44.125n to=84.125n
.meas tran lvff_icell_a0 avg i(vcell_lvff) from=44.125n to=84.125n
.meas tran lvff_ibuf_a018 avg i(vbuf_lvff) from=84.125n to=124.125n
.meas tran lvff_icell_a018 avg i(vcell_lvff) from=84.125n to=124.125n
.meas tran lvff_ibuf_a05 avg i(vbuf_lvff) from=124.125n to=164.125n
.meas tran lvff_icell_a05 avg i(vcell_lvff) from=124.125n to=164.125n
.meas tran lvff_ibuf_a1 avg i(vbuf_lvff) from=164.125n to=204.125n
.meas tran lvff_icell_a1 avg i(vcell_lvff) from=164.125n to=204.125n
.meas tran lvff_icell_hold0 avg i(vcell_lvff) from=10110n to=10210n
.meas tran lvff_pdpin_hold0 avg par('v(d_lvff)*i(vdpin_lvff)') from=10110n to=10210n
.meas tran lvff_out_hold0 min v(q_lvff) from=10110n to=10210n
.meas tran lvff_s_hold0 avg v(s_lvff) from=10110n to=10210n
.meas tran lvff_icell_hold1 avg i(vcell_lvff) from=20112.5n to=20212.5n
.meas tran lvff_pdpin_hold1 avg par('v(d_lvff)*i(vdpin_lvff)') from=20112.5n to=20212.5n
.meas tran lvff_out_hold1 max v(q_lvff) from=20112.5n to=20212.5n
.meas tran lvff_s_hold1 avg v(s_lvff) from=20112.5n to=20212.5n
* nedff
.meas tran nedff_dq_rise trig v(d_nedff) val={vdd/2} td=205.625n rise=1 targ v(q_nedff) val={vdd/2} td=205.625n fall=1
.meas tran nedff_dq_fall trig v(d_nedff) val={vdd/2} td=208.125n fall=1 targ v(q_nedff) val={vdd/2} td=208.125n rise=1
.meas tran nedff_eq_write1 trig v(e_nedff) val={vdd/2} td=7.5n rise=1 targ v(q_nedff) val={vdd/2} td=7.5n fall=1
.meas tran nedff_eq_write0 trig v(e_nedff) val={vdd/2} td=10n rise=1 targ v(q_nedff) val={vdd/2} td=10n rise=1
.meas tran nedff_ibuf_nominal avg i(vbuf_nedff) from=4.125n to=44.125n
.meas tran nedff_icell_nominal avg i(vcell_nedff) from=4.125n to=44.125n
.meas tran nedff_ibuf_a0 avg i(vbuf_nedff) from=44.125n to=84.125n
.meas tran nedff_icell_a0 avg i(vcell_nedff) from=44.125n to=84.125n
.meas tran nedff_ibuf_a018 avg i(vbuf_nedff) from=84.125n to=124.125n
.meas tran nedff_icell_a018 avg i(vcell_nedff) from=84.125n to=124.125n
.meas tran nedff_ibuf_a05 avg i(vbuf_nedff) from=124.125n to=164.125n
.meas tran nedff_icell_a05 avg i(vcell_nedff) from=124.125n to=164.125n
.meas tran nedff_ibuf_a1 avg i(vbuf_nedff) from=164.125n to=204.125n
.meas tran nedff_icell_a1 avg i(vcell_nedff) from=164.125n to=204.125n
.meas tran nedff_icell_hold0 avg i(vcell_nedff) from=10110n to=10210n
.meas tran nedff_pdpin_hold0 avg par('v(d_nedff)*i(vdpin_nedff)') from=10110n to=10210n
.meas tran nedff_out_hold0 min v(q_nedff) from=10110n to=10210n
.meas tran nedff_s_hold0 avg v(s_nedff) from=10110n to=10210n
.meas tran nedff_icell_hold1 avg i(vcell_nedff) from=20112.5n to=20212.5n
.meas tran nedff_pdpin_hold1 avg par('v(d_nedff)*i(vdpin_nedff)') from=20112.5n to=20212.5n
.meas tran nedff_out_hold1 max v(q_nedff) from=20112.5n to=20212.5n
.meas tran nedff_s_hold1 avg v(s_nedff) from=20112.5n to=20212.5n
* dlhq
.meas tran dlhq_dq_rise trig v(d_dlhq) val={vdd/2} td=205.625n rise=1 targ v(q_dlhq) val={vdd/2} td=205.625n rise=1
.meas tran dlhq_dq_fall trig v(d_dlhq) val={vdd/2} td=208.125n fall=1 targ v(q_dlhq) val={vdd/2} td=208.125n fall=1
.meas tran dlhq_eq_write1 trig v(e_dlhq) val={vdd/2} td=7.5n rise=1 targ v(q_dlhq) val={vdd/2} td=7.5n rise=1
.meas tran dlhq_eq_write0 trig v(e_dlhq) val={vdd/2} td=10n rise=1 targ v(q_dlhq) val={vdd/2} td=10n fall=1
.meas tran dlhq_ibuf_nominal avg i(vbuf_dlhq) from=4.125n to=44.125n
.meas tran dlhq_icell_nominal avg i(vcell_dlhq) from=4.125n to=44.125n
.meas tran dlhq_ibuf_a0 avg i(vbuf_dlhq) from=44.125n to=84.125n
.meas tran dlhq_icell_a0 avg i(vcell_dlhq) from=44.125n to=84.125n
.meas tran dlhq_ibuf_a018 avg i(vbuf_dlhq) from=84.125n to=124.125n
.meas tran dlhq_icell_a018 avg i(vcell_dlhq) from=84.125n to=124.125n
.meas tran dlhq_ibuf_a05 avg i(vbuf_dlhq) from=124.125n to=164.125n
.meas tran dlhq_icell_a05 avg i(vcell_dlhq) from=124.125n to=164.125n
.meas tran dlhq_ibuf_a1 avg i(vbuf_dlhq) from=164.125n to=204.125n
.meas tran dlhq_icell_a1 avg i(vcell_dlhq) from=164.125n to=204.125n
.meas tran dlhq_icell_hold0 avg i(vcell_dlhq) from=10110n to=10210n
.meas tran dlhq_pdpin_hold0 avg par('v(d_dlhq)*i(vdpin_dlhq)') from=10110n to=10210n
.meas tran dlhq_out_hold0 max v(q_dlhq) from=10110n to=10210n
.meas tran dlhq_icell_hold1 avg i(vcell_dlhq) from=20112.5n to=20212.5n
.meas tran dlhq_pdpin_hold1 avg par('v(d_dlhq)*i(vdpin_dlhq)') from=20112.5n to=20212.5n
.meas tran dlhq_out_hold1 min v(q_dlhq) from=20112.5n to=20212.5n
* dlhrq
.meas tran dlhrq_dq_rise trig v(d_dlhrq) val={vdd/2} td=205.625n rise=1 targ v(q_dlhrq) val={vdd/2} td=205.625n rise=1
.meas tran dlhrq_dq_fall trig v(d_dlhrq) val={vdd/2} td=208.125n fall=1 targ v(q_dlhrq) val={vdd/2} td=208.125n fall=1
.meas tran dlhrq_eq_write1 trig v(e_dlhrq) val={vdd/2} td=7.5n rise=1 targ v(q_dlhrq) val={vdd/2} td=7.5n rise=1
.meas tran dlhrq_eq_write0 trig v(e_dlhrq) val={vdd/2} td=10n rise=1 targ v(q_dlhrq) val={vdd/2} td=10n fall=1
.meas tran dlhrq_ibuf_nominal avg i(vbuf_dlhrq) from=4.125n to=44.125n
.meas tran dlhrq_icell_nominal avg i(vcell_dlhrq) from=4.125n to=44.125n
.meas tran dlhrq_ibuf_a0 avg i(vbuf_dlhrq) from=44.125n to=84.125n
.meas tran dlhrq_icell_a0 avg i(vcell_dlhrq) from=44.125n to=84.125n
.meas tran dlhrq_ibuf_a018 avg i(vbuf_dlhrq) from=84.125n to=124.125n
.meas tran dlhrq_icell_a018 avg i(vcell_dlhrq) from=84.125n to=124.125n
.meas tran dlhrq_ibuf_a05 avg i(vbuf_dlhrq) from=124.125n to=164.125n
.meas tran dlhrq_icell_a05 avg i(vcell_dlhrq) from=124.125n to=164.125n
.meas tran dlhrq_ibuf_a1 avg i(vbuf_dlhrq) from=164.125n to=204.125n
.meas tran dlhrq_icell_a1 avg i(vcell_dlhrq) from=164.125n to=204.125n
.meas tran dlhrq_icell_hold0 avg i(vcell_dlhrq) from=10110n to=10210n
.meas tran dlhrq_pdpin_hold0 avg par('v(d_dlhrq)*i(vdpin_dlhrq)') from=10110n to=10210n
.meas tran dlhrq_out_hold0 max v(q_dlhrq) from=10110n to=10210n
.meas tran dlhrq_icell_hold1 avg i(vcell_dlhrq) from=20112.5n to=20212.5n
.meas tran dlhrq_pdpin_hold1 avg par('v(d_dlhrq)*i(vdpin_dlhrq)') from=20112.5n to=20212.5n
.meas tran dlhrq_out_hold1 min v(q_dlhrq) from=20112.5n to=20212.5n
.end
