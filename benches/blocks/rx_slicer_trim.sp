Slicer offset against trim code, by a slow differential ramp per code
* Each slicer gets its own ramp, 15 ns long and centred on the expected threshold. The threshold is the ramp value
* half a clock period before the rising edge whose decision first gives q = 1.
.include ../../build/corners/tt.spice
.param wire_scale=1
.param cwire={0.15f*cap_scale*wire_scale}
.include ../../analog/ac_couple.sp
.include ../../analog/slicer.sp

* supply and clock
Vdd vdd 0 {vdd}
Vck ck_source 0 pulse(0 {vdd} 100p 15p 15p 85p 200p)
Rck ck_source ck 100

* input common mode from the coupling block's own replica
Vcal cal 0 0
Xbias idle_p idle_n cal cm_p cm_n vdd 0 ac_couple
Ridle_p idle_p 0 1k
Ridle_n idle_n 0 1k
Vlow low 0 0
Vhigh high 0 {vdd}

* code +0
Vramp0 ramp0 0 pwl(0 -12m 15.0n 12m)
Bsource_p0 source_p0 0 V=v(cm_p)+v(ramp0)/2
Bsource_n0 source_n0 0 V=v(cm_p)-v(ramp0)/2
Rsource_p0 source_p0 in_p0 100
Rsource_n0 source_n0 in_n0 100
Xslicer0 in_p0 in_n0 ck low low low low low low q0 qb0 vdd 0 slicer
Nload_q0 load_q0 q0 0 0 nmos_lvt l=20n nfin=2
Nload_qb0 load_qb0 qb0 0 0 nmos_lvt l=20n nfin=2

* code +1
Vramp1 ramp1 0 pwl(0 -15.5m 15.0n 8.5m)
Bsource_p1 source_p1 0 V=v(cm_p)+v(ramp1)/2
Bsource_n1 source_n1 0 V=v(cm_p)-v(ramp1)/2
Rsource_p1 source_p1 in_p1 100
Rsource_n1 source_n1 in_n1 100
Xslicer1 in_p1 in_n1 ck high low low low low low q1 qb1 vdd 0 slicer
Nload_q1 load_q1 q1 0 0 nmos_lvt l=20n nfin=2
Nload_qb1 load_qb1 qb1 0 0 nmos_lvt l=20n nfin=2

* code -1
Vramp2 ramp2 0 pwl(0 -8.5m 15.0n 15.5m)
Bsource_p2 source_p2 0 V=v(cm_p)+v(ramp2)/2
Bsource_n2 source_n2 0 V=v(cm_p)-v(ramp2)/2
Rsource_p2 source_p2 in_p2 100
Rsource_n2 source_n2 in_n2 100
Xslicer2 in_p2 in_n2 ck high low low low low high q2 qb2 vdd 0 slicer
Nload_q2 load_q2 q2 0 0 nmos_lvt l=20n nfin=2
Nload_qb2 load_qb2 qb2 0 0 nmos_lvt l=20n nfin=2

* code +2
Vramp3 ramp3 0 pwl(0 -20.8m 15.0n 7.2m)
Bsource_p3 source_p3 0 V=v(cm_p)+v(ramp3)/2
Bsource_n3 source_n3 0 V=v(cm_p)-v(ramp3)/2
Rsource_p3 source_p3 in_p3 100
Rsource_n3 source_n3 in_n3 100
Xslicer3 in_p3 in_n3 ck low high low low low low q3 qb3 vdd 0 slicer
Nload_q3 load_q3 q3 0 0 nmos_lvt l=20n nfin=2
Nload_qb3 load_qb3 qb3 0 0 nmos_lvt l=20n nfin=2

* code -2
Vramp4 ramp4 0 pwl(0 -7.2m 15.0n 20.8m)
Bsource_p4 source_p4 0 V=v(cm_p)+v(ramp4)/2
Bsource_n4 source_n4 0 V=v(cm_p)-v(ramp4)/2
Rsource_p4 source_p4 in_p4 100
Rsource_n4 source_n4 in_n4 100
Xslicer4 in_p4 in_n4 ck low high low low low high q4 qb4 vdd 0 slicer
Nload_q4 load_q4 q4 0 0 nmos_lvt l=20n nfin=2
Nload_qb4 load_qb4 qb4 0 0 nmos_lvt l=20n nfin=2

* code +4
Vramp5 ramp5 0 pwl(0 -29.5m 15.0n 2.5m)
Bsource_p5 source_p5 0 V=v(cm_p)+v(ramp5)/2
Bsource_n5 source_n5 0 V=v(cm_p)-v(ramp5)/2
Rsource_p5 source_p5 in_p5 100
Rsource_n5 source_n5 in_n5 100
Xslicer5 in_p5 in_n5 ck low low high low low low q5 qb5 vdd 0 slicer
Nload_q5 load_q5 q5 0 0 nmos_lvt l=20n nfin=2
Nload_qb5 load_qb5 qb5 0 0 nmos_lvt l=20n nfin=2

* code -4
Vramp6 ramp6 0 pwl(0 -2.5m 15.0n 29.5m)
Bsource_p6 source_p6 0 V=v(cm_p)+v(ramp6)/2
Bsource_n6 source_n6 0 V=v(cm_p)-v(ramp6)/2
Rsource_p6 source_p6 in_p6 100
Rsource_n6 source_n6 in_n6 100
Xslicer6 in_p6 in_n6 ck low low high low low high q6 qb6 vdd 0 slicer
Nload_q6 load_q6 q6 0 0 nmos_lvt l=20n nfin=2
Nload_qb6 load_qb6 qb6 0 0 nmos_lvt l=20n nfin=2

* code +8
Vramp7 ramp7 0 pwl(0 -45.5m 15.0n -5.5m)
Bsource_p7 source_p7 0 V=v(cm_p)+v(ramp7)/2
Bsource_n7 source_n7 0 V=v(cm_p)-v(ramp7)/2
Rsource_p7 source_p7 in_p7 100
Rsource_n7 source_n7 in_n7 100
Xslicer7 in_p7 in_n7 ck low low low high low low q7 qb7 vdd 0 slicer
Nload_q7 load_q7 q7 0 0 nmos_lvt l=20n nfin=2
Nload_qb7 load_qb7 qb7 0 0 nmos_lvt l=20n nfin=2

* code -8
Vramp8 ramp8 0 pwl(0 5.5m 15.0n 45.5m)
Bsource_p8 source_p8 0 V=v(cm_p)+v(ramp8)/2
Bsource_n8 source_n8 0 V=v(cm_p)-v(ramp8)/2
Rsource_p8 source_p8 in_p8 100
Rsource_n8 source_n8 in_n8 100
Xslicer8 in_p8 in_n8 ck low low low high low high q8 qb8 vdd 0 slicer
Nload_q8 load_q8 q8 0 0 nmos_lvt l=20n nfin=2
Nload_qb8 load_qb8 qb8 0 0 nmos_lvt l=20n nfin=2

* code +16
Vramp9 ramp9 0 pwl(0 -73m 15.0n -21m)
Bsource_p9 source_p9 0 V=v(cm_p)+v(ramp9)/2
Bsource_n9 source_n9 0 V=v(cm_p)-v(ramp9)/2
Rsource_p9 source_p9 in_p9 100
Rsource_n9 source_n9 in_n9 100
Xslicer9 in_p9 in_n9 ck low low low low high low q9 qb9 vdd 0 slicer
Nload_q9 load_q9 q9 0 0 nmos_lvt l=20n nfin=2
Nload_qb9 load_qb9 qb9 0 0 nmos_lvt l=20n nfin=2

* code -16
Vramp10 ramp10 0 pwl(0 21m 15.0n 73m)
Bsource_p10 source_p10 0 V=v(cm_p)+v(ramp10)/2
Bsource_n10 source_n10 0 V=v(cm_p)-v(ramp10)/2
Rsource_p10 source_p10 in_p10 100
Rsource_n10 source_n10 in_n10 100
Xslicer10 in_p10 in_n10 ck low low low low high high q10 qb10 vdd 0 slicer
Nload_q10 load_q10 q10 0 0 nmos_lvt l=20n nfin=2
Nload_qb10 load_qb10 qb10 0 0 nmos_lvt l=20n nfin=2

* code +31
Vramp11 ramp11 0 pwl(0 -114m 15.0n -46m)
Bsource_p11 source_p11 0 V=v(cm_p)+v(ramp11)/2
Bsource_n11 source_n11 0 V=v(cm_p)-v(ramp11)/2
Rsource_p11 source_p11 in_p11 100
Rsource_n11 source_n11 in_n11 100
Xslicer11 in_p11 in_n11 ck high high high high high low q11 qb11 vdd 0 slicer
Nload_q11 load_q11 q11 0 0 nmos_lvt l=20n nfin=2
Nload_qb11 load_qb11 qb11 0 0 nmos_lvt l=20n nfin=2

* code -31
Vramp12 ramp12 0 pwl(0 46m 15.0n 114m)
Bsource_p12 source_p12 0 V=v(cm_p)+v(ramp12)/2
Bsource_n12 source_n12 0 V=v(cm_p)-v(ramp12)/2
Rsource_p12 source_p12 in_p12 100
Rsource_n12 source_n12 in_n12 100
Xslicer12 in_p12 in_n12 ck high high high high high high q12 qb12 vdd 0 slicer
Nload_q12 load_q12 q12 0 0 nmos_lvt l=20n nfin=2
Nload_qb12 load_qb12 qb12 0 0 nmos_lvt l=20n nfin=2

.control
tran 1p 15.0n
meas tran flip0 when v(q0)=0.35 rise=1
meas tran flip1 when v(q1)=0.35 rise=1
meas tran flip2 when v(q2)=0.35 rise=1
meas tran flip3 when v(q3)=0.35 rise=1
meas tran flip4 when v(q4)=0.35 rise=1
meas tran flip5 when v(q5)=0.35 rise=1
meas tran flip6 when v(q6)=0.35 rise=1
meas tran flip7 when v(q7)=0.35 rise=1
meas tran flip8 when v(q8)=0.35 rise=1
meas tran flip9 when v(q9)=0.35 rise=1
meas tran flip10 when v(q10)=0.35 rise=1
meas tran flip11 when v(q11)=0.35 rise=1
meas tran flip12 when v(q12)=0.35 rise=1

* threshold in mV for each code
let sample = 7.5e-12 + 200e-12*floor((flip0 - 107.5e-12)/200e-12)
let threshold_0 = -12 + 24*sample/15.0e-9
echo code +0 threshold_mv = $&threshold_0
let sample = 7.5e-12 + 200e-12*floor((flip1 - 107.5e-12)/200e-12)
let threshold_1 = -15.5 + 24*sample/15.0e-9
echo code +1 threshold_mv = $&threshold_1
let sample = 7.5e-12 + 200e-12*floor((flip2 - 107.5e-12)/200e-12)
let threshold_2 = -8.5 + 24*sample/15.0e-9
echo code -1 threshold_mv = $&threshold_2
let sample = 7.5e-12 + 200e-12*floor((flip3 - 107.5e-12)/200e-12)
let threshold_3 = -20.8 + 28*sample/15.0e-9
echo code +2 threshold_mv = $&threshold_3
let sample = 7.5e-12 + 200e-12*floor((flip4 - 107.5e-12)/200e-12)
let threshold_4 = -7.2 + 28*sample/15.0e-9
echo code -2 threshold_mv = $&threshold_4
let sample = 7.5e-12 + 200e-12*floor((flip5 - 107.5e-12)/200e-12)
let threshold_5 = -29.5 + 32*sample/15.0e-9
echo code +4 threshold_mv = $&threshold_5
let sample = 7.5e-12 + 200e-12*floor((flip6 - 107.5e-12)/200e-12)
let threshold_6 = -2.5 + 32*sample/15.0e-9
echo code -4 threshold_mv = $&threshold_6
let sample = 7.5e-12 + 200e-12*floor((flip7 - 107.5e-12)/200e-12)
let threshold_7 = -45.5 + 40*sample/15.0e-9
echo code +8 threshold_mv = $&threshold_7
let sample = 7.5e-12 + 200e-12*floor((flip8 - 107.5e-12)/200e-12)
let threshold_8 = 5.5 + 40*sample/15.0e-9
echo code -8 threshold_mv = $&threshold_8
let sample = 7.5e-12 + 200e-12*floor((flip9 - 107.5e-12)/200e-12)
let threshold_9 = -73 + 52*sample/15.0e-9
echo code +16 threshold_mv = $&threshold_9
let sample = 7.5e-12 + 200e-12*floor((flip10 - 107.5e-12)/200e-12)
let threshold_10 = 21 + 52*sample/15.0e-9
echo code -16 threshold_mv = $&threshold_10
let sample = 7.5e-12 + 200e-12*floor((flip11 - 107.5e-12)/200e-12)
let threshold_11 = -114 + 68*sample/15.0e-9
echo code +31 threshold_mv = $&threshold_11
let sample = 7.5e-12 + 200e-12*floor((flip12 - 107.5e-12)/200e-12)
let threshold_12 = 46 + 68*sample/15.0e-9
echo code -31 threshold_mv = $&threshold_12
.endc
.end
