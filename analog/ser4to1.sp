* 4:1 serialiser on quarter-rate phases
.subckt ser4to1 q0 q1 q2 q3 ph0 ph1 ph2 ph3 data vdd vss

* phase buffers
Nphin0n phase0_b ph0 vss vss nmos_rvt l=20n nfin=3 $ 3 fins: light load on the 100 ohm clock source
Nphin0p phase0_b ph0 vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: light load on the 100 ohm clock source
Nphbuf0n phase0 phase0_b vss vss nmos_rvt l=20n nfin=6 $ 6 fins: two flops and two NAND3 inputs
Nphbuf0p phase0 phase0_b vdd vdd pmos_rvt l=20n nfin=6 $ 6 fins: two flops and two NAND3 inputs
Nphin1n phase1_b ph1 vss vss nmos_rvt l=20n nfin=3 $ 3 fins: light load on the 100 ohm clock source
Nphin1p phase1_b ph1 vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: light load on the 100 ohm clock source
Nphbuf1n phase1 phase1_b vss vss nmos_rvt l=20n nfin=6 $ 6 fins: two flops and two NAND3 inputs
Nphbuf1p phase1 phase1_b vdd vdd pmos_rvt l=20n nfin=6 $ 6 fins: two flops and two NAND3 inputs
Nphin2n phase2_b ph2 vss vss nmos_rvt l=20n nfin=3 $ 3 fins: light load on the 100 ohm clock source
Nphin2p phase2_b ph2 vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: light load on the 100 ohm clock source
Nphbuf2n phase2 phase2_b vss vss nmos_rvt l=20n nfin=6 $ 6 fins: two flops and two NAND3 inputs
Nphbuf2p phase2 phase2_b vdd vdd pmos_rvt l=20n nfin=6 $ 6 fins: two flops and two NAND3 inputs
Nphin3n phase3_b ph3 vss vss nmos_rvt l=20n nfin=3 $ 3 fins: light load on the 100 ohm clock source
Nphin3p phase3_b ph3 vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: light load on the 100 ohm clock source
Nphbuf3n phase3 phase3_b vss vss nmos_rvt l=20n nfin=6 $ 6 fins: two flops and two NAND3 inputs
Nphbuf3p phase3 phase3_b vdd vdd pmos_rvt l=20n nfin=6 $ 6 fins: two flops and two NAND3 inputs

* retiming
* q0 and q1 are taken on ph2 and q2 and q3 on ph0, so every input is held across its own slot.
Nff0t1n q0 phase0 master0 vss nmos_rvt l=20n nfin=2 $ master gate, open while clock low
Nff0t1p q0 phase2 master0 vdd pmos_rvt l=20n nfin=2 $ master gate
Nff0i1n master0_b master0 vss vss nmos_rvt l=20n nfin=3 $ master inverter, 3 fins to overwrite the slave keeper
Nff0i1p master0_b master0 vdd vdd pmos_rvt l=20n nfin=3 $ master inverter
Nff0f1n master0 master0_b vss vss nmos_rvt l=20n nfin=1 $ keeper, 1 fin so the input gate wins
Nff0f1p master0 master0_b vdd vdd pmos_rvt l=20n nfin=1 $ keeper, 1 fin so the input gate wins
Nff0t2n master0_b phase2 slave0 vss nmos_rvt l=20n nfin=2 $ slave gate, open while clock high
Nff0t2p master0_b phase0 slave0 vdd pmos_rvt l=20n nfin=2 $ slave gate
Nff0i2n held0 slave0 vss vss nmos_rvt l=20n nfin=3 $ output inverter, drives the mux
Nff0i2p held0 slave0 vdd vdd pmos_rvt l=20n nfin=3 $ output inverter
Nff0f2n slave0 held0 vss vss nmos_rvt l=20n nfin=1 $ keeper, 1 fin so the slave gate wins
Nff0f2p slave0 held0 vdd vdd pmos_rvt l=20n nfin=1 $ keeper, 1 fin so the slave gate wins

Nff1t1n q1 phase0 master1 vss nmos_rvt l=20n nfin=2 $ master gate, open while clock low
Nff1t1p q1 phase2 master1 vdd pmos_rvt l=20n nfin=2 $ master gate
Nff1i1n master1_b master1 vss vss nmos_rvt l=20n nfin=3 $ master inverter, 3 fins to overwrite the slave keeper
Nff1i1p master1_b master1 vdd vdd pmos_rvt l=20n nfin=3 $ master inverter
Nff1f1n master1 master1_b vss vss nmos_rvt l=20n nfin=1 $ keeper, 1 fin so the input gate wins
Nff1f1p master1 master1_b vdd vdd pmos_rvt l=20n nfin=1 $ keeper, 1 fin so the input gate wins
Nff1t2n master1_b phase2 slave1 vss nmos_rvt l=20n nfin=2 $ slave gate, open while clock high
Nff1t2p master1_b phase0 slave1 vdd pmos_rvt l=20n nfin=2 $ slave gate
Nff1i2n held1 slave1 vss vss nmos_rvt l=20n nfin=3 $ output inverter, drives the mux
Nff1i2p held1 slave1 vdd vdd pmos_rvt l=20n nfin=3 $ output inverter
Nff1f2n slave1 held1 vss vss nmos_rvt l=20n nfin=1 $ keeper, 1 fin so the slave gate wins
Nff1f2p slave1 held1 vdd vdd pmos_rvt l=20n nfin=1 $ keeper, 1 fin so the slave gate wins

Nff2t1n q2 phase2 master2 vss nmos_rvt l=20n nfin=2 $ master gate, open while clock low
Nff2t1p q2 phase0 master2 vdd pmos_rvt l=20n nfin=2 $ master gate
Nff2i1n master2_b master2 vss vss nmos_rvt l=20n nfin=3 $ master inverter, 3 fins to overwrite the slave keeper
Nff2i1p master2_b master2 vdd vdd pmos_rvt l=20n nfin=3 $ master inverter
Nff2f1n master2 master2_b vss vss nmos_rvt l=20n nfin=1 $ keeper, 1 fin so the input gate wins
Nff2f1p master2 master2_b vdd vdd pmos_rvt l=20n nfin=1 $ keeper, 1 fin so the input gate wins
Nff2t2n master2_b phase0 slave2 vss nmos_rvt l=20n nfin=2 $ slave gate, open while clock high
Nff2t2p master2_b phase2 slave2 vdd pmos_rvt l=20n nfin=2 $ slave gate
Nff2i2n held2 slave2 vss vss nmos_rvt l=20n nfin=3 $ output inverter, drives the mux
Nff2i2p held2 slave2 vdd vdd pmos_rvt l=20n nfin=3 $ output inverter
Nff2f2n slave2 held2 vss vss nmos_rvt l=20n nfin=1 $ keeper, 1 fin so the slave gate wins
Nff2f2p slave2 held2 vdd vdd pmos_rvt l=20n nfin=1 $ keeper, 1 fin so the slave gate wins

Nff3t1n q3 phase2 master3 vss nmos_rvt l=20n nfin=2 $ master gate, open while clock low
Nff3t1p q3 phase0 master3 vdd pmos_rvt l=20n nfin=2 $ master gate
Nff3i1n master3_b master3 vss vss nmos_rvt l=20n nfin=3 $ master inverter, 3 fins to overwrite the slave keeper
Nff3i1p master3_b master3 vdd vdd pmos_rvt l=20n nfin=3 $ master inverter
Nff3f1n master3 master3_b vss vss nmos_rvt l=20n nfin=1 $ keeper, 1 fin so the input gate wins
Nff3f1p master3 master3_b vdd vdd pmos_rvt l=20n nfin=1 $ keeper, 1 fin so the input gate wins
Nff3t2n master3_b phase0 slave3 vss nmos_rvt l=20n nfin=2 $ slave gate, open while clock high
Nff3t2p master3_b phase2 slave3 vdd pmos_rvt l=20n nfin=2 $ slave gate
Nff3i2n held3 slave3 vss vss nmos_rvt l=20n nfin=3 $ output inverter, drives the mux
Nff3i2p held3 slave3 vdd vdd pmos_rvt l=20n nfin=3 $ output inverter
Nff3f2n slave3 held3 vss vss nmos_rvt l=20n nfin=1 $ keeper, 1 fin so the slave gate wins
Nff3f2p slave3 held3 vdd vdd pmos_rvt l=20n nfin=1 $ keeper, 1 fin so the slave gate wins

* slot select, q_k while ph_k high and ph_k+1 low
Nsel0n1 slot0_b held0 sel0_x1 vss nmos_rvt l=20n nfin=3 $ 3 fins: stack of three into one NAND4 input
Nsel0n2 sel0_x1 phase0 sel0_x2 vss nmos_rvt l=20n nfin=3 $ series stack
Nsel0n3 sel0_x2 phase3 vss vss nmos_rvt l=20n nfin=3 $ series stack
Nsel0p1 slot0_b held0 vdd vdd pmos_rvt l=20n nfin=2 $ parallel pull-up
Nsel0p2 slot0_b phase0 vdd vdd pmos_rvt l=20n nfin=2 $ parallel pull-up
Nsel0p3 slot0_b phase3 vdd vdd pmos_rvt l=20n nfin=2 $ parallel pull-up
Nsel1n1 slot1_b held1 sel1_x1 vss nmos_rvt l=20n nfin=3 $ 3 fins: stack of three into one NAND4 input
Nsel1n2 sel1_x1 phase1 sel1_x2 vss nmos_rvt l=20n nfin=3 $ series stack
Nsel1n3 sel1_x2 phase0 vss vss nmos_rvt l=20n nfin=3 $ series stack
Nsel1p1 slot1_b held1 vdd vdd pmos_rvt l=20n nfin=2 $ parallel pull-up
Nsel1p2 slot1_b phase1 vdd vdd pmos_rvt l=20n nfin=2 $ parallel pull-up
Nsel1p3 slot1_b phase0 vdd vdd pmos_rvt l=20n nfin=2 $ parallel pull-up
Nsel2n1 slot2_b held2 sel2_x1 vss nmos_rvt l=20n nfin=3 $ 3 fins: stack of three into one NAND4 input
Nsel2n2 sel2_x1 phase2 sel2_x2 vss nmos_rvt l=20n nfin=3 $ series stack
Nsel2n3 sel2_x2 phase1 vss vss nmos_rvt l=20n nfin=3 $ series stack
Nsel2p1 slot2_b held2 vdd vdd pmos_rvt l=20n nfin=2 $ parallel pull-up
Nsel2p2 slot2_b phase2 vdd vdd pmos_rvt l=20n nfin=2 $ parallel pull-up
Nsel2p3 slot2_b phase1 vdd vdd pmos_rvt l=20n nfin=2 $ parallel pull-up
Nsel3n1 slot3_b held3 sel3_x1 vss nmos_rvt l=20n nfin=3 $ 3 fins: stack of three into one NAND4 input
Nsel3n2 sel3_x1 phase3 sel3_x2 vss nmos_rvt l=20n nfin=3 $ series stack
Nsel3n3 sel3_x2 phase2 vss vss nmos_rvt l=20n nfin=3 $ series stack
Nsel3p1 slot3_b held3 vdd vdd pmos_rvt l=20n nfin=2 $ parallel pull-up
Nsel3p2 slot3_b phase3 vdd vdd pmos_rvt l=20n nfin=2 $ parallel pull-up
Nsel3p3 slot3_b phase2 vdd vdd pmos_rvt l=20n nfin=2 $ parallel pull-up

* output
Nmergen1 data slot0_b merge_x1 vss nmos_rvt l=20n nfin=6 $ 6 fins: four in series, data edge under 15 ps into the driver input
Nmergen2 merge_x1 slot1_b merge_x2 vss nmos_rvt l=20n nfin=6 $ series stack
Nmergen3 merge_x2 slot2_b merge_x3 vss nmos_rvt l=20n nfin=6 $ series stack
Nmergen4 merge_x3 slot3_b vss vss nmos_rvt l=20n nfin=6 $ series stack
Nmergep1 data slot0_b vdd vdd pmos_rvt l=20n nfin=4 $ parallel pull-up
Nmergep2 data slot1_b vdd vdd pmos_rvt l=20n nfin=4 $ parallel pull-up
Nmergep3 data slot2_b vdd vdd pmos_rvt l=20n nfin=4 $ parallel pull-up
Nmergep4 data slot3_b vdd vdd pmos_rvt l=20n nfin=4 $ parallel pull-up

* wire loads
Cw_phase0_b phase0_b vss {cwire}
Cw_phase0 phase0 vss {cwire}
Cw_phase1_b phase1_b vss {cwire}
Cw_phase1 phase1 vss {cwire}
Cw_phase2_b phase2_b vss {cwire}
Cw_phase2 phase2 vss {cwire}
Cw_phase3_b phase3_b vss {cwire}
Cw_phase3 phase3 vss {cwire}
Cw_master0 master0 vss {cwire}
Cw_master0_b master0_b vss {cwire}
Cw_slave0 slave0 vss {cwire}
Cw_held0 held0 vss {cwire}
Cw_master1 master1 vss {cwire}
Cw_master1_b master1_b vss {cwire}
Cw_slave1 slave1 vss {cwire}
Cw_held1 held1 vss {cwire}
Cw_master2 master2 vss {cwire}
Cw_master2_b master2_b vss {cwire}
Cw_slave2 slave2 vss {cwire}
Cw_held2 held2 vss {cwire}
Cw_master3 master3 vss {cwire}
Cw_master3_b master3_b vss {cwire}
Cw_slave3 slave3 vss {cwire}
Cw_held3 held3 vss {cwire}
Cw_slot0_b slot0_b vss {cwire}
Cw_sel0_x1 sel0_x1 vss {cwire}
Cw_sel0_x2 sel0_x2 vss {cwire}
Cw_slot1_b slot1_b vss {cwire}
Cw_sel1_x1 sel1_x1 vss {cwire}
Cw_sel1_x2 sel1_x2 vss {cwire}
Cw_slot2_b slot2_b vss {cwire}
Cw_sel2_x1 sel2_x1 vss {cwire}
Cw_sel2_x2 sel2_x2 vss {cwire}
Cw_slot3_b slot3_b vss {cwire}
Cw_sel3_x1 sel3_x1 vss {cwire}
Cw_sel3_x2 sel3_x2 vss {cwire}
Cw_data data vss {cwire}
Cw_merge_x1 merge_x1 vss {cwire}
Cw_merge_x2 merge_x2 vss {cwire}
Cw_merge_x3 merge_x3 vss {cwire}
.ends ser4to1
