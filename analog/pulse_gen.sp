* Strobe generator, one pulse a UI
.subckt pulse_gen ph0 ph1 ph2 ph3 w0 w1 strobe vdd vss

* width code
* A load is an NMOS gate on a falling trail node with source and drain on the code line, so it
* holds its channel only while its bit is set.
Nw0invn w0_b w0 vss vss nmos_rvt l=20n nfin=1 $ static, minimum
Nw0invp w0_b w0 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum
Nw1invn w1_b w1 vss vss nmos_rvt l=20n nfin=1 $ static, minimum
Nw1invp w1_b w1 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum

* Each slot's pulse runs from the rise of ph_k at the lead tap to the same edge at the trail tap,
* so its width is a few stage delays and does not depend on the other phases.
* phase 0
Nin0n phase0_b ph0 vss vss nmos_rvt l=20n nfin=3 $ 3 fins: light load on the 100 ohm clock source
Nin0p phase0_b ph0 vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: light load on the 100 ohm clock source
Nc0_1n centre0_1 phase0_b vss vss nmos_rvt l=20n nfin=2 $ 2 fins: centring delay
Nc0_1p centre0_1 phase0_b vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: centring delay
Nc0_2n centre0_2 centre0_1 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: centring delay
Nc0_2p centre0_2 centre0_1 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: centring delay
Nc0_2load vss centre0_2 vss vss nmos_rvt l=20n nfin=24 $ 24 fins: holds the strobe behind the data
Nlead0n lead0 centre0_2 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: lead tap, one NAND2 input and the trail chain
Nlead0p lead0 centre0_2 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: lead tap, one NAND2 input and the trail chain
Nd0_1n delay0_1 lead0 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: weak, so the code loads give a large step
Nd0_1p delay0_1 lead0 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: weak, so the code loads give a large step
Nd0_1w0 w0_b delay0_1 w0_b vss nmos_rvt l=20n nfin=9 $ 9 fins: load while w0 is set
Nd0_1w1 w1_b delay0_1 w1_b vss nmos_rvt l=20n nfin=18 $ 18 fins: load while w1 is set
Nd0_1base vss delay0_1 vss vss nmos_rvt l=20n nfin=10 $ 10 fins: sets the shortest width
Nd0_2n delay0_2 delay0_1 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: delay
Nd0_2p delay0_2 delay0_1 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: delay
Nd0_3n trail0 delay0_2 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: trail tap, one NAND2 input
Nd0_3p trail0 delay0_2 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: trail tap, one NAND2 input
Nslot0n1 pulse0_b lead0 slot0_x vss nmos_rvt l=20n nfin=2 $ 2 fins: one merge input
Nslot0n2 slot0_x trail0 vss vss nmos_rvt l=20n nfin=2 $ series pair
Nslot0p1 pulse0_b lead0 vdd vdd pmos_rvt l=20n nfin=2 $ parallel pull-up
Nslot0p2 pulse0_b trail0 vdd vdd pmos_rvt l=20n nfin=2 $ parallel pull-up

* phase 1
Nin1n phase1_b ph1 vss vss nmos_rvt l=20n nfin=3 $ 3 fins: light load on the 100 ohm clock source
Nin1p phase1_b ph1 vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: light load on the 100 ohm clock source
Nc1_1n centre1_1 phase1_b vss vss nmos_rvt l=20n nfin=2 $ 2 fins: centring delay
Nc1_1p centre1_1 phase1_b vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: centring delay
Nc1_2n centre1_2 centre1_1 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: centring delay
Nc1_2p centre1_2 centre1_1 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: centring delay
Nc1_2load vss centre1_2 vss vss nmos_rvt l=20n nfin=24 $ 24 fins: holds the strobe behind the data
Nlead1n lead1 centre1_2 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: lead tap, one NAND2 input and the trail chain
Nlead1p lead1 centre1_2 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: lead tap, one NAND2 input and the trail chain
Nd1_1n delay1_1 lead1 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: weak, so the code loads give a large step
Nd1_1p delay1_1 lead1 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: weak, so the code loads give a large step
Nd1_1w0 w0_b delay1_1 w0_b vss nmos_rvt l=20n nfin=9 $ 9 fins: load while w0 is set
Nd1_1w1 w1_b delay1_1 w1_b vss nmos_rvt l=20n nfin=18 $ 18 fins: load while w1 is set
Nd1_1base vss delay1_1 vss vss nmos_rvt l=20n nfin=10 $ 10 fins: sets the shortest width
Nd1_2n delay1_2 delay1_1 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: delay
Nd1_2p delay1_2 delay1_1 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: delay
Nd1_3n trail1 delay1_2 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: trail tap, one NAND2 input
Nd1_3p trail1 delay1_2 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: trail tap, one NAND2 input
Nslot1n1 pulse1_b lead1 slot1_x vss nmos_rvt l=20n nfin=2 $ 2 fins: one merge input
Nslot1n2 slot1_x trail1 vss vss nmos_rvt l=20n nfin=2 $ series pair
Nslot1p1 pulse1_b lead1 vdd vdd pmos_rvt l=20n nfin=2 $ parallel pull-up
Nslot1p2 pulse1_b trail1 vdd vdd pmos_rvt l=20n nfin=2 $ parallel pull-up

* phase 2
Nin2n phase2_b ph2 vss vss nmos_rvt l=20n nfin=3 $ 3 fins: light load on the 100 ohm clock source
Nin2p phase2_b ph2 vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: light load on the 100 ohm clock source
Nc2_1n centre2_1 phase2_b vss vss nmos_rvt l=20n nfin=2 $ 2 fins: centring delay
Nc2_1p centre2_1 phase2_b vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: centring delay
Nc2_2n centre2_2 centre2_1 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: centring delay
Nc2_2p centre2_2 centre2_1 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: centring delay
Nc2_2load vss centre2_2 vss vss nmos_rvt l=20n nfin=24 $ 24 fins: holds the strobe behind the data
Nlead2n lead2 centre2_2 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: lead tap, one NAND2 input and the trail chain
Nlead2p lead2 centre2_2 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: lead tap, one NAND2 input and the trail chain
Nd2_1n delay2_1 lead2 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: weak, so the code loads give a large step
Nd2_1p delay2_1 lead2 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: weak, so the code loads give a large step
Nd2_1w0 w0_b delay2_1 w0_b vss nmos_rvt l=20n nfin=9 $ 9 fins: load while w0 is set
Nd2_1w1 w1_b delay2_1 w1_b vss nmos_rvt l=20n nfin=18 $ 18 fins: load while w1 is set
Nd2_1base vss delay2_1 vss vss nmos_rvt l=20n nfin=10 $ 10 fins: sets the shortest width
Nd2_2n delay2_2 delay2_1 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: delay
Nd2_2p delay2_2 delay2_1 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: delay
Nd2_3n trail2 delay2_2 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: trail tap, one NAND2 input
Nd2_3p trail2 delay2_2 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: trail tap, one NAND2 input
Nslot2n1 pulse2_b lead2 slot2_x vss nmos_rvt l=20n nfin=2 $ 2 fins: one merge input
Nslot2n2 slot2_x trail2 vss vss nmos_rvt l=20n nfin=2 $ series pair
Nslot2p1 pulse2_b lead2 vdd vdd pmos_rvt l=20n nfin=2 $ parallel pull-up
Nslot2p2 pulse2_b trail2 vdd vdd pmos_rvt l=20n nfin=2 $ parallel pull-up

* phase 3
Nin3n phase3_b ph3 vss vss nmos_rvt l=20n nfin=3 $ 3 fins: light load on the 100 ohm clock source
Nin3p phase3_b ph3 vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: light load on the 100 ohm clock source
Nc3_1n centre3_1 phase3_b vss vss nmos_rvt l=20n nfin=2 $ 2 fins: centring delay
Nc3_1p centre3_1 phase3_b vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: centring delay
Nc3_2n centre3_2 centre3_1 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: centring delay
Nc3_2p centre3_2 centre3_1 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: centring delay
Nc3_2load vss centre3_2 vss vss nmos_rvt l=20n nfin=24 $ 24 fins: holds the strobe behind the data
Nlead3n lead3 centre3_2 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: lead tap, one NAND2 input and the trail chain
Nlead3p lead3 centre3_2 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: lead tap, one NAND2 input and the trail chain
Nd3_1n delay3_1 lead3 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: weak, so the code loads give a large step
Nd3_1p delay3_1 lead3 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: weak, so the code loads give a large step
Nd3_1w0 w0_b delay3_1 w0_b vss nmos_rvt l=20n nfin=9 $ 9 fins: load while w0 is set
Nd3_1w1 w1_b delay3_1 w1_b vss nmos_rvt l=20n nfin=18 $ 18 fins: load while w1 is set
Nd3_1base vss delay3_1 vss vss nmos_rvt l=20n nfin=10 $ 10 fins: sets the shortest width
Nd3_2n delay3_2 delay3_1 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: delay
Nd3_2p delay3_2 delay3_1 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: delay
Nd3_3n trail3 delay3_2 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: trail tap, one NAND2 input
Nd3_3p trail3 delay3_2 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: trail tap, one NAND2 input
Nslot3n1 pulse3_b lead3 slot3_x vss nmos_rvt l=20n nfin=2 $ 2 fins: one merge input
Nslot3n2 slot3_x trail3 vss vss nmos_rvt l=20n nfin=2 $ series pair
Nslot3p1 pulse3_b lead3 vdd vdd pmos_rvt l=20n nfin=2 $ parallel pull-up
Nslot3p2 pulse3_b trail3 vdd vdd pmos_rvt l=20n nfin=2 $ parallel pull-up

* merge
* A tree of two-input gates. Each series pair is built twice with its inputs in opposite order,
* so every slot's pulse passes the same stack positions (a four-high stack put the slots' coil
* pulses 4.2 ps apart at tt). The strobe starts through the parallel devices and ends through
* the series pairs, whose sizes set its width.
Npair02n1 pair02 pulse0_b pair02_x1 vss nmos_rvt l=20n nfin=2 $ 2 fins: one half of the series pair
Npair02n2 pair02_x1 pulse2_b vss vss nmos_rvt l=20n nfin=2 $ series pair
Npair02n3 pair02 pulse2_b pair02_x2 vss nmos_rvt l=20n nfin=2 $ other half, inputs swapped
Npair02n4 pair02_x2 pulse0_b vss vss nmos_rvt l=20n nfin=2 $ series pair
Npair02p1 pair02 pulse0_b vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: starts the strobe
Npair02p2 pair02 pulse2_b vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: starts the strobe
Npair13n1 pair13 pulse1_b pair13_x1 vss nmos_rvt l=20n nfin=2 $ 2 fins: one half of the series pair
Npair13n2 pair13_x1 pulse3_b vss vss nmos_rvt l=20n nfin=2 $ series pair
Npair13n3 pair13 pulse3_b pair13_x2 vss nmos_rvt l=20n nfin=2 $ other half, inputs swapped
Npair13n4 pair13_x2 pulse1_b vss vss nmos_rvt l=20n nfin=2 $ series pair
Npair13p1 pair13 pulse1_b vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: starts the strobe
Npair13p2 pair13 pulse3_b vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: starts the strobe
Nmergep1 merge_x1 pair02 vdd vdd pmos_rvt l=20n nfin=5 $ 5 fins: one half of the series pair
Nmergep2 strobe_b pair13 merge_x1 vdd pmos_rvt l=20n nfin=5 $ series pair
Nmergep3 merge_x2 pair13 vdd vdd pmos_rvt l=20n nfin=5 $ other half, inputs swapped
Nmergep4 strobe_b pair02 merge_x2 vdd pmos_rvt l=20n nfin=5 $ series pair
Nmergen1 strobe_b pair02 vss vss nmos_rvt l=20n nfin=4 $ 4 fins: starts the strobe
Nmergen2 strobe_b pair13 vss vss nmos_rvt l=20n nfin=4 $ 4 fins: starts the strobe
Nstroben strobe strobe_b vss vss nmos_rvt l=20n nfin=4 $ 4 fins: drives the driver's gating and latch clock
Nstrobep strobe strobe_b vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: drives the driver's gating and latch clock

* wire loads
Cw_w0_b w0_b vss {cwire}
Cw_w1_b w1_b vss {cwire}
Cw_centre0_1 centre0_1 vss {cwire}
Cw_centre0_2 centre0_2 vss {cwire}
Cw_phase0_b phase0_b vss {cwire}
Cw_lead0 lead0 vss {cwire}
Cw_delay0_1 delay0_1 vss {cwire}
Cw_delay0_2 delay0_2 vss {cwire}
Cw_trail0 trail0 vss {cwire}
Cw_pulse0_b pulse0_b vss {cwire}
Cw_slot0_x slot0_x vss {cwire}
Cw_centre1_1 centre1_1 vss {cwire}
Cw_centre1_2 centre1_2 vss {cwire}
Cw_phase1_b phase1_b vss {cwire}
Cw_lead1 lead1 vss {cwire}
Cw_delay1_1 delay1_1 vss {cwire}
Cw_delay1_2 delay1_2 vss {cwire}
Cw_trail1 trail1 vss {cwire}
Cw_pulse1_b pulse1_b vss {cwire}
Cw_slot1_x slot1_x vss {cwire}
Cw_centre2_1 centre2_1 vss {cwire}
Cw_centre2_2 centre2_2 vss {cwire}
Cw_phase2_b phase2_b vss {cwire}
Cw_lead2 lead2 vss {cwire}
Cw_delay2_1 delay2_1 vss {cwire}
Cw_delay2_2 delay2_2 vss {cwire}
Cw_trail2 trail2 vss {cwire}
Cw_pulse2_b pulse2_b vss {cwire}
Cw_slot2_x slot2_x vss {cwire}
Cw_centre3_1 centre3_1 vss {cwire}
Cw_centre3_2 centre3_2 vss {cwire}
Cw_phase3_b phase3_b vss {cwire}
Cw_lead3 lead3 vss {cwire}
Cw_delay3_1 delay3_1 vss {cwire}
Cw_delay3_2 delay3_2 vss {cwire}
Cw_trail3 trail3 vss {cwire}
Cw_pulse3_b pulse3_b vss {cwire}
Cw_slot3_x slot3_x vss {cwire}
Cw_strobe strobe vss {cwire}
Cw_pair02 pair02 vss {cwire}
Cw_pair02_x1 pair02_x1 vss {cwire}
Cw_pair02_x2 pair02_x2 vss {cwire}
Cw_pair13 pair13 vss {cwire}
Cw_pair13_x1 pair13_x1 vss {cwire}
Cw_pair13_x2 pair13_x2 vss {cwire}
Cw_strobe_b strobe_b vss {cwire}
Cw_merge_x1 merge_x1 vss {cwire}
Cw_merge_x2 merge_x2 vss {cwire}
.ends pulse_gen
