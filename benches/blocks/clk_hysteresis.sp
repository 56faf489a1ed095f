* Limiter hysteresis: differential input steps after a fresh edge and after a long idle
.include ../../build/corners/ss.spice
.param wire_scale=1
.param cwire={0.15f*cap_scale*wire_scale}
.include ../../analog/limiter.sp
.include ../../analog/clock_buffer.sp

.param step=4m
.param sign=1
.param idle=100p
.param preset=150m
.param code=0
.param vcm=0.35

* stimulus
* Two 20 ps lobes of opposite sign leave the limiter in the state opposite to sign,
* with its last edge fresh. After the idle time a 15 ps step of sign*step is applied
* and held, and ck is read 400 ps later.
Vd sd 0 PWL(0 0 90p 0 100p {sign*preset} 110p 0 190p 0 200p {-sign*preset} 210p 0
+ {200p+idle} 0 {215p+idle} {sign*step} {800p+idle} {sign*step})
Vcm cm 0 {vcm}
Ep sp cm sd 0 0.5
En sn cm sd 0 -0.5
Rsp sp in_p 1k
Rsn sn in_n 1k

* limiter with its real buffer, the wire shown as its lumped capacitance
Vclk vclk 0 {vdd}
Xlim in_p in_n h0 h1 ck ckb vclk 0 limiter
* threshold code, 0 for the long stack, through 1 kOhm as the register drives it
Vh0 h0s 0 {vdd*(code-2*floor(code/2))}
Vh1 h1s 0 {vdd*floor(code/2)}
Rh0 h0s h0 1k
Rh1 h1s h1 1k
Xbuf ck ckb out outb vclk 0 clock_buffer
Cout out 0 {100f*cap_scale}
Coutb outb 0 {2f*cap_scale}

.control
* flipped = 1 when the step moved ck to the state of sign
foreach wait 100p 3000p
  foreach sg 1 -1
    foreach s 8.0 10.0 12.0 13.0 14.0 15.0 16.0 18.0 22.0
      alterparam step = {$s}m
      alterparam sign = $sg
      alterparam idle = $wait
      reset
      let tstop = 1000p + $wait
      tran 0.5p $&tstop
      meas tran ck_before find v(ck) at=190p
      meas tran ck_preset find v(ck) at=290p
      let tread = 600p + $wait
      meas tran ck_after find v(ck) at=tread
      let flipped = ($sg * (ck_after - ck_preset)) gt 0.3
      echo "idle $wait sign $sg step_mv $s ck_preset $&ck_preset ck_after $&ck_after flipped $&flipped"
    end
  end
end
.endc
.end
