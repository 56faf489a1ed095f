Preamp and AC coupling: small-signal gain and bandwidth into both slicers
.include ../../build/corners/ss.spice
.param wire_scale=1
.param cwire={0.15f*cap_scale*wire_scale}
.include ../../analog/preamp.sp
.include ../../analog/ac_couple.sp
.include ../../analog/slicer.sp

* supplies
* The preamp has its own source so its current is read alone.
Vdd vdd 0 {vdd}
Vdd_preamp vdd_preamp 0 {vdd}

* receive coil with its induced voltage as a series source
* Values of the provisional long-stack channel (0.9 nH, 35 Ohm, 10 fF each end).
Lcoil coil_p coil_mid 0.9n
Rcoil coil_mid coil_emf {35*res_scale}
Vemf coil_emf coil_n dc 0 ac 1
Ccoil_p coil_p 0 {10f*cap_scale}
Ccoil_n coil_n 0 {10f*cap_scale}

* receive chain from the coil
Vcal cal 0 0
Xpreamp coil_p coil_n pre_p pre_n vdd_preamp 0 preamp
Xcouple pre_p pre_n cal slice_p slice_n vdd 0 ac_couple

* the same chain from a stiff differential source
* 25 Ohm a side, AC coupled so the preamp keeps its own bias.
Vdrive drive_p 0 dc 0 ac 0.5
Edrive drive_n 0 drive_p 0 -1
Rdrive_p drive_p feed_p 25
Rdrive_n drive_n feed_n 25
Cfeed_p feed_p amp_in_p 10p
Cfeed_n feed_n amp_in_n 10p
Xpreamp_stiff amp_in_p amp_in_n amp_pre_p amp_pre_n vdd 0 preamp
Xcouple_stiff amp_pre_p amp_pre_n cal amp_slice_p amp_slice_n vdd 0 ac_couple
Xeven_stiff amp_slice_p amp_slice_n ck low low low low low low q_even_stiff qb_even_stiff vdd 0 slicer
Xodd_stiff amp_slice_p amp_slice_n ck low low low low low low q_odd_stiff qb_odd_stiff vdd 0 slicer

* both slicers as load, clock held low (precharge)
Vck ck 0 0
Vlow low 0 0
Xeven slice_p slice_n ck low low low low low low q_even qb_even vdd 0 slicer
Xodd slice_p slice_n ck low low low low low low q_odd qb_odd vdd 0 slicer

.control
op
print i(Vdd_preamp) v(pre_p) v(slice_p)
ac dec 50 1e7 2e11

* amplifier alone
let amp_pre = abs(v(amp_pre_p)-v(amp_pre_n))
let amp = abs(v(amp_slice_p)-v(amp_slice_n))
meas ac amp_pre_gain find amp_pre at=2e9
meas ac amp_gain find amp at=2e9
let amp_half = amp_gain/sqrt(2)
meas ac amp_bw_3db when amp=amp_half fall=1
meas ac amp_f_low when amp=amp_half rise=1
meas ac amp_15g find amp at=15e9
meas ac amp_30g find amp at=30e9
meas ac amp_peak max amp

* from the coil voltage, with the coil resonance
let coil = abs(v(slice_p)-v(slice_n))
meas ac coil_gain find coil at=2e9
meas ac coil_peak max coil
meas ac coil_15g find coil at=15e9
let coil_half = coil_gain/sqrt(2)
meas ac coil_bw_3db when coil=coil_half fall=last
.endc
.end
