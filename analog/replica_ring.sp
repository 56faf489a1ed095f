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
* 8.2 % at code 0 and 6.0 % at code 127 between 0.735 and 0.665 V, and the ring's period
* 6.7 %, between the two (drift bench, tt devices). The loads' channels sit on the rails,
* as the line's sit on its register outputs.
Nload1_1 vss s1 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload1_2 vss s1 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload1_3 vss s1 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload1_4 vdd s1 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload1_5 vdd s1 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload1_6 vdd s1 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload1_7 vdd s1 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload1_8 vdd s1 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload2_1 vss s2 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload2_2 vss s2 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload2_3 vss s2 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload2_4 vss s2 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload2_5 vdd s2 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload2_6 vdd s2 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload2_7 vdd s2 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload2_8 vdd s2 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload3_1 vss s3 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload3_2 vss s3 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload3_3 vss s3 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload3_4 vdd s3 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload3_5 vdd s3 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload3_6 vdd s3 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload3_7 vdd s3 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload3_8 vdd s3 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload4_1 vss s4 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload4_2 vss s4 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload4_3 vss s4 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload4_4 vss s4 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload4_5 vdd s4 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload4_6 vdd s4 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload4_7 vdd s4 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload4_8 vdd s4 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload5_1 vss s5 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload5_2 vss s5 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload5_3 vss s5 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload5_4 vdd s5 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload5_5 vdd s5 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload5_6 vdd s5 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload5_7 vdd s5 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload5_8 vdd s5 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload6_1 vss s6 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload6_2 vss s6 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload6_3 vss s6 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload6_4 vss s6 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload6_5 vdd s6 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload6_6 vdd s6 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload6_7 vdd s6 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload6_8 vdd s6 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload7_1 vss s7 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload7_2 vss s7 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload7_3 vss s7 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload7_4 vdd s7 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload7_5 vdd s7 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload7_6 vdd s7 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload7_7 vdd s7 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload7_8 vdd s7 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload8_1 vss s8 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload8_2 vss s8 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload8_3 vss s8 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload8_4 vss s8 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload8_5 vdd s8 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload8_6 vdd s8 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload8_7 vdd s8 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload8_8 vdd s8 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload9_1 vss s9 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload9_2 vss s9 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload9_3 vss s9 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload9_4 vdd s9 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload9_5 vdd s9 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload9_6 vdd s9 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload9_7 vdd s9 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload9_8 vdd s9 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload10_1 vss s10 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload10_2 vss s10 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload10_3 vss s10 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload10_4 vss s10 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload10_5 vdd s10 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload10_6 vdd s10 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload10_7 vdd s10 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload10_8 vdd s10 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload11_1 vss s11 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload11_2 vss s11 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload11_3 vss s11 vss vss nmos_slvt l=20n nfin=7 $ line unit load, on
Nload11_4 vdd s11 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload11_5 vdd s11 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload11_6 vdd s11 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload11_7 vdd s11 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off
Nload11_8 vdd s11 vdd vss nmos_slvt l=20n nfin=7 $ line unit load, off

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
