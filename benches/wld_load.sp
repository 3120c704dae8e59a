* px_wld_2 driving about 12 fF on each of WL and WL_B, input from sg13g2_buf_1
.param cphase = 12f
.param period = 2.5n

vdd vdd 0 {vdd}
vsrc src 0 pulse(0 {vdd} 1n 100p 100p {period/2 - 100p} {period})
xbuf a src vdd 0 sg13g2_buf_1
xdut a wl wl_b vdd 0 px_wld_2
cwl wl 0 {cphase}
cwlb wl_b 0 {cphase}

.tran 1p {1n + 2*period}

* delays from A at the driver's output, second cycle
.meas tran t_wl_rise trig v(a) val={vdd/2} rise=2 targ v(wl) val={vdd/2} rise=2
.meas tran t_wl_fall trig v(a) val={vdd/2} fall=2 targ v(wl) val={vdd/2} fall=2
.meas tran t_wlb_fall trig v(a) val={vdd/2} rise=2 targ v(wl_b) val={vdd/2} fall=2
.meas tran t_wlb_rise trig v(a) val={vdd/2} fall=2 targ v(wl_b) val={vdd/2} rise=2

* 20 to 80 percent output edges
.meas tran s_wl_rise trig v(wl) val={0.2*vdd} rise=2 targ v(wl) val={0.8*vdd} rise=2
.meas tran s_wl_fall trig v(wl) val={0.8*vdd} fall=2 targ v(wl) val={0.2*vdd} fall=2
.meas tran s_wlb_rise trig v(wl_b) val={0.2*vdd} rise=2 targ v(wl_b) val={0.8*vdd} rise=2
.meas tran s_wlb_fall trig v(wl_b) val={0.8*vdd} fall=2 targ v(wl_b) val={0.2*vdd} fall=2

.meas tran wl_delay_ps param='max(t_wl_rise, t_wl_fall)*1e12'
.meas tran wlb_delay_ps param='max(t_wlb_rise, t_wlb_fall)*1e12'
.meas tran slew_ps param='max(max(s_wl_rise, s_wl_fall), max(s_wlb_rise, s_wlb_fall))*1e12'
.meas tran skew_ps param='max(abs(t_wl_rise - t_wlb_fall), abs(t_wl_fall - t_wlb_rise))*1e12'
.end
