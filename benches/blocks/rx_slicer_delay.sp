Slicer clock-to-q delay against input amplitude
.include ../../build/corners/tt.spice
.param wire_scale=1
.param cwire={0.15f*cap_scale*wire_scale}
.include ../../analog/ac_couple.sp
.include ../../analog/slicer.sp

* supply and clock
Vdd vdd 0 {vdd}
Vck ck_source 0 pulse(0 {vdd} 200p 15p 15p 85p 200p)
Rck ck_source ck 100
Vlow low 0 0

* input common mode from the coupling block's own replica
Vcal cal 0 0
Xbias idle_p idle_n cal cm_p cm_n vdd 0 ac_couple
Ridle_p idle_p 0 1k
Ridle_n idle_n 0 1k

* The input sign flips at each falling clock edge, so q toggles every cycle.
Vsign sign 0 pulse(-1 1 92.5p 15p 15p 185p 400p)
* 2 mV
Bsource_p0 source_p0 0 V=v(cm_p)+v(sign)*0.001
Bsource_n0 source_n0 0 V=v(cm_p)-v(sign)*0.001
Rsource_p0 source_p0 in_p0 100
Rsource_n0 source_n0 in_n0 100
Xslicer0 in_p0 in_n0 ck low low low low low low q0 qb0 vdd 0 slicer
Nload_q0_n load_q0 q0 0 0 nmos_lvt l=20n nfin=2
Nload_q0_p load_q0 q0 vdd vdd pmos_lvt l=20n nfin=2
Nload_qb0_n load_qb0 qb0 0 0 nmos_lvt l=20n nfin=2
Nload_qb0_p load_qb0 qb0 vdd vdd pmos_lvt l=20n nfin=2
* 5 mV
Bsource_p1 source_p1 0 V=v(cm_p)+v(sign)*0.0025
Bsource_n1 source_n1 0 V=v(cm_p)-v(sign)*0.0025
Rsource_p1 source_p1 in_p1 100
Rsource_n1 source_n1 in_n1 100
Xslicer1 in_p1 in_n1 ck low low low low low low q1 qb1 vdd 0 slicer
Nload_q1_n load_q1 q1 0 0 nmos_lvt l=20n nfin=2
Nload_q1_p load_q1 q1 vdd vdd pmos_lvt l=20n nfin=2
Nload_qb1_n load_qb1 qb1 0 0 nmos_lvt l=20n nfin=2
Nload_qb1_p load_qb1 qb1 vdd vdd pmos_lvt l=20n nfin=2
* 10 mV
Bsource_p2 source_p2 0 V=v(cm_p)+v(sign)*0.005
Bsource_n2 source_n2 0 V=v(cm_p)-v(sign)*0.005
Rsource_p2 source_p2 in_p2 100
Rsource_n2 source_n2 in_n2 100
Xslicer2 in_p2 in_n2 ck low low low low low low q2 qb2 vdd 0 slicer
Nload_q2_n load_q2 q2 0 0 nmos_lvt l=20n nfin=2
Nload_q2_p load_q2 q2 vdd vdd pmos_lvt l=20n nfin=2
Nload_qb2_n load_qb2 qb2 0 0 nmos_lvt l=20n nfin=2
Nload_qb2_p load_qb2 qb2 vdd vdd pmos_lvt l=20n nfin=2
* 20 mV
Bsource_p3 source_p3 0 V=v(cm_p)+v(sign)*0.01
Bsource_n3 source_n3 0 V=v(cm_p)-v(sign)*0.01
Rsource_p3 source_p3 in_p3 100
Rsource_n3 source_n3 in_n3 100
Xslicer3 in_p3 in_n3 ck low low low low low low q3 qb3 vdd 0 slicer
Nload_q3_n load_q3 q3 0 0 nmos_lvt l=20n nfin=2
Nload_q3_p load_q3 q3 vdd vdd pmos_lvt l=20n nfin=2
Nload_qb3_n load_qb3 qb3 0 0 nmos_lvt l=20n nfin=2
Nload_qb3_p load_qb3 qb3 vdd vdd pmos_lvt l=20n nfin=2
* 50 mV
Bsource_p4 source_p4 0 V=v(cm_p)+v(sign)*0.025
Bsource_n4 source_n4 0 V=v(cm_p)-v(sign)*0.025
Rsource_p4 source_p4 in_p4 100
Rsource_n4 source_n4 in_n4 100
Xslicer4 in_p4 in_n4 ck low low low low low low q4 qb4 vdd 0 slicer
Nload_q4_n load_q4 q4 0 0 nmos_lvt l=20n nfin=2
Nload_q4_p load_q4 q4 vdd vdd pmos_lvt l=20n nfin=2
Nload_qb4_n load_qb4 qb4 0 0 nmos_lvt l=20n nfin=2
Nload_qb4_p load_qb4 qb4 vdd vdd pmos_lvt l=20n nfin=2
* 100 mV
Bsource_p5 source_p5 0 V=v(cm_p)+v(sign)*0.05
Bsource_n5 source_n5 0 V=v(cm_p)-v(sign)*0.05
Rsource_p5 source_p5 in_p5 100
Rsource_n5 source_n5 in_n5 100
Xslicer5 in_p5 in_n5 ck low low low low low low q5 qb5 vdd 0 slicer
Nload_q5_n load_q5 q5 0 0 nmos_lvt l=20n nfin=2
Nload_q5_p load_q5 q5 vdd vdd pmos_lvt l=20n nfin=2
Nload_qb5_n load_qb5 qb5 0 0 nmos_lvt l=20n nfin=2
Nload_qb5_p load_qb5 qb5 vdd vdd pmos_lvt l=20n nfin=2
* 300 mV
Bsource_p6 source_p6 0 V=v(cm_p)+v(sign)*0.15
Bsource_n6 source_n6 0 V=v(cm_p)-v(sign)*0.15
Rsource_p6 source_p6 in_p6 100
Rsource_n6 source_n6 in_n6 100
Xslicer6 in_p6 in_n6 ck low low low low low low q6 qb6 vdd 0 slicer
Nload_q6_n load_q6 q6 0 0 nmos_lvt l=20n nfin=2
Nload_q6_p load_q6 q6 vdd vdd pmos_lvt l=20n nfin=2
Nload_qb6_n load_qb6 qb6 0 0 nmos_lvt l=20n nfin=2
Nload_qb6_p load_qb6 qb6 vdd vdd pmos_lvt l=20n nfin=2

.control
tran 0.5p 2.1n
meas tran rise_2mv trig v(ck) val=0.35 td=1.35n rise=1 targ v(q0) val=0.35 td=1.35n rise=1
meas tran fall_2mv trig v(ck) val=0.35 td=1.15n rise=1 targ v(q0) val=0.35 td=1.15n fall=1
meas tran rise_5mv trig v(ck) val=0.35 td=1.35n rise=1 targ v(q1) val=0.35 td=1.35n rise=1
meas tran fall_5mv trig v(ck) val=0.35 td=1.15n rise=1 targ v(q1) val=0.35 td=1.15n fall=1
meas tran rise_10mv trig v(ck) val=0.35 td=1.35n rise=1 targ v(q2) val=0.35 td=1.35n rise=1
meas tran fall_10mv trig v(ck) val=0.35 td=1.15n rise=1 targ v(q2) val=0.35 td=1.15n fall=1
meas tran rise_20mv trig v(ck) val=0.35 td=1.35n rise=1 targ v(q3) val=0.35 td=1.35n rise=1
meas tran fall_20mv trig v(ck) val=0.35 td=1.15n rise=1 targ v(q3) val=0.35 td=1.15n fall=1
meas tran rise_50mv trig v(ck) val=0.35 td=1.35n rise=1 targ v(q4) val=0.35 td=1.35n rise=1
meas tran fall_50mv trig v(ck) val=0.35 td=1.15n rise=1 targ v(q4) val=0.35 td=1.15n fall=1
meas tran rise_100mv trig v(ck) val=0.35 td=1.35n rise=1 targ v(q5) val=0.35 td=1.35n rise=1
meas tran fall_100mv trig v(ck) val=0.35 td=1.15n rise=1 targ v(q5) val=0.35 td=1.15n fall=1
meas tran rise_300mv trig v(ck) val=0.35 td=1.35n rise=1 targ v(q6) val=0.35 td=1.35n rise=1
meas tran fall_300mv trig v(ck) val=0.35 td=1.15n rise=1 targ v(q6) val=0.35 td=1.15n fall=1
.endc
.end
