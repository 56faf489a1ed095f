* Clock receive chain into real delay lines at every tap of the distribution wire
.include ../../build/corners/tt.spice
.param wire_scale=1
.param cwire={0.15f*cap_scale*wire_scale}
.include ../../tests/standins/channel_provisional.sp
.include ../../analog/preamp.sp
.include ../../analog/limiter.sp
.include ../../analog/clock_buffer.sp
.include ../../analog/clock_wire.sp
.include ../../analog/rx_divider.sp
.include ../../analog/levels/rx_clock.sp

* TX current, 1010
* One trapezoid a bit, +-8 mA, 35 ps at half height with 10 ps edges, centred at 50 ps + k*100 ps.
* A positive pulse flows from tx_a to tx_b.
Ione tx_b tx_a PULSE(0 8m 27.5p 10p 10p 25p 200p)
Izero tx_a tx_b PULSE(0 8m 127.5p 10p 10p 25p 200p)
Rtxa tx_a 0 10k
Rtxb tx_b 0 10k

* quiet aggressors, their drivers low-side on
Xch tx_a tx_b rx_a rx_b ag1 ag1 ag2 ag2 0 channel_provisional
Rag1 ag1 0 1
Rag2 ag2 0 1

* clock receiver on its own supply
* ngspice finds no operating point for this deck, so the supplies ramp from zero and the
* slow self-biased nodes start at mid-supply. The limiter bias takes about 7 ns to settle
* at ss, so every figure comes from the last 2 ns.
Vrx vrx 0 PWL(0 0 50p {vdd})
Xrx rx_a rx_b word_ck word_ckb l1 l2 l3 l4 r1 r2 r3 r4 vrx 0 rx_clock
Cword word_ck 0 {2f*cap_scale}
Cwordb word_ckb 0 {2f*cap_scale}

* tap loads
* One delay line at every tap, code 0 with every active-low enable high (the input stage does
* not depend on the code).
.include ../../analog/delay_line.sp
.include ../../analog/delay_input.sp
Vload vload 0 PWL(0 0 50p {vdd})
Xl1 l1 vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload 0
+ 0 0 0 dl1 dl1b vload 0 delay_line
Xl2 l2 vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload 0
+ 0 0 0 dl2 dl2b vload 0 delay_line
Xl3 l3 vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload 0
+ 0 0 0 dl3 dl3b vload 0 delay_line
Xl4 l4 vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload 0
+ 0 0 0 dl4 dl4b vload 0 delay_line
Xr1 r1 vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload 0
+ 0 0 0 dr1 dr1b vload 0 delay_line
Xr2 r2 vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload 0
+ 0 0 0 dr2 dr2b vload 0 delay_line
Xr3 r3 vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload 0
+ 0 0 0 dr3 dr3b vload 0 delay_line
Xr4 r4 vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload
+ vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload vload 0
+ 0 0 0 dr4 dr4b vload 0 delay_line

.ic v(xrx.xlimiter.fp)={vdd/2} v(xrx.xlimiter.fn)={vdd/2} v(xrx.xlimiter.x1p)={vdd/2} v(xrx.xlimiter.x1n)={vdd/2}
.ic v(xrx.xlimiter.y1p)={vdd/2} v(xrx.xlimiter.y1n)={vdd/2} v(xrx.pre_p)={vdd/2} v(xrx.pre_n)={vdd/2}
.ic v(rx_a)={vdd/2} v(rx_b)={vdd/2}

.control
tran 0.5p 9050p uic
let vs = v(vrx)[length(time)-1]
let v20 = 0.2*vs
let v50 = 0.5*vs
let v80 = 0.8*vs

* edge count over the last ten periods (7050 ps to 9050 ps)
* A clean edge crosses 20, 50 and 80 % once each, so a runt shows as unequal counts.
let n = length(time)
let late = time[1,n-1] ge 7050p
let c20 = v(r4) gt v20
let c50 = v(r4) gt v50
let c80 = v(r4) gt v80
let e20 = abs(c20[1,n-1] - c20[0,n-2]) * late
let e50 = abs(c50[1,n-1] - c50[0,n-2]) * late
let e80 = abs(c80[1,n-1] - c80[0,n-2]) * late
let edges_20 = mean(e20) * length(e20)
let edges_50 = mean(e50) * length(e50)
let edges_80 = mean(e80) * length(e80)
echo "far-end crossings at 20/50/80 % in ten periods (20 expected): $&edges_20 $&edges_50 $&edges_80"

* far-end edges after the positive pulse centred at 8050 ps
meas tran far_rise TRIG v(r4) VAL=$&v20 RISE=1 TD=8050p TARG v(r4) VAL=$&v80 RISE=1 TD=8050p
meas tran far_fall TRIG v(r4) VAL=$&v80 FALL=1 TD=8150p TARG v(r4) VAL=$&v20 FALL=1 TD=8150p
meas tran t_rise1 WHEN v(r4)=$&v50 RISE=1 TD=8050p
meas tran t_fall1 WHEN v(r4)=$&v50 FALL=1 TD=8050p
meas tran t_rise2 WHEN v(r4)=$&v50 RISE=2 TD=8050p
meas tran t_fall2 WHEN v(r4)=$&v50 FALL=2 TD=8050p
meas tran left_rise WHEN v(l4)=$&v50 RISE=1 TD=8050p
meas tran centre_rise WHEN v(xrx.centre)=$&v50 RISE=1 TD=8050p
meas tran rx_current AVG i(Vrx) FROM=7050p TO=9050p
meas tran word_rise1 WHEN v(word_ck)=$&v50 RISE=1 TD=3000p
meas tran word_rise2 WHEN v(word_ck)=$&v50 RISE=2 TD=3000p
meas tran word_rise3 WHEN v(word_ck)=$&v50 RISE=3 TD=3000p

let period_ps = (t_rise2 - t_rise1) * 1e12
* a fall that precedes its rise (delay over half a period) is moved on by one period
let period = t_rise2 - t_rise1
let high1 = t_fall1 - t_rise1
let high1 = high1 + period * (high1 lt 0)
let high2 = t_fall2 - t_rise2
let high2 = high2 + period * (high2 lt 0)
let high_ps = (high1 + high2) * 0.5e12
let dcd_ps = abs(high_ps - period_ps / 2)
let delay_ps = (t_rise1 - 8050p) * 1e12
let word_period_ps = (word_rise2 - word_rise1) * 1e12
let word_period2_ps = (word_rise3 - word_rise2) * 1e12
let skew_ps = (left_rise - t_rise1) * 1e12
let wire_ps = (t_rise1 - centre_rise) * 1e12
let rise_ps = far_rise * 1e12
let fall_ps = far_fall * 1e12
let rx_ma = -rx_current * 1e3
echo "far_rise_ps = $&rise_ps"
echo "far_fall_ps = $&fall_ps"
echo "period_ps = $&period_ps"
echo "high_ps = $&high_ps"
echo "dcd_ps = $&dcd_ps"
echo "tx_to_far_delay_ps = $&delay_ps"
echo "centre_to_far_ps = $&wire_ps"
echo "left_right_skew_ps = $&skew_ps"
echo "rx_supply_ma = $&rx_ma"
echo "word_periods_ps = $&word_period_ps $&word_period2_ps"
.endc
.end
