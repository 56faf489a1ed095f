* 8:4 serialiser, word retimed on ck and muxed in halves
.subckt ser8to4 d0 d1 d2 d3 d4 d5 d6 d7 ck ckb q0 q1 q2 q3 vdd vss

* clock buffers
* Each clock comes from its own complement so both phases see one inverter delay.
Nck_bufn clock ckb vss vss nmos_rvt l=20n nfin=8 $ 8 fins: 8 flops and 4 muxes, about 60 fins of gate
Nck_bufp clock ckb vdd vdd pmos_rvt l=20n nfin=8 $ 8 fins: 8 flops and 4 muxes, about 60 fins of gate
Nckb_bufn clock_b ck vss vss nmos_rvt l=20n nfin=8 $ 8 fins: same load as the true phase
Nckb_bufp clock_b ck vdd vdd pmos_rvt l=20n nfin=8 $ 8 fins: same load as the true phase

* word retiming on ck rising
Nff0t1n d0 clock_b master0 vss nmos_rvt l=20n nfin=2 $ master gate, open while clock low
Nff0t1p d0 clock master0 vdd pmos_rvt l=20n nfin=2 $ master gate
Nff0i1n master0_b master0 vss vss nmos_rvt l=20n nfin=3 $ master inverter, 3 fins to overwrite the slave keeper
Nff0i1p master0_b master0 vdd vdd pmos_rvt l=20n nfin=3 $ master inverter
Nff0f1n master0 master0_b vss vss nmos_rvt l=20n nfin=1 $ keeper, 1 fin so the input gate wins
Nff0f1p master0 master0_b vdd vdd pmos_rvt l=20n nfin=1 $ keeper, 1 fin so the input gate wins
Nff0t2n master0_b clock slave0 vss nmos_rvt l=20n nfin=2 $ slave gate, open while clock high
Nff0t2p master0_b clock_b slave0 vdd pmos_rvt l=20n nfin=2 $ slave gate
Nff0i2n word0 slave0 vss vss nmos_rvt l=20n nfin=3 $ output inverter, drives the mux
Nff0i2p word0 slave0 vdd vdd pmos_rvt l=20n nfin=3 $ output inverter
Nff0f2n slave0 word0 vss vss nmos_rvt l=20n nfin=1 $ keeper, 1 fin so the slave gate wins
Nff0f2p slave0 word0 vdd vdd pmos_rvt l=20n nfin=1 $ keeper, 1 fin so the slave gate wins

Nff1t1n d1 clock_b master1 vss nmos_rvt l=20n nfin=2 $ master gate, open while clock low
Nff1t1p d1 clock master1 vdd pmos_rvt l=20n nfin=2 $ master gate
Nff1i1n master1_b master1 vss vss nmos_rvt l=20n nfin=3 $ master inverter, 3 fins to overwrite the slave keeper
Nff1i1p master1_b master1 vdd vdd pmos_rvt l=20n nfin=3 $ master inverter
Nff1f1n master1 master1_b vss vss nmos_rvt l=20n nfin=1 $ keeper, 1 fin so the input gate wins
Nff1f1p master1 master1_b vdd vdd pmos_rvt l=20n nfin=1 $ keeper, 1 fin so the input gate wins
Nff1t2n master1_b clock slave1 vss nmos_rvt l=20n nfin=2 $ slave gate, open while clock high
Nff1t2p master1_b clock_b slave1 vdd pmos_rvt l=20n nfin=2 $ slave gate
Nff1i2n word1 slave1 vss vss nmos_rvt l=20n nfin=3 $ output inverter, drives the mux
Nff1i2p word1 slave1 vdd vdd pmos_rvt l=20n nfin=3 $ output inverter
Nff1f2n slave1 word1 vss vss nmos_rvt l=20n nfin=1 $ keeper, 1 fin so the slave gate wins
Nff1f2p slave1 word1 vdd vdd pmos_rvt l=20n nfin=1 $ keeper, 1 fin so the slave gate wins

Nff2t1n d2 clock_b master2 vss nmos_rvt l=20n nfin=2 $ master gate, open while clock low
Nff2t1p d2 clock master2 vdd pmos_rvt l=20n nfin=2 $ master gate
Nff2i1n master2_b master2 vss vss nmos_rvt l=20n nfin=3 $ master inverter, 3 fins to overwrite the slave keeper
Nff2i1p master2_b master2 vdd vdd pmos_rvt l=20n nfin=3 $ master inverter
Nff2f1n master2 master2_b vss vss nmos_rvt l=20n nfin=1 $ keeper, 1 fin so the input gate wins
Nff2f1p master2 master2_b vdd vdd pmos_rvt l=20n nfin=1 $ keeper, 1 fin so the input gate wins
Nff2t2n master2_b clock slave2 vss nmos_rvt l=20n nfin=2 $ slave gate, open while clock high
Nff2t2p master2_b clock_b slave2 vdd pmos_rvt l=20n nfin=2 $ slave gate
Nff2i2n word2 slave2 vss vss nmos_rvt l=20n nfin=3 $ output inverter, drives the mux
Nff2i2p word2 slave2 vdd vdd pmos_rvt l=20n nfin=3 $ output inverter
Nff2f2n slave2 word2 vss vss nmos_rvt l=20n nfin=1 $ keeper, 1 fin so the slave gate wins
Nff2f2p slave2 word2 vdd vdd pmos_rvt l=20n nfin=1 $ keeper, 1 fin so the slave gate wins

Nff3t1n d3 clock_b master3 vss nmos_rvt l=20n nfin=2 $ master gate, open while clock low
Nff3t1p d3 clock master3 vdd pmos_rvt l=20n nfin=2 $ master gate
Nff3i1n master3_b master3 vss vss nmos_rvt l=20n nfin=3 $ master inverter, 3 fins to overwrite the slave keeper
Nff3i1p master3_b master3 vdd vdd pmos_rvt l=20n nfin=3 $ master inverter
Nff3f1n master3 master3_b vss vss nmos_rvt l=20n nfin=1 $ keeper, 1 fin so the input gate wins
Nff3f1p master3 master3_b vdd vdd pmos_rvt l=20n nfin=1 $ keeper, 1 fin so the input gate wins
Nff3t2n master3_b clock slave3 vss nmos_rvt l=20n nfin=2 $ slave gate, open while clock high
Nff3t2p master3_b clock_b slave3 vdd pmos_rvt l=20n nfin=2 $ slave gate
Nff3i2n word3 slave3 vss vss nmos_rvt l=20n nfin=3 $ output inverter, drives the mux
Nff3i2p word3 slave3 vdd vdd pmos_rvt l=20n nfin=3 $ output inverter
Nff3f2n slave3 word3 vss vss nmos_rvt l=20n nfin=1 $ keeper, 1 fin so the slave gate wins
Nff3f2p slave3 word3 vdd vdd pmos_rvt l=20n nfin=1 $ keeper, 1 fin so the slave gate wins

Nff4t1n d4 clock_b master4 vss nmos_rvt l=20n nfin=2 $ master gate, open while clock low
Nff4t1p d4 clock master4 vdd pmos_rvt l=20n nfin=2 $ master gate
Nff4i1n master4_b master4 vss vss nmos_rvt l=20n nfin=3 $ master inverter, 3 fins to overwrite the slave keeper
Nff4i1p master4_b master4 vdd vdd pmos_rvt l=20n nfin=3 $ master inverter
Nff4f1n master4 master4_b vss vss nmos_rvt l=20n nfin=1 $ keeper, 1 fin so the input gate wins
Nff4f1p master4 master4_b vdd vdd pmos_rvt l=20n nfin=1 $ keeper, 1 fin so the input gate wins
Nff4t2n master4_b clock slave4 vss nmos_rvt l=20n nfin=2 $ slave gate, open while clock high
Nff4t2p master4_b clock_b slave4 vdd pmos_rvt l=20n nfin=2 $ slave gate
Nff4i2n word4 slave4 vss vss nmos_rvt l=20n nfin=3 $ output inverter, drives the mux
Nff4i2p word4 slave4 vdd vdd pmos_rvt l=20n nfin=3 $ output inverter
Nff4f2n slave4 word4 vss vss nmos_rvt l=20n nfin=1 $ keeper, 1 fin so the slave gate wins
Nff4f2p slave4 word4 vdd vdd pmos_rvt l=20n nfin=1 $ keeper, 1 fin so the slave gate wins

Nff5t1n d5 clock_b master5 vss nmos_rvt l=20n nfin=2 $ master gate, open while clock low
Nff5t1p d5 clock master5 vdd pmos_rvt l=20n nfin=2 $ master gate
Nff5i1n master5_b master5 vss vss nmos_rvt l=20n nfin=3 $ master inverter, 3 fins to overwrite the slave keeper
Nff5i1p master5_b master5 vdd vdd pmos_rvt l=20n nfin=3 $ master inverter
Nff5f1n master5 master5_b vss vss nmos_rvt l=20n nfin=1 $ keeper, 1 fin so the input gate wins
Nff5f1p master5 master5_b vdd vdd pmos_rvt l=20n nfin=1 $ keeper, 1 fin so the input gate wins
Nff5t2n master5_b clock slave5 vss nmos_rvt l=20n nfin=2 $ slave gate, open while clock high
Nff5t2p master5_b clock_b slave5 vdd pmos_rvt l=20n nfin=2 $ slave gate
Nff5i2n word5 slave5 vss vss nmos_rvt l=20n nfin=3 $ output inverter, drives the mux
Nff5i2p word5 slave5 vdd vdd pmos_rvt l=20n nfin=3 $ output inverter
Nff5f2n slave5 word5 vss vss nmos_rvt l=20n nfin=1 $ keeper, 1 fin so the slave gate wins
Nff5f2p slave5 word5 vdd vdd pmos_rvt l=20n nfin=1 $ keeper, 1 fin so the slave gate wins

Nff6t1n d6 clock_b master6 vss nmos_rvt l=20n nfin=2 $ master gate, open while clock low
Nff6t1p d6 clock master6 vdd pmos_rvt l=20n nfin=2 $ master gate
Nff6i1n master6_b master6 vss vss nmos_rvt l=20n nfin=3 $ master inverter, 3 fins to overwrite the slave keeper
Nff6i1p master6_b master6 vdd vdd pmos_rvt l=20n nfin=3 $ master inverter
Nff6f1n master6 master6_b vss vss nmos_rvt l=20n nfin=1 $ keeper, 1 fin so the input gate wins
Nff6f1p master6 master6_b vdd vdd pmos_rvt l=20n nfin=1 $ keeper, 1 fin so the input gate wins
Nff6t2n master6_b clock slave6 vss nmos_rvt l=20n nfin=2 $ slave gate, open while clock high
Nff6t2p master6_b clock_b slave6 vdd pmos_rvt l=20n nfin=2 $ slave gate
Nff6i2n word6 slave6 vss vss nmos_rvt l=20n nfin=3 $ output inverter, drives the mux
Nff6i2p word6 slave6 vdd vdd pmos_rvt l=20n nfin=3 $ output inverter
Nff6f2n slave6 word6 vss vss nmos_rvt l=20n nfin=1 $ keeper, 1 fin so the slave gate wins
Nff6f2p slave6 word6 vdd vdd pmos_rvt l=20n nfin=1 $ keeper, 1 fin so the slave gate wins

Nff7t1n d7 clock_b master7 vss nmos_rvt l=20n nfin=2 $ master gate, open while clock low
Nff7t1p d7 clock master7 vdd pmos_rvt l=20n nfin=2 $ master gate
Nff7i1n master7_b master7 vss vss nmos_rvt l=20n nfin=3 $ master inverter, 3 fins to overwrite the slave keeper
Nff7i1p master7_b master7 vdd vdd pmos_rvt l=20n nfin=3 $ master inverter
Nff7f1n master7 master7_b vss vss nmos_rvt l=20n nfin=1 $ keeper, 1 fin so the input gate wins
Nff7f1p master7 master7_b vdd vdd pmos_rvt l=20n nfin=1 $ keeper, 1 fin so the input gate wins
Nff7t2n master7_b clock slave7 vss nmos_rvt l=20n nfin=2 $ slave gate, open while clock high
Nff7t2p master7_b clock_b slave7 vdd pmos_rvt l=20n nfin=2 $ slave gate
Nff7i2n word7 slave7 vss vss nmos_rvt l=20n nfin=3 $ output inverter, drives the mux
Nff7i2p word7 slave7 vdd vdd pmos_rvt l=20n nfin=3 $ output inverter
Nff7f2n slave7 word7 vss vss nmos_rvt l=20n nfin=1 $ keeper, 1 fin so the slave gate wins
Nff7f2p slave7 word7 vdd vdd pmos_rvt l=20n nfin=1 $ keeper, 1 fin so the slave gate wins

* 2:1 muxes, first half while ck high
Nmux0n1 mux0_b word0 mux0_xa vss nmos_rvt l=20n nfin=2 $ 2 fins: drives one output inverter
Nmux0n2 mux0_xa clock vss vss nmos_rvt l=20n nfin=2 $ series stack
Nmux0n3 mux0_b word4 mux0_xb vss nmos_rvt l=20n nfin=2 $ series stack
Nmux0n4 mux0_xb clock_b vss vss nmos_rvt l=20n nfin=2 $ series stack
Nmux0p1 mux0_xp word0 vdd vdd pmos_rvt l=20n nfin=4 $ two in series
Nmux0p2 mux0_xp clock vdd vdd pmos_rvt l=20n nfin=4 $ two in series
Nmux0p3 mux0_b word4 mux0_xp vdd pmos_rvt l=20n nfin=4 $ two in series
Nmux0p4 mux0_b clock_b mux0_xp vdd pmos_rvt l=20n nfin=4 $ two in series
Nout0n q0 mux0_b vss vss nmos_rvt l=20n nfin=3 $ 3 fins: one flop input of ser4to1 plus wire
Nout0p q0 mux0_b vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: one flop input of ser4to1 plus wire

Nmux1n1 mux1_b word1 mux1_xa vss nmos_rvt l=20n nfin=2 $ 2 fins: drives one output inverter
Nmux1n2 mux1_xa clock vss vss nmos_rvt l=20n nfin=2 $ series stack
Nmux1n3 mux1_b word5 mux1_xb vss nmos_rvt l=20n nfin=2 $ series stack
Nmux1n4 mux1_xb clock_b vss vss nmos_rvt l=20n nfin=2 $ series stack
Nmux1p1 mux1_xp word1 vdd vdd pmos_rvt l=20n nfin=4 $ two in series
Nmux1p2 mux1_xp clock vdd vdd pmos_rvt l=20n nfin=4 $ two in series
Nmux1p3 mux1_b word5 mux1_xp vdd pmos_rvt l=20n nfin=4 $ two in series
Nmux1p4 mux1_b clock_b mux1_xp vdd pmos_rvt l=20n nfin=4 $ two in series
Nout1n q1 mux1_b vss vss nmos_rvt l=20n nfin=3 $ 3 fins: one flop input of ser4to1 plus wire
Nout1p q1 mux1_b vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: one flop input of ser4to1 plus wire

Nmux2n1 mux2_b word2 mux2_xa vss nmos_rvt l=20n nfin=2 $ 2 fins: drives one output inverter
Nmux2n2 mux2_xa clock vss vss nmos_rvt l=20n nfin=2 $ series stack
Nmux2n3 mux2_b word6 mux2_xb vss nmos_rvt l=20n nfin=2 $ series stack
Nmux2n4 mux2_xb clock_b vss vss nmos_rvt l=20n nfin=2 $ series stack
Nmux2p1 mux2_xp word2 vdd vdd pmos_rvt l=20n nfin=4 $ two in series
Nmux2p2 mux2_xp clock vdd vdd pmos_rvt l=20n nfin=4 $ two in series
Nmux2p3 mux2_b word6 mux2_xp vdd pmos_rvt l=20n nfin=4 $ two in series
Nmux2p4 mux2_b clock_b mux2_xp vdd pmos_rvt l=20n nfin=4 $ two in series
Nout2n q2 mux2_b vss vss nmos_rvt l=20n nfin=3 $ 3 fins: one flop input of ser4to1 plus wire
Nout2p q2 mux2_b vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: one flop input of ser4to1 plus wire

Nmux3n1 mux3_b word3 mux3_xa vss nmos_rvt l=20n nfin=2 $ 2 fins: drives one output inverter
Nmux3n2 mux3_xa clock vss vss nmos_rvt l=20n nfin=2 $ series stack
Nmux3n3 mux3_b word7 mux3_xb vss nmos_rvt l=20n nfin=2 $ series stack
Nmux3n4 mux3_xb clock_b vss vss nmos_rvt l=20n nfin=2 $ series stack
Nmux3p1 mux3_xp word3 vdd vdd pmos_rvt l=20n nfin=4 $ two in series
Nmux3p2 mux3_xp clock vdd vdd pmos_rvt l=20n nfin=4 $ two in series
Nmux3p3 mux3_b word7 mux3_xp vdd pmos_rvt l=20n nfin=4 $ two in series
Nmux3p4 mux3_b clock_b mux3_xp vdd pmos_rvt l=20n nfin=4 $ two in series
Nout3n q3 mux3_b vss vss nmos_rvt l=20n nfin=3 $ 3 fins: one flop input of ser4to1 plus wire
Nout3p q3 mux3_b vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: one flop input of ser4to1 plus wire


* wire loads
Cw_clock clock vss {cwire}
Cw_clock_b clock_b vss {cwire}
Cw_master0 master0 vss {cwire}
Cw_master0_b master0_b vss {cwire}
Cw_slave0 slave0 vss {cwire}
Cw_word0 word0 vss {cwire}
Cw_master1 master1 vss {cwire}
Cw_master1_b master1_b vss {cwire}
Cw_slave1 slave1 vss {cwire}
Cw_word1 word1 vss {cwire}
Cw_master2 master2 vss {cwire}
Cw_master2_b master2_b vss {cwire}
Cw_slave2 slave2 vss {cwire}
Cw_word2 word2 vss {cwire}
Cw_master3 master3 vss {cwire}
Cw_master3_b master3_b vss {cwire}
Cw_slave3 slave3 vss {cwire}
Cw_word3 word3 vss {cwire}
Cw_master4 master4 vss {cwire}
Cw_master4_b master4_b vss {cwire}
Cw_slave4 slave4 vss {cwire}
Cw_word4 word4 vss {cwire}
Cw_master5 master5 vss {cwire}
Cw_master5_b master5_b vss {cwire}
Cw_slave5 slave5 vss {cwire}
Cw_word5 word5 vss {cwire}
Cw_master6 master6 vss {cwire}
Cw_master6_b master6_b vss {cwire}
Cw_slave6 slave6 vss {cwire}
Cw_word6 word6 vss {cwire}
Cw_master7 master7 vss {cwire}
Cw_master7_b master7_b vss {cwire}
Cw_slave7 slave7 vss {cwire}
Cw_word7 word7 vss {cwire}
Cw_mux0_b mux0_b vss {cwire}
Cw_mux0_xa mux0_xa vss {cwire}
Cw_mux0_xb mux0_xb vss {cwire}
Cw_mux0_xp mux0_xp vss {cwire}
Cw_q0 q0 vss {cwire}
Cw_mux1_b mux1_b vss {cwire}
Cw_mux1_xa mux1_xa vss {cwire}
Cw_mux1_xb mux1_xb vss {cwire}
Cw_mux1_xp mux1_xp vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_mux2_b mux2_b vss {cwire}
Cw_mux2_xa mux2_xa vss {cwire}
Cw_mux2_xb mux2_xb vss {cwire}
Cw_mux2_xp mux2_xp vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_mux3_b mux3_b vss {cwire}
Cw_mux3_xa mux3_xa vss {cwire}
Cw_mux3_xb mux3_xb vss {cwire}
Cw_mux3_xp mux3_xp vss {cwire}
Cw_q3 q3 vss {cwire}
.ends ser8to4
