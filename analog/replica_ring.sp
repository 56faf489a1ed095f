* Replica ring of delay-line stages on the receive supply, divided by 4 for the ring counter
.subckt replica_ring en ring_out vdd vss

* enable gate, the first stage of the ring
Ngate_n1 s1 en gate_x vss nmos_slvt l=20n nfin=4 $ two in series match the 2-fin stage nmos
Ngate_n2 gate_x s11 vss vss nmos_slvt l=20n nfin=4 $ two in series match the 2-fin stage nmos
Ngate_p1 s1 en vdd vdd pmos_slvt l=20n nfin=3 $ stage pmos, holds s1 high while en is low
Ngate_p2 s1 s11 vdd vdd pmos_slvt l=20n nfin=3 $ stage pmos

* delay-line stages
Nstage_n2 s2 s1 vss vss nmos_slvt l=20n nfin=2 $ delay-line stage
Nstage_p2 s2 s1 vdd vdd pmos_slvt l=20n nfin=3 $ delay-line stage
Nstage_n3 s3 s2 vss vss nmos_slvt l=20n nfin=2 $ delay-line stage
Nstage_p3 s3 s2 vdd vdd pmos_slvt l=20n nfin=3 $ delay-line stage
Nstage_n4 s4 s3 vss vss nmos_slvt l=20n nfin=2 $ delay-line stage
Nstage_p4 s4 s3 vdd vdd pmos_slvt l=20n nfin=3 $ delay-line stage
Nstage_n5 s5 s4 vss vss nmos_slvt l=20n nfin=2 $ delay-line stage
Nstage_p5 s5 s4 vdd vdd pmos_slvt l=20n nfin=3 $ delay-line stage
Nstage_n6 s6 s5 vss vss nmos_slvt l=20n nfin=2 $ delay-line stage
Nstage_p6 s6 s5 vdd vdd pmos_slvt l=20n nfin=3 $ delay-line stage
Nstage_n7 s7 s6 vss vss nmos_slvt l=20n nfin=2 $ delay-line stage
Nstage_p7 s7 s6 vdd vdd pmos_slvt l=20n nfin=3 $ delay-line stage
Nstage_n8 s8 s7 vss vss nmos_slvt l=20n nfin=2 $ delay-line stage
Nstage_p8 s8 s7 vdd vdd pmos_slvt l=20n nfin=3 $ delay-line stage
Nstage_n9 s9 s8 vss vss nmos_slvt l=20n nfin=2 $ delay-line stage
Nstage_p9 s9 s8 vdd vdd pmos_slvt l=20n nfin=3 $ delay-line stage
Nstage_n10 s10 s9 vss vss nmos_slvt l=20n nfin=2 $ delay-line stage
Nstage_p10 s10 s9 vdd vdd pmos_slvt l=20n nfin=3 $ delay-line stage
Nstage_n11 s11 s10 vss vss nmos_slvt l=20n nfin=2 $ delay-line stage
Nstage_p11 s11 s10 vdd vdd pmos_slvt l=20n nfin=3 $ delay-line stage

* unit loads
* Every stage carries a line stage's 8 loads, 3 on at odd stages and 4 at even ones.
* The switched loads make the line less supply-sensitive, so the clock-only path moves
* 8.4 % at code 0 and 6.3 % at code 127 between 0.735 and 0.665 V. With 3.5 loads on a
* stage the ring moves 7.2 %, midway, where 4 gave 7.0 %. Temperature moves both by 7.2
* to 7.6 % at any load count.
Nload1_1 hold1_1 s1 hold1_1 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload1_2 hold1_2 s1 hold1_2 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload1_3 hold1_3 s1 hold1_3 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload1_4 hold1_4 s1 hold1_4 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload1_5 hold1_5 s1 hold1_5 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload1_6 hold1_6 s1 hold1_6 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload1_7 hold1_7 s1 hold1_7 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload1_8 hold1_8 s1 hold1_8 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload2_1 hold2_1 s2 hold2_1 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload2_2 hold2_2 s2 hold2_2 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload2_3 hold2_3 s2 hold2_3 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload2_4 hold2_4 s2 hold2_4 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload2_5 hold2_5 s2 hold2_5 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload2_6 hold2_6 s2 hold2_6 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload2_7 hold2_7 s2 hold2_7 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload2_8 hold2_8 s2 hold2_8 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload3_1 hold3_1 s3 hold3_1 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload3_2 hold3_2 s3 hold3_2 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload3_3 hold3_3 s3 hold3_3 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload3_4 hold3_4 s3 hold3_4 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload3_5 hold3_5 s3 hold3_5 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload3_6 hold3_6 s3 hold3_6 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload3_7 hold3_7 s3 hold3_7 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload3_8 hold3_8 s3 hold3_8 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload4_1 hold4_1 s4 hold4_1 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload4_2 hold4_2 s4 hold4_2 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload4_3 hold4_3 s4 hold4_3 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload4_4 hold4_4 s4 hold4_4 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload4_5 hold4_5 s4 hold4_5 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload4_6 hold4_6 s4 hold4_6 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload4_7 hold4_7 s4 hold4_7 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload4_8 hold4_8 s4 hold4_8 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload5_1 hold5_1 s5 hold5_1 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload5_2 hold5_2 s5 hold5_2 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload5_3 hold5_3 s5 hold5_3 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload5_4 hold5_4 s5 hold5_4 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload5_5 hold5_5 s5 hold5_5 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload5_6 hold5_6 s5 hold5_6 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload5_7 hold5_7 s5 hold5_7 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload5_8 hold5_8 s5 hold5_8 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload6_1 hold6_1 s6 hold6_1 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload6_2 hold6_2 s6 hold6_2 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload6_3 hold6_3 s6 hold6_3 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload6_4 hold6_4 s6 hold6_4 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload6_5 hold6_5 s6 hold6_5 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload6_6 hold6_6 s6 hold6_6 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload6_7 hold6_7 s6 hold6_7 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload6_8 hold6_8 s6 hold6_8 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload7_1 hold7_1 s7 hold7_1 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload7_2 hold7_2 s7 hold7_2 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload7_3 hold7_3 s7 hold7_3 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload7_4 hold7_4 s7 hold7_4 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload7_5 hold7_5 s7 hold7_5 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload7_6 hold7_6 s7 hold7_6 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload7_7 hold7_7 s7 hold7_7 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload7_8 hold7_8 s7 hold7_8 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload8_1 hold8_1 s8 hold8_1 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload8_2 hold8_2 s8 hold8_2 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload8_3 hold8_3 s8 hold8_3 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload8_4 hold8_4 s8 hold8_4 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload8_5 hold8_5 s8 hold8_5 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload8_6 hold8_6 s8 hold8_6 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload8_7 hold8_7 s8 hold8_7 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload8_8 hold8_8 s8 hold8_8 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload9_1 hold9_1 s9 hold9_1 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload9_2 hold9_2 s9 hold9_2 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload9_3 hold9_3 s9 hold9_3 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload9_4 hold9_4 s9 hold9_4 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload9_5 hold9_5 s9 hold9_5 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload9_6 hold9_6 s9 hold9_6 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload9_7 hold9_7 s9 hold9_7 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload9_8 hold9_8 s9 hold9_8 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload10_1 hold10_1 s10 hold10_1 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload10_2 hold10_2 s10 hold10_2 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload10_3 hold10_3 s10 hold10_3 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload10_4 hold10_4 s10 hold10_4 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload10_5 hold10_5 s10 hold10_5 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload10_6 hold10_6 s10 hold10_6 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload10_7 hold10_7 s10 hold10_7 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload10_8 hold10_8 s10 hold10_8 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload11_1 hold11_1 s11 hold11_1 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload11_2 hold11_2 s11 hold11_2 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload11_3 hold11_3 s11 hold11_3 vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload11_4 hold11_4 s11 hold11_4 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload11_5 hold11_5 s11 hold11_5 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload11_6 hold11_6 s11 hold11_6 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload11_7 hold11_7 s11 hold11_7 vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload11_8 hold11_8 s11 hold11_8 vss nmos_slvt l=20n nfin=7 $ line unit load, off

* hold inverters, inputs tied as the enables of the loads above
Nhold_n1_1 hold1_1 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p1_1 hold1_1 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n1_2 hold1_2 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p1_2 hold1_2 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n1_3 hold1_3 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p1_3 hold1_3 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n1_4 hold1_4 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p1_4 hold1_4 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n1_5 hold1_5 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p1_5 hold1_5 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n1_6 hold1_6 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p1_6 hold1_6 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n1_7 hold1_7 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p1_7 hold1_7 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n1_8 hold1_8 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p1_8 hold1_8 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n2_1 hold2_1 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p2_1 hold2_1 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n2_2 hold2_2 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p2_2 hold2_2 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n2_3 hold2_3 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p2_3 hold2_3 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n2_4 hold2_4 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p2_4 hold2_4 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n2_5 hold2_5 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p2_5 hold2_5 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n2_6 hold2_6 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p2_6 hold2_6 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n2_7 hold2_7 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p2_7 hold2_7 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n2_8 hold2_8 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p2_8 hold2_8 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n3_1 hold3_1 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p3_1 hold3_1 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n3_2 hold3_2 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p3_2 hold3_2 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n3_3 hold3_3 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p3_3 hold3_3 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n3_4 hold3_4 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p3_4 hold3_4 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n3_5 hold3_5 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p3_5 hold3_5 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n3_6 hold3_6 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p3_6 hold3_6 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n3_7 hold3_7 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p3_7 hold3_7 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n3_8 hold3_8 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p3_8 hold3_8 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n4_1 hold4_1 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p4_1 hold4_1 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n4_2 hold4_2 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p4_2 hold4_2 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n4_3 hold4_3 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p4_3 hold4_3 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n4_4 hold4_4 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p4_4 hold4_4 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n4_5 hold4_5 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p4_5 hold4_5 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n4_6 hold4_6 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p4_6 hold4_6 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n4_7 hold4_7 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p4_7 hold4_7 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n4_8 hold4_8 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p4_8 hold4_8 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n5_1 hold5_1 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p5_1 hold5_1 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n5_2 hold5_2 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p5_2 hold5_2 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n5_3 hold5_3 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p5_3 hold5_3 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n5_4 hold5_4 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p5_4 hold5_4 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n5_5 hold5_5 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p5_5 hold5_5 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n5_6 hold5_6 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p5_6 hold5_6 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n5_7 hold5_7 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p5_7 hold5_7 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n5_8 hold5_8 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p5_8 hold5_8 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n6_1 hold6_1 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p6_1 hold6_1 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n6_2 hold6_2 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p6_2 hold6_2 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n6_3 hold6_3 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p6_3 hold6_3 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n6_4 hold6_4 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p6_4 hold6_4 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n6_5 hold6_5 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p6_5 hold6_5 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n6_6 hold6_6 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p6_6 hold6_6 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n6_7 hold6_7 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p6_7 hold6_7 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n6_8 hold6_8 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p6_8 hold6_8 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n7_1 hold7_1 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p7_1 hold7_1 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n7_2 hold7_2 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p7_2 hold7_2 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n7_3 hold7_3 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p7_3 hold7_3 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n7_4 hold7_4 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p7_4 hold7_4 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n7_5 hold7_5 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p7_5 hold7_5 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n7_6 hold7_6 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p7_6 hold7_6 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n7_7 hold7_7 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p7_7 hold7_7 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n7_8 hold7_8 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p7_8 hold7_8 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n8_1 hold8_1 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p8_1 hold8_1 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n8_2 hold8_2 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p8_2 hold8_2 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n8_3 hold8_3 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p8_3 hold8_3 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n8_4 hold8_4 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p8_4 hold8_4 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n8_5 hold8_5 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p8_5 hold8_5 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n8_6 hold8_6 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p8_6 hold8_6 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n8_7 hold8_7 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p8_7 hold8_7 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n8_8 hold8_8 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p8_8 hold8_8 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n9_1 hold9_1 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p9_1 hold9_1 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n9_2 hold9_2 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p9_2 hold9_2 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n9_3 hold9_3 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p9_3 hold9_3 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n9_4 hold9_4 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p9_4 hold9_4 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n9_5 hold9_5 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p9_5 hold9_5 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n9_6 hold9_6 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p9_6 hold9_6 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n9_7 hold9_7 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p9_7 hold9_7 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n9_8 hold9_8 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p9_8 hold9_8 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n10_1 hold10_1 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p10_1 hold10_1 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n10_2 hold10_2 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p10_2 hold10_2 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n10_3 hold10_3 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p10_3 hold10_3 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n10_4 hold10_4 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p10_4 hold10_4 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n10_5 hold10_5 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p10_5 hold10_5 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n10_6 hold10_6 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p10_6 hold10_6 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n10_7 hold10_7 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p10_7 hold10_7 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n10_8 hold10_8 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p10_8 hold10_8 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n11_1 hold11_1 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p11_1 hold11_1 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n11_2 hold11_2 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p11_2 hold11_2 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n11_3 hold11_3 vdd vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p11_3 hold11_3 vdd vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n11_4 hold11_4 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p11_4 hold11_4 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n11_5 hold11_5 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p11_5 hold11_5 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n11_6 hold11_6 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p11_6 hold11_6 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n11_7 hold11_7 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p11_7 hold11_7 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_n11_8 hold11_8 vss vss vss nmos_rvt l=20n nfin=1 $ static, one load, as in the line
Nhold_p11_8 hold11_8 vss vdd vdd pmos_rvt l=20n nfin=1 $ static, one load, as in the line

* tap
Ntap_n tap s11 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: drives the first divider's clock gates, light on the ring
Ntap_p tap s11 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: drives the first divider's clock gates, light on the ring

* divide by 4, two TSPC toggles as in the lane divider
* Each toggle is clocked by the one before, so ring_out is a quarter of the ring frequency.
Nhalf_p1 half_a half_t vdd vdd pmos_rvt l=20n nfin=2 $ toggles at the ring frequency with margin at ss
Nhalf_p2 half_n1 tap half_a vdd pmos_rvt l=20n nfin=2 $ toggles at the ring frequency with margin at ss
Nhalf_n1 half_n1 half_t vss vss nmos_rvt l=20n nfin=1 $ toggles at the ring frequency with margin at ss
Nhalf_p3 half_n2 tap vdd vdd pmos_rvt l=20n nfin=2 $ precharge within half a period at ss
Nhalf_n2 half_n2 half_n1 half_b vss nmos_rvt l=20n nfin=2 $ toggles at the ring frequency with margin at ss
Nhalf_n3 half_b tap vss vss nmos_rvt l=20n nfin=2 $ toggles at the ring frequency with margin at ss
Nhalf_p4 half_t half_n2 vdd vdd pmos_rvt l=20n nfin=2 $ drives the output inverter and feedback
Nhalf_n4 half_t tap half_c vss nmos_rvt l=20n nfin=2 $ drives the output inverter and feedback
Nhalf_n5 half_c half_n2 vss vss nmos_rvt l=20n nfin=2 $ drives the output inverter and feedback
Nhalf_out_n half_ck half_t vss vss nmos_rvt l=20n nfin=2 $ 2 fins: the next toggle's clock gates
Nhalf_out_p half_ck half_t vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: the next toggle's clock gates
Nquarter_p1 quarter_a quarter_t vdd vdd pmos_rvt l=20n nfin=2 $ toggles at the ring frequency with margin at ss
Nquarter_p2 quarter_n1 half_ck quarter_a vdd pmos_rvt l=20n nfin=2 $ toggles at the ring frequency with margin at ss
Nquarter_n1 quarter_n1 quarter_t vss vss nmos_rvt l=20n nfin=1 $ toggles at the ring frequency with margin at ss
Nquarter_p3 quarter_n2 half_ck vdd vdd pmos_rvt l=20n nfin=2 $ precharge within half a period at ss
Nquarter_n2 quarter_n2 quarter_n1 quarter_b vss nmos_rvt l=20n nfin=2 $ toggles at the ring frequency with margin at ss
Nquarter_n3 quarter_b half_ck vss vss nmos_rvt l=20n nfin=2 $ toggles at the ring frequency with margin at ss
Nquarter_p4 quarter_t quarter_n2 vdd vdd pmos_rvt l=20n nfin=2 $ drives the output inverter and feedback
Nquarter_n4 quarter_t half_ck quarter_c vss nmos_rvt l=20n nfin=2 $ drives the output inverter and feedback
Nquarter_n5 quarter_c quarter_n2 vss vss nmos_rvt l=20n nfin=2 $ drives the output inverter and feedback
Nquarter_out_n ring_out quarter_t vss vss nmos_rvt l=20n nfin=2 $ 2 fins: the counter's clock pin
Nquarter_out_p ring_out quarter_t vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: the counter's clock pin

* wire load
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_s4 s4 vss {cwire}
Cw_s5 s5 vss {cwire}
Cw_s6 s6 vss {cwire}
Cw_s7 s7 vss {cwire}
Cw_s8 s8 vss {cwire}
Cw_s9 s9 vss {cwire}
Cw_s10 s10 vss {cwire}
Cw_s11 s11 vss {cwire}
Cw_gate_x gate_x vss {cwire}
Cw_hold1_1 hold1_1 vss {cwire}
Cw_hold1_2 hold1_2 vss {cwire}
Cw_hold1_3 hold1_3 vss {cwire}
Cw_hold1_4 hold1_4 vss {cwire}
Cw_hold1_5 hold1_5 vss {cwire}
Cw_hold1_6 hold1_6 vss {cwire}
Cw_hold1_7 hold1_7 vss {cwire}
Cw_hold1_8 hold1_8 vss {cwire}
Cw_hold2_1 hold2_1 vss {cwire}
Cw_hold2_2 hold2_2 vss {cwire}
Cw_hold2_3 hold2_3 vss {cwire}
Cw_hold2_4 hold2_4 vss {cwire}
Cw_hold2_5 hold2_5 vss {cwire}
Cw_hold2_6 hold2_6 vss {cwire}
Cw_hold2_7 hold2_7 vss {cwire}
Cw_hold2_8 hold2_8 vss {cwire}
Cw_hold3_1 hold3_1 vss {cwire}
Cw_hold3_2 hold3_2 vss {cwire}
Cw_hold3_3 hold3_3 vss {cwire}
Cw_hold3_4 hold3_4 vss {cwire}
Cw_hold3_5 hold3_5 vss {cwire}
Cw_hold3_6 hold3_6 vss {cwire}
Cw_hold3_7 hold3_7 vss {cwire}
Cw_hold3_8 hold3_8 vss {cwire}
Cw_hold4_1 hold4_1 vss {cwire}
Cw_hold4_2 hold4_2 vss {cwire}
Cw_hold4_3 hold4_3 vss {cwire}
Cw_hold4_4 hold4_4 vss {cwire}
Cw_hold4_5 hold4_5 vss {cwire}
Cw_hold4_6 hold4_6 vss {cwire}
Cw_hold4_7 hold4_7 vss {cwire}
Cw_hold4_8 hold4_8 vss {cwire}
Cw_hold5_1 hold5_1 vss {cwire}
Cw_hold5_2 hold5_2 vss {cwire}
Cw_hold5_3 hold5_3 vss {cwire}
Cw_hold5_4 hold5_4 vss {cwire}
Cw_hold5_5 hold5_5 vss {cwire}
Cw_hold5_6 hold5_6 vss {cwire}
Cw_hold5_7 hold5_7 vss {cwire}
Cw_hold5_8 hold5_8 vss {cwire}
Cw_hold6_1 hold6_1 vss {cwire}
Cw_hold6_2 hold6_2 vss {cwire}
Cw_hold6_3 hold6_3 vss {cwire}
Cw_hold6_4 hold6_4 vss {cwire}
Cw_hold6_5 hold6_5 vss {cwire}
Cw_hold6_6 hold6_6 vss {cwire}
Cw_hold6_7 hold6_7 vss {cwire}
Cw_hold6_8 hold6_8 vss {cwire}
Cw_hold7_1 hold7_1 vss {cwire}
Cw_hold7_2 hold7_2 vss {cwire}
Cw_hold7_3 hold7_3 vss {cwire}
Cw_hold7_4 hold7_4 vss {cwire}
Cw_hold7_5 hold7_5 vss {cwire}
Cw_hold7_6 hold7_6 vss {cwire}
Cw_hold7_7 hold7_7 vss {cwire}
Cw_hold7_8 hold7_8 vss {cwire}
Cw_hold8_1 hold8_1 vss {cwire}
Cw_hold8_2 hold8_2 vss {cwire}
Cw_hold8_3 hold8_3 vss {cwire}
Cw_hold8_4 hold8_4 vss {cwire}
Cw_hold8_5 hold8_5 vss {cwire}
Cw_hold8_6 hold8_6 vss {cwire}
Cw_hold8_7 hold8_7 vss {cwire}
Cw_hold8_8 hold8_8 vss {cwire}
Cw_hold9_1 hold9_1 vss {cwire}
Cw_hold9_2 hold9_2 vss {cwire}
Cw_hold9_3 hold9_3 vss {cwire}
Cw_hold9_4 hold9_4 vss {cwire}
Cw_hold9_5 hold9_5 vss {cwire}
Cw_hold9_6 hold9_6 vss {cwire}
Cw_hold9_7 hold9_7 vss {cwire}
Cw_hold9_8 hold9_8 vss {cwire}
Cw_hold10_1 hold10_1 vss {cwire}
Cw_hold10_2 hold10_2 vss {cwire}
Cw_hold10_3 hold10_3 vss {cwire}
Cw_hold10_4 hold10_4 vss {cwire}
Cw_hold10_5 hold10_5 vss {cwire}
Cw_hold10_6 hold10_6 vss {cwire}
Cw_hold10_7 hold10_7 vss {cwire}
Cw_hold10_8 hold10_8 vss {cwire}
Cw_hold11_1 hold11_1 vss {cwire}
Cw_hold11_2 hold11_2 vss {cwire}
Cw_hold11_3 hold11_3 vss {cwire}
Cw_hold11_4 hold11_4 vss {cwire}
Cw_hold11_5 hold11_5 vss {cwire}
Cw_hold11_6 hold11_6 vss {cwire}
Cw_hold11_7 hold11_7 vss {cwire}
Cw_hold11_8 hold11_8 vss {cwire}
Cw_tap tap vss {cwire}
Cw_half_a half_a vss {cwire}
Cw_half_n1 half_n1 vss {cwire}
Cw_half_n2 half_n2 vss {cwire}
Cw_half_b half_b vss {cwire}
Cw_half_t half_t vss {cwire}
Cw_half_c half_c vss {cwire}
Cw_half_ck half_ck vss {cwire}
Cw_quarter_a quarter_a vss {cwire}
Cw_quarter_n1 quarter_n1 vss {cwire}
Cw_quarter_n2 quarter_n2 vss {cwire}
Cw_quarter_b quarter_b vss {cwire}
Cw_quarter_t quarter_t vss {cwire}
Cw_quarter_c quarter_c vss {cwire}
Cw_ring_out ring_out vss {cwire}
.ends replica_ring
