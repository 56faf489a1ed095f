* TX lane with a PRBS7 stream into the long-stack coil
.include ../../build/corners/tt.spice
.param wire_scale=1
.param cwire={0.15f*cap_scale*wire_scale}
.include ../../analog/ser8to4.sp
.include ../../analog/ser4to1.sp
.include ../../analog/pulse_gen.sp
.include ../../analog/coil_driver.sp
.include ../../analog/levels/tx_lane.sp
.include ../../build/channel_long.sp

Vdd vdd 0 {vdd}

* clocks through 100 ohm, 15 ps edges
* ph2 and ph3 start high, so the four phases are consistent at the operating point
Vph0 ph0_src 0 PULSE(0 {vdd} 92.5p 15p 15p 185p 400p)
Rph0 ph0_src ph0 100
Vph1 ph1_src 0 PULSE(0 {vdd} 192.5p 15p 15p 185p 400p)
Rph1 ph1_src ph1 100
Vph2 ph2_src 0 PULSE({vdd} 0 92.5p 15p 15p 185p 400p)
Rph2 ph2_src ph2 100
Vph3 ph3_src 0 PULSE({vdd} 0 192.5p 15p 15p 185p 400p)
Rph3 ph3_src ph3 100
Vck ck_src 0 PULSE(0 {vdd} 142.5p 15p 15p 385p 800p)
Rck ck_src ck 100
Vckb ckb_src 0 PULSE({vdd} 0 142.5p 15p 15p 385p 800p)
Rckb ckb_src ckb 100

* PRBS7 words from the all-ones seed, starting at bit 20 so every input sees both values
* d0 is sent first and words change on ck falling
Vd0 d0_src 0 PWL(0 {1*vdd} 542.5p {1*vdd} 557.5p {0*vdd} 1342.5p {0*vdd} 1357.5p {1*vdd})
Rd0 d0_src d0 100
Vd1 d1_src 0 PWL(0 {0*vdd} 1342.5p {0*vdd} 1357.5p {1*vdd} 2142.5p {1*vdd} 2157.5p {0*vdd} 2942.5p {0*vdd} 2957.5p {1*vdd})
Rd1 d1_src d1 100
Vd2 d2_src 0 PWL(0 {0*vdd} 542.5p {0*vdd} 557.5p {1*vdd} 1342.5p {1*vdd} 1357.5p {0*vdd} 2142.5p {0*vdd} 2157.5p {1*vdd} 2942.5p {1*vdd} 2957.5p {0*vdd})
Rd2 d2_src d2 100
Vd3 d3_src 0 PWL(0 {0*vdd} 2942.5p {0*vdd} 2957.5p {1*vdd})
Rd3 d3_src d3 100
Vd4 d4_src 0 PWL(0 {1*vdd} 542.5p {1*vdd} 557.5p {0*vdd} 1342.5p {0*vdd} 1357.5p {1*vdd} 2142.5p {1*vdd} 2157.5p {0*vdd})
Rd4 d4_src d4 100
Vd5 d5_src 0 PWL(0 {1*vdd} 542.5p {1*vdd} 557.5p {0*vdd} 1342.5p {0*vdd} 1357.5p {1*vdd} 2942.5p {1*vdd} 2957.5p {0*vdd})
Rd5 d5_src d5 100
Vd6 d6_src 0 PWL(0 {1*vdd} 2942.5p {1*vdd} 2957.5p {0*vdd})
Rd6 d6_src d6 100
Vd7 d7_src 0 PWL(0 {1*vdd} 542.5p {1*vdd} 557.5p {0*vdd} 2142.5p {0*vdd} 2157.5p {1*vdd} 2942.5p {1*vdd} 2957.5p {0*vdd})
Rd7 d7_src d7 100

* codes
Vi0 i0 0 {1*vdd}
Vi1 i1 0 {1*vdd}
Vi2 i2 0 {1*vdd}
Vi3 i3 0 {1*vdd}
Vw0 w0 0 {1*vdd}
Vw1 w1 0 {0*vdd}

* lane into the coil, receive coil open and aggressors quiet
Xtx d0 d1 d2 d3 d4 d5 d6 d7 ck ckb ph0 ph1 ph2 ph3 w0 w1 i0 i1 i2 i3 coil_a coil_b vdd 0 tx_lane
Xcoil coil_a coil_b rx_a rx_b 0 0 0 0 0 channel_long
Rrx_a rx_a 0 1g
Rrx_b rx_b 0 1g

* At ff (-40 C) the latched flop nodes and the MOS-load channels have almost no DC path and the
* operating point fails, so every node gets 1 Gohm to ground (under 1 nA each).
.option rshunt=1e9
.save all @l.xcoil.ltx[i]
.tran 0.5p 4845p
.control
run
let icoil = @l.xcoil.ltx[i]

* time the pulses on an isolated one, then check one pulse a bit, signed by the bit
meas tran one_start when icoil=3e-3 rise=1 from=1500p
let first = one_start - 1000e-12 + 15e-12
compose expected values 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0
let n = 0
let errors = 0
repeat 40
  let lo = first - 50e-12 + n*100e-12
  let hi = lo + 100e-12
  meas tran bmax max icoil from=$&lo to=$&hi
  meas tran bmin min icoil from=$&lo to=$&hi
  let sent = expected[n]
  if sent > 0.5
    if bmax < 3e-3 or bmax < -bmin
      let errors = errors + 1
    end
  else
    if bmin > -3e-3 or -bmin < bmax
      let errors = errors + 1
    end
  end
  let n = n + 1
end
let bits = 40
print bits errors

* peaks over whole words
meas tran ipeak_pos max icoil from=1300p to=4500p
meas tran ipeak_neg min icoil from=1300p to=4500p

* width at half height of the isolated one
let lo = first - 50e-12 + 10*100e-12
let hi = lo + 100e-12
meas tran ione max icoil from=$&lo to=$&hi
let half = ione/2
meas tran half_rise when icoil=$&half rise=1 from=$&lo
meas tran half_fall when icoil=$&half fall=1 from=$&lo
let fwhm_ps = (half_fall - half_rise)*1e12
print fwhm_ps
* from the ck edge that takes in a word to the centre of its d0 pulse
let latency_ps = ((half_rise + half_fall)/2 - 1000e-12 - 150e-12)*1e12
print latency_ps

* bridge resistance near the peak of the isolated one
let i98 = 0.98*ione
meas tran t98 when icoil=$&i98 rise=1 from=$&lo
meas tran va98 find v(coil_a) at=$&t98
meas tran vb98 find v(coil_b) at=$&t98
let supply = v(vdd)[0]
let bridge_ohm = (supply - va98 + vb98)/i98
print bridge_ohm

* supply energy over 32 bits
meas tran charge integ i(vdd) from=1300p to=4500p
let energy_pj_per_bit = -charge*supply*1e12/32
print energy_pj_per_bit
.endc
.end
