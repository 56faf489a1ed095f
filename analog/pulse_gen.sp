* Strobe generator, one pulse a UI centred in the bit
.subckt pulse_gen ph0 ph1 ph2 ph3 w0 w1 strobe vdd vss

* width code
* The MOS loads switch by their channel: a channel held at vdd leaves only the overlap capacitance.
* An NMOS load slows only a falling edge, so each sits where its own edge falls.
Nw0invn w0_b w0 vss vss nmos_rvt l=20n nfin=1 $ static, minimum
Nw0invp w0_b w0 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum
Nw1invn w1_b w1 vss vss nmos_rvt l=20n nfin=1 $ static, minimum
Nw1invp w1_b w1 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum

* Each pulse is ph_k delayed to the lead tap and the complement phase ph_k+2 delayed to the trail tap.
* Every slot then uses the same pair of edges, so the four slots get the same width.
* phase 0 delay chain
Nch0s1n delay0_1 ph0 vss vss nmos_rvt l=20n nfin=3 $ 3 fins: light load on the 100 ohm clock source
Nch0s1p delay0_1 ph0 vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: light load on the 100 ohm clock source
Nch0s2n delay0_2 delay0_1 vss vss nmos_rvt l=20n nfin=3 $ 3 fins: centring delay
Nch0s2p delay0_2 delay0_1 vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: centring delay
Nch0s3n delay0_3 delay0_2 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: weak so the lead loads give 5 ps a code step
Nch0s3p delay0_3 delay0_2 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: weak so the lead loads give 5 ps a code step
Nch0leadw0 w0 delay0_3 w0 vss nmos_rvt l=20n nfin=14 $ 14 fins: load while w0 is low, lead half a step later
Nch0leadw1 w1 delay0_3 w1 vss nmos_rvt l=20n nfin=28 $ 28 fins: load while w1 is low, lead half a step later
Nch0s4n delay0_4 delay0_3 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: lead tap, one NAND2 input and the next stage
Nch0s4p delay0_4 delay0_3 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: lead tap, one NAND2 input and the next stage
Nch0s5n delay0_5 delay0_4 vss vss nmos_rvt l=20n nfin=3 $ 3 fins: sets the minimum width near 20 ps
Nch0s5p delay0_5 delay0_4 vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: sets the minimum width near 20 ps
Nch0s6n delay0_6 delay0_5 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: weak so the trail loads give 10 ps a code step
Nch0s6p delay0_6 delay0_5 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: weak so the trail loads give 10 ps a code step
Nch0trailw0 w0_b delay0_6 w0_b vss nmos_rvt l=20n nfin=16 $ 16 fins: load while w0 is high, trail later
Nch0trailw1 w1_b delay0_6 w1_b vss nmos_rvt l=20n nfin=32 $ 32 fins: load while w1 is high, trail later
Nch0s7n delay0_7 delay0_6 vss vss nmos_rvt l=20n nfin=3 $ 3 fins: sets the minimum width near 20 ps
Nch0s7p delay0_7 delay0_6 vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: sets the minimum width near 20 ps
Nch0s8n delay0_8 delay0_7 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: trail tap, one NAND2 input
Nch0s8p delay0_8 delay0_7 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: trail tap, one NAND2 input

* phase 1 delay chain
Nch1s1n delay1_1 ph1 vss vss nmos_rvt l=20n nfin=3 $ 3 fins: light load on the 100 ohm clock source
Nch1s1p delay1_1 ph1 vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: light load on the 100 ohm clock source
Nch1s2n delay1_2 delay1_1 vss vss nmos_rvt l=20n nfin=3 $ 3 fins: centring delay
Nch1s2p delay1_2 delay1_1 vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: centring delay
Nch1s3n delay1_3 delay1_2 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: weak so the lead loads give 5 ps a code step
Nch1s3p delay1_3 delay1_2 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: weak so the lead loads give 5 ps a code step
Nch1leadw0 w0 delay1_3 w0 vss nmos_rvt l=20n nfin=14 $ 14 fins: load while w0 is low, lead half a step later
Nch1leadw1 w1 delay1_3 w1 vss nmos_rvt l=20n nfin=28 $ 28 fins: load while w1 is low, lead half a step later
Nch1s4n delay1_4 delay1_3 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: lead tap, one NAND2 input and the next stage
Nch1s4p delay1_4 delay1_3 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: lead tap, one NAND2 input and the next stage
Nch1s5n delay1_5 delay1_4 vss vss nmos_rvt l=20n nfin=3 $ 3 fins: sets the minimum width near 20 ps
Nch1s5p delay1_5 delay1_4 vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: sets the minimum width near 20 ps
Nch1s6n delay1_6 delay1_5 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: weak so the trail loads give 10 ps a code step
Nch1s6p delay1_6 delay1_5 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: weak so the trail loads give 10 ps a code step
Nch1trailw0 w0_b delay1_6 w0_b vss nmos_rvt l=20n nfin=16 $ 16 fins: load while w0 is high, trail later
Nch1trailw1 w1_b delay1_6 w1_b vss nmos_rvt l=20n nfin=32 $ 32 fins: load while w1 is high, trail later
Nch1s7n delay1_7 delay1_6 vss vss nmos_rvt l=20n nfin=3 $ 3 fins: sets the minimum width near 20 ps
Nch1s7p delay1_7 delay1_6 vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: sets the minimum width near 20 ps
Nch1s8n delay1_8 delay1_7 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: trail tap, one NAND2 input
Nch1s8p delay1_8 delay1_7 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: trail tap, one NAND2 input

* phase 2 delay chain
Nch2s1n delay2_1 ph2 vss vss nmos_rvt l=20n nfin=3 $ 3 fins: light load on the 100 ohm clock source
Nch2s1p delay2_1 ph2 vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: light load on the 100 ohm clock source
Nch2s2n delay2_2 delay2_1 vss vss nmos_rvt l=20n nfin=3 $ 3 fins: centring delay
Nch2s2p delay2_2 delay2_1 vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: centring delay
Nch2s3n delay2_3 delay2_2 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: weak so the lead loads give 5 ps a code step
Nch2s3p delay2_3 delay2_2 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: weak so the lead loads give 5 ps a code step
Nch2leadw0 w0 delay2_3 w0 vss nmos_rvt l=20n nfin=14 $ 14 fins: load while w0 is low, lead half a step later
Nch2leadw1 w1 delay2_3 w1 vss nmos_rvt l=20n nfin=28 $ 28 fins: load while w1 is low, lead half a step later
Nch2s4n delay2_4 delay2_3 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: lead tap, one NAND2 input and the next stage
Nch2s4p delay2_4 delay2_3 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: lead tap, one NAND2 input and the next stage
Nch2s5n delay2_5 delay2_4 vss vss nmos_rvt l=20n nfin=3 $ 3 fins: sets the minimum width near 20 ps
Nch2s5p delay2_5 delay2_4 vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: sets the minimum width near 20 ps
Nch2s6n delay2_6 delay2_5 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: weak so the trail loads give 10 ps a code step
Nch2s6p delay2_6 delay2_5 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: weak so the trail loads give 10 ps a code step
Nch2trailw0 w0_b delay2_6 w0_b vss nmos_rvt l=20n nfin=16 $ 16 fins: load while w0 is high, trail later
Nch2trailw1 w1_b delay2_6 w1_b vss nmos_rvt l=20n nfin=32 $ 32 fins: load while w1 is high, trail later
Nch2s7n delay2_7 delay2_6 vss vss nmos_rvt l=20n nfin=3 $ 3 fins: sets the minimum width near 20 ps
Nch2s7p delay2_7 delay2_6 vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: sets the minimum width near 20 ps
Nch2s8n delay2_8 delay2_7 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: trail tap, one NAND2 input
Nch2s8p delay2_8 delay2_7 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: trail tap, one NAND2 input

* phase 3 delay chain
Nch3s1n delay3_1 ph3 vss vss nmos_rvt l=20n nfin=3 $ 3 fins: light load on the 100 ohm clock source
Nch3s1p delay3_1 ph3 vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: light load on the 100 ohm clock source
Nch3s2n delay3_2 delay3_1 vss vss nmos_rvt l=20n nfin=3 $ 3 fins: centring delay
Nch3s2p delay3_2 delay3_1 vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: centring delay
Nch3s3n delay3_3 delay3_2 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: weak so the lead loads give 5 ps a code step
Nch3s3p delay3_3 delay3_2 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: weak so the lead loads give 5 ps a code step
Nch3leadw0 w0 delay3_3 w0 vss nmos_rvt l=20n nfin=14 $ 14 fins: load while w0 is low, lead half a step later
Nch3leadw1 w1 delay3_3 w1 vss nmos_rvt l=20n nfin=28 $ 28 fins: load while w1 is low, lead half a step later
Nch3s4n delay3_4 delay3_3 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: lead tap, one NAND2 input and the next stage
Nch3s4p delay3_4 delay3_3 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: lead tap, one NAND2 input and the next stage
Nch3s5n delay3_5 delay3_4 vss vss nmos_rvt l=20n nfin=3 $ 3 fins: sets the minimum width near 20 ps
Nch3s5p delay3_5 delay3_4 vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: sets the minimum width near 20 ps
Nch3s6n delay3_6 delay3_5 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: weak so the trail loads give 10 ps a code step
Nch3s6p delay3_6 delay3_5 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: weak so the trail loads give 10 ps a code step
Nch3trailw0 w0_b delay3_6 w0_b vss nmos_rvt l=20n nfin=16 $ 16 fins: load while w0 is high, trail later
Nch3trailw1 w1_b delay3_6 w1_b vss nmos_rvt l=20n nfin=32 $ 32 fins: load while w1 is high, trail later
Nch3s7n delay3_7 delay3_6 vss vss nmos_rvt l=20n nfin=3 $ 3 fins: sets the minimum width near 20 ps
Nch3s7p delay3_7 delay3_6 vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: sets the minimum width near 20 ps
Nch3s8n delay3_8 delay3_7 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: trail tap, one NAND2 input
Nch3s8p delay3_8 delay3_7 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: trail tap, one NAND2 input

* pulse per phase
Nslot0n1 pulse0_b delay0_4 slot0_x vss nmos_rvt l=20n nfin=2 $ 2 fins: one NAND4 input
Nslot0n2 slot0_x delay2_8 vss vss nmos_rvt l=20n nfin=2 $ series pair
Nslot0p1 pulse0_b delay0_4 vdd vdd pmos_rvt l=20n nfin=2 $ parallel pull-up
Nslot0p2 pulse0_b delay2_8 vdd vdd pmos_rvt l=20n nfin=2 $ parallel pull-up
Nslot1n1 pulse1_b delay1_4 slot1_x vss nmos_rvt l=20n nfin=2 $ 2 fins: one NAND4 input
Nslot1n2 slot1_x delay3_8 vss vss nmos_rvt l=20n nfin=2 $ series pair
Nslot1p1 pulse1_b delay1_4 vdd vdd pmos_rvt l=20n nfin=2 $ parallel pull-up
Nslot1p2 pulse1_b delay3_8 vdd vdd pmos_rvt l=20n nfin=2 $ parallel pull-up
Nslot2n1 pulse2_b delay2_4 slot2_x vss nmos_rvt l=20n nfin=2 $ 2 fins: one NAND4 input
Nslot2n2 slot2_x delay0_8 vss vss nmos_rvt l=20n nfin=2 $ series pair
Nslot2p1 pulse2_b delay2_4 vdd vdd pmos_rvt l=20n nfin=2 $ parallel pull-up
Nslot2p2 pulse2_b delay0_8 vdd vdd pmos_rvt l=20n nfin=2 $ parallel pull-up
Nslot3n1 pulse3_b delay3_4 slot3_x vss nmos_rvt l=20n nfin=2 $ 2 fins: one NAND4 input
Nslot3n2 slot3_x delay1_8 vss vss nmos_rvt l=20n nfin=2 $ series pair
Nslot3p1 pulse3_b delay3_4 vdd vdd pmos_rvt l=20n nfin=2 $ parallel pull-up
Nslot3p2 pulse3_b delay1_8 vdd vdd pmos_rvt l=20n nfin=2 $ parallel pull-up
Nmergen1 strobe pulse0_b merge_x1 vss nmos_rvt l=20n nfin=6 $ 6 fins: four in series, drives two NAND2 inputs in the driver
Nmergen2 merge_x1 pulse1_b merge_x2 vss nmos_rvt l=20n nfin=6 $ series stack
Nmergen3 merge_x2 pulse2_b merge_x3 vss nmos_rvt l=20n nfin=6 $ series stack
Nmergen4 merge_x3 pulse3_b vss vss nmos_rvt l=20n nfin=6 $ series stack
Nmergep1 strobe pulse0_b vdd vdd pmos_rvt l=20n nfin=3 $ parallel pull-up
Nmergep2 strobe pulse1_b vdd vdd pmos_rvt l=20n nfin=3 $ parallel pull-up
Nmergep3 strobe pulse2_b vdd vdd pmos_rvt l=20n nfin=3 $ parallel pull-up
Nmergep4 strobe pulse3_b vdd vdd pmos_rvt l=20n nfin=3 $ parallel pull-up

* wire loads
Cw_w0_b w0_b vss {cwire}
Cw_w1_b w1_b vss {cwire}
Cw_delay0_1 delay0_1 vss {cwire}
Cw_delay0_2 delay0_2 vss {cwire}
Cw_delay0_3 delay0_3 vss {cwire}
Cw_delay0_4 delay0_4 vss {cwire}
Cw_delay0_5 delay0_5 vss {cwire}
Cw_delay0_6 delay0_6 vss {cwire}
Cw_delay0_7 delay0_7 vss {cwire}
Cw_delay0_8 delay0_8 vss {cwire}
Cw_delay1_1 delay1_1 vss {cwire}
Cw_delay1_2 delay1_2 vss {cwire}
Cw_delay1_3 delay1_3 vss {cwire}
Cw_delay1_4 delay1_4 vss {cwire}
Cw_delay1_5 delay1_5 vss {cwire}
Cw_delay1_6 delay1_6 vss {cwire}
Cw_delay1_7 delay1_7 vss {cwire}
Cw_delay1_8 delay1_8 vss {cwire}
Cw_delay2_1 delay2_1 vss {cwire}
Cw_delay2_2 delay2_2 vss {cwire}
Cw_delay2_3 delay2_3 vss {cwire}
Cw_delay2_4 delay2_4 vss {cwire}
Cw_delay2_5 delay2_5 vss {cwire}
Cw_delay2_6 delay2_6 vss {cwire}
Cw_delay2_7 delay2_7 vss {cwire}
Cw_delay2_8 delay2_8 vss {cwire}
Cw_delay3_1 delay3_1 vss {cwire}
Cw_delay3_2 delay3_2 vss {cwire}
Cw_delay3_3 delay3_3 vss {cwire}
Cw_delay3_4 delay3_4 vss {cwire}
Cw_delay3_5 delay3_5 vss {cwire}
Cw_delay3_6 delay3_6 vss {cwire}
Cw_delay3_7 delay3_7 vss {cwire}
Cw_delay3_8 delay3_8 vss {cwire}
Cw_pulse0_b pulse0_b vss {cwire}
Cw_slot0_x slot0_x vss {cwire}
Cw_pulse1_b pulse1_b vss {cwire}
Cw_slot1_x slot1_x vss {cwire}
Cw_pulse2_b pulse2_b vss {cwire}
Cw_slot2_x slot2_x vss {cwire}
Cw_pulse3_b pulse3_b vss {cwire}
Cw_slot3_x slot3_x vss {cwire}
Cw_strobe strobe vss {cwire}
Cw_merge_x1 merge_x1 vss {cwire}
Cw_merge_x2 merge_x2 vss {cwire}
Cw_merge_x3 merge_x3 vss {cwire}
.ends pulse_gen
