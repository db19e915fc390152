Balance of the clock inverter and buffer at an input transition of 100 ps and a load of n times 10 fF

* a straight ramp whose 20 to 80 % time is 100 ps
.param ramp={0.1n / 0.6}

vdd vdd 0 {vdd}
va a 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd} 2.2n {vdd} {2.2n + ramp} 0)

xinv6 y6 a vdd 0 CKINV_X6
cinv6 y6 0 60f
xbuf8 x8 a vdd 0 CKBUF_X8
cbuf8 x8 0 80f

.tran 10p 4.2n

.meas tran ckinv_x6_fall_s trig v(a) val={vdd / 2} rise=1 targ v(y6) val={vdd / 2} fall=1
.meas tran ckinv_x6_rise_s trig v(a) val={vdd / 2} fall=1 targ v(y6) val={vdd / 2} rise=1
.meas tran ckinv_x6_fall_ps param='ckinv_x6_fall_s * 1e12'
.meas tran ckinv_x6_rise_ps param='ckinv_x6_rise_s * 1e12'
.meas tran ckinv_x6_dcd_ps param='abs(ckinv_x6_rise_s - ckinv_x6_fall_s) * 1e12'

.meas tran ckbuf_x8_rise_s trig v(a) val={vdd / 2} rise=1 targ v(x8) val={vdd / 2} rise=1
.meas tran ckbuf_x8_fall_s trig v(a) val={vdd / 2} fall=1 targ v(x8) val={vdd / 2} fall=1
.meas tran ckbuf_x8_rise_ps param='ckbuf_x8_rise_s * 1e12'
.meas tran ckbuf_x8_fall_ps param='ckbuf_x8_fall_s * 1e12'
.meas tran ckbuf_x8_dcd_ps param='abs(ckbuf_x8_rise_s - ckbuf_x8_fall_s) * 1e12'

.end
