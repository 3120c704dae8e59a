* px_rdrv_1 against sg13g2_einvn_2: Z capacitance off, and A-to-Z delay on an eight-row bitline
*
* Off capacitance: each driver is held off (px_rdrv_1 RE = 0, RE_B = 1; sg13g2_einvn_2 TE_B = 1) with
* A at 0 and at 1, and a source ramps Z from 0 to vdd and back in 1 ns; the charge from the source
* over each ramp, over the swing, is the capacitance.
*
* Bitline: one enabled driver, seven idle drivers of the same cell (A held at 0, or at 1), 60 um of
* Metal2 in eight 7.5 um segments, one per row, and one sg13g2_inv_1 as the sense load at the far
* end. The delay runs from A at the driver's pin to Z at the far end, both at vdd/2. A third
* bitline of each cell has its idle inputs mixed (four at 0, three at 1), printed beside the row.
* Every input comes through sg13g2_buf_1 from an ideal source.
*
* Metal2, from the SG13G2 standard-cell technology LEF, LAYER Metal2, at its WIDTH of 0.20 um:
* RESISTANCE RPERSQ 0.103 ohm gives 0.515 ohm/um; CAPACITANCE CPERSQDIST 1.81e-5 pF/um2 over the
* width, plus EDGECAPACITANCE 4.47e-5 pF/um on each edge, gives 0.0930 fF/um.
.param rm2 = 0.515
.param cm2 = 0.0930f
.param seg = 7.5
.param period = 5n

.subckt m2seg a b
r1 a b {rm2*seg}
c1 a 0 {cm2*seg/2}
c2 b 0 {cm2*seg/2}
.ends m2seg

.subckt bitline z0 z1 z2 z3 z4 z5 z6 z7 z8
x1 z0 z1 m2seg
x2 z1 z2 m2seg
x3 z2 z3 m2seg
x4 z3 z4 m2seg
x5 z4 z5 m2seg
x6 z5 z6 m2seg
x7 z6 z7 m2seg
x8 z7 z8 m2seg
.ends bitline

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vsrc src 0 pulse(0 {vdd} 1n 100p 100p {period/2 - 100p} {period})

* levels and enables, each through its own sg13g2_buf_1
xbhi bhi hi vdd 0 sg13g2_buf_1
xblo blo lo vdd 0 sg13g2_buf_1

* off capacitance, charge over swing
xr0 blo blo bhi zr0 vdd 0 px_rdrv_1
vzr0 zr0 0 pwl(0 0 1n 0 2n {vdd} 4n {vdd} 5n 0)
xr1 bhi blo bhi zr1 vdd 0 px_rdrv_1
vzr1 zr1 0 pwl(0 0 1n 0 2n {vdd} 4n {vdd} 5n 0)
xk0 zk0 blo bhi vdd 0 sg13g2_einvn_2
vzk0 zk0 0 pwl(0 0 1n 0 2n {vdd} 4n {vdd} 5n 0)
xk1 zk1 bhi bhi vdd 0 sg13g2_einvn_2
vzk1 zk1 0 pwl(0 0 1n 0 2n {vdd} 4n {vdd} 5n 0)

* bitline of px_rdrv_1, idle drivers with A = 0
xar0 ar0 src vdd 0 sg13g2_buf_1
xdr0 ar0 bhi blo r0z0 vdd 0 px_rdrv_1
xwr0 r0z0 r0z1 r0z2 r0z3 r0z4 r0z5 r0z6 r0z7 r0z8 bitline
xir0_1 blo blo bhi r0z1 vdd 0 px_rdrv_1
xir0_2 blo blo bhi r0z2 vdd 0 px_rdrv_1
xir0_3 blo blo bhi r0z3 vdd 0 px_rdrv_1
xir0_4 blo blo bhi r0z4 vdd 0 px_rdrv_1
xir0_5 blo blo bhi r0z5 vdd 0 px_rdrv_1
xir0_6 blo blo bhi r0z6 vdd 0 px_rdrv_1
xir0_7 blo blo bhi r0z7 vdd 0 px_rdrv_1
xsr0 sr0 r0z8 vdd 0 sg13g2_inv_1

* bitline of px_rdrv_1, idle drivers with A = 1
xar1 ar1 src vdd 0 sg13g2_buf_1
xdr1 ar1 bhi blo r1z0 vdd 0 px_rdrv_1
xwr1 r1z0 r1z1 r1z2 r1z3 r1z4 r1z5 r1z6 r1z7 r1z8 bitline
xir1_1 bhi blo bhi r1z1 vdd 0 px_rdrv_1
xir1_2 bhi blo bhi r1z2 vdd 0 px_rdrv_1
xir1_3 bhi blo bhi r1z3 vdd 0 px_rdrv_1
xir1_4 bhi blo bhi r1z4 vdd 0 px_rdrv_1
xir1_5 bhi blo bhi r1z5 vdd 0 px_rdrv_1
xir1_6 bhi blo bhi r1z6 vdd 0 px_rdrv_1
xir1_7 bhi blo bhi r1z7 vdd 0 px_rdrv_1
xsr1 sr1 r1z8 vdd 0 sg13g2_inv_1

* bitline of sg13g2_einvn_2, idle drivers with A = 0
xak0 ak0 src vdd 0 sg13g2_buf_1
xdk0 k0z0 ak0 blo vdd 0 sg13g2_einvn_2
xwk0 k0z0 k0z1 k0z2 k0z3 k0z4 k0z5 k0z6 k0z7 k0z8 bitline
xik0_1 k0z1 blo bhi vdd 0 sg13g2_einvn_2
xik0_2 k0z2 blo bhi vdd 0 sg13g2_einvn_2
xik0_3 k0z3 blo bhi vdd 0 sg13g2_einvn_2
xik0_4 k0z4 blo bhi vdd 0 sg13g2_einvn_2
xik0_5 k0z5 blo bhi vdd 0 sg13g2_einvn_2
xik0_6 k0z6 blo bhi vdd 0 sg13g2_einvn_2
xik0_7 k0z7 blo bhi vdd 0 sg13g2_einvn_2
xsk0 sk0 k0z8 vdd 0 sg13g2_inv_1

* bitline of sg13g2_einvn_2, idle drivers with A = 1
xak1 ak1 src vdd 0 sg13g2_buf_1
xdk1 k1z0 ak1 blo vdd 0 sg13g2_einvn_2
xwk1 k1z0 k1z1 k1z2 k1z3 k1z4 k1z5 k1z6 k1z7 k1z8 bitline
xik1_1 k1z1 bhi bhi vdd 0 sg13g2_einvn_2
xik1_2 k1z2 bhi bhi vdd 0 sg13g2_einvn_2
xik1_3 k1z3 bhi bhi vdd 0 sg13g2_einvn_2
xik1_4 k1z4 bhi bhi vdd 0 sg13g2_einvn_2
xik1_5 k1z5 bhi bhi vdd 0 sg13g2_einvn_2
xik1_6 k1z6 bhi bhi vdd 0 sg13g2_einvn_2
xik1_7 k1z7 bhi bhi vdd 0 sg13g2_einvn_2
xsk1 sk1 k1z8 vdd 0 sg13g2_inv_1

* bitline of px_rdrv_1, idle drivers mixed: A = 0 in rows 1 to 4, A = 1 in rows 5 to 7
xarm arm src vdd 0 sg13g2_buf_1
xdrm arm bhi blo rmz0 vdd 0 px_rdrv_1
xwrm rmz0 rmz1 rmz2 rmz3 rmz4 rmz5 rmz6 rmz7 rmz8 bitline
xirm_1 blo blo bhi rmz1 vdd 0 px_rdrv_1
xirm_2 blo blo bhi rmz2 vdd 0 px_rdrv_1
xirm_3 blo blo bhi rmz3 vdd 0 px_rdrv_1
xirm_4 blo blo bhi rmz4 vdd 0 px_rdrv_1
xirm_5 bhi blo bhi rmz5 vdd 0 px_rdrv_1
xirm_6 bhi blo bhi rmz6 vdd 0 px_rdrv_1
xirm_7 bhi blo bhi rmz7 vdd 0 px_rdrv_1
xsrm srm rmz8 vdd 0 sg13g2_inv_1

* bitline of sg13g2_einvn_2, idle drivers mixed: A = 0 in rows 1 to 4, A = 1 in rows 5 to 7
xakm akm src vdd 0 sg13g2_buf_1
xdkm kmz0 akm blo vdd 0 sg13g2_einvn_2
xwkm kmz0 kmz1 kmz2 kmz3 kmz4 kmz5 kmz6 kmz7 kmz8 bitline
xikm_1 kmz1 blo bhi vdd 0 sg13g2_einvn_2
xikm_2 kmz2 blo bhi vdd 0 sg13g2_einvn_2
xikm_3 kmz3 blo bhi vdd 0 sg13g2_einvn_2
xikm_4 kmz4 blo bhi vdd 0 sg13g2_einvn_2
xikm_5 kmz5 bhi bhi vdd 0 sg13g2_einvn_2
xikm_6 kmz6 bhi bhi vdd 0 sg13g2_einvn_2
xikm_7 kmz7 bhi bhi vdd 0 sg13g2_einvn_2
xskm skm kmz8 vdd 0 sg13g2_inv_1

.tran 10p {1n + 2*period}

* charge of each ramp, C
.meas tran q_r0_rise integ i(vzr0) from=0.9n to=3n
.meas tran q_r0_fall integ i(vzr0) from=3.9n to=6n
.meas tran q_r1_rise integ i(vzr1) from=0.9n to=3n
.meas tran q_r1_fall integ i(vzr1) from=3.9n to=6n
.meas tran q_k0_rise integ i(vzk0) from=0.9n to=3n
.meas tran q_k0_fall integ i(vzk0) from=3.9n to=6n
.meas tran q_k1_rise integ i(vzk1) from=0.9n to=3n
.meas tran q_k1_fall integ i(vzk1) from=3.9n to=6n

* A at the driver's pin to Z at the far end, second cycle
.meas tran t_r0_zfall trig v(ar0) val={vdd/2} rise=2 targ v(r0z8) val={vdd/2} fall=2
.meas tran t_r0_zrise trig v(ar0) val={vdd/2} fall=2 targ v(r0z8) val={vdd/2} rise=2
.meas tran t_r1_zfall trig v(ar1) val={vdd/2} rise=2 targ v(r1z8) val={vdd/2} fall=2
.meas tran t_r1_zrise trig v(ar1) val={vdd/2} fall=2 targ v(r1z8) val={vdd/2} rise=2
.meas tran t_k0_zfall trig v(ak0) val={vdd/2} rise=2 targ v(k0z8) val={vdd/2} fall=2
.meas tran t_k0_zrise trig v(ak0) val={vdd/2} fall=2 targ v(k0z8) val={vdd/2} rise=2
.meas tran t_k1_zfall trig v(ak1) val={vdd/2} rise=2 targ v(k1z8) val={vdd/2} fall=2
.meas tran t_k1_zrise trig v(ak1) val={vdd/2} fall=2 targ v(k1z8) val={vdd/2} rise=2
.meas tran t_rm_zfall trig v(arm) val={vdd/2} rise=2 targ v(rmz8) val={vdd/2} fall=2
.meas tran t_rm_zrise trig v(arm) val={vdd/2} fall=2 targ v(rmz8) val={vdd/2} rise=2
.meas tran t_km_zfall trig v(akm) val={vdd/2} rise=2 targ v(kmz8) val={vdd/2} fall=2
.meas tran t_km_zrise trig v(akm) val={vdd/2} fall=2 targ v(kmz8) val={vdd/2} rise=2
.meas tran supply_v find v(vdd) at=1n
.end
