* Strobe width and position against the width code
.include ../../build/corners/tt.spice
.param wire_scale=1
.param cwire={0.15f*cap_scale*wire_scale}
.include ../../analog/pulse_gen.sp
.include ../../analog/coil_driver.sp
.include ../../build/channel_long.sp

Vdd vdd 0 {vdd}

* phases through 100 ohm, 15 ps edges, ph2 and ph3 starting high
Vph0 ph0_src 0 PULSE(0 {vdd} 92.5p 15p 15p 185p 400p)
Rph0 ph0_src ph0 100
Vph1 ph1_src 0 PULSE(0 {vdd} 192.5p 15p 15p 185p 400p)
Rph1 ph1_src ph1 100
Vph2 ph2_src 0 PULSE({vdd} 0 92.5p 15p 15p 185p 400p)
Rph2 ph2_src ph2 100
Vph3 ph3_src 0 PULSE({vdd} 0 192.5p 15p 15p 185p 400p)
Rph3 ph3_src ph3 100

* width code
.param code0=0 code1=0
Vw0 w0 0 {code0*vdd}
Vw1 w1 0 {code1*vdd}

* driver as load, data held high
Vdata data_src 0 {vdd}
Rdata data_src data 100
Xpulse ph0 ph1 ph2 ph3 w0 w1 strobe vdd 0 pulse_gen
Xdriver data strobe vdd vdd vdd vdd coil_a coil_b vdd 0 coil_driver
Xcoil coil_a coil_b rx_a rx_b 0 0 0 0 0 channel_long
Rrx_a rx_a 0 1g
Rrx_b rx_b 0 1g

* At ff the MOS-load channels have no DC path, so every node gets 1 Gohm to ground.
.option rshunt=1e9
.save all @l.xcoil.ltx[i]
.tran 0.5p 1000p
.control
foreach code 0 1 2 3
  if $code = 0
    alterparam code0=0
    alterparam code1=0
  end
  if $code = 1
    alterparam code0=1
    alterparam code1=0
  end
  if $code = 2
    alterparam code0=0
    alterparam code1=1
  end
  if $code = 3
    alterparam code0=1
    alterparam code1=1
  end
  reset
  run
  echo "width code $code"
  let half_supply = v(vdd)[0]/2
  meas tran strobe_rise when v(strobe)=$&half_supply rise=1 from=540p
  meas tran strobe_fall when v(strobe)=$&half_supply fall=1 from=$&strobe_rise
  let width_ps = (strobe_fall - strobe_rise)*1e12
  let rise_after_ph0_ps = (strobe_rise - 500e-12)*1e12
  print width_ps rise_after_ph0_ps
  let icoil = @l.xcoil.ltx[i]
  meas tran ipeak max icoil from=450p to=1000p
end
.endc
.end
