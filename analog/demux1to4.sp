* Demultiplexer 1:4 for one slicer, retimed on the opposite clock phase
.subckt demux1to4 d ck ckb ck2 ck4 o0 o1 o2 o3 vdd vss

* ck2 is not used. It stays a port so the lane netlist keeps one pin list for the demux.

* Every flop is dynamic and has no keeper. The 5 GHz flops are rewritten every 200 ps and the
* word register every 800 ps, so no node is left floating for more than 400 ps, which costs a
* few millivolts at ss. With the clocks stopped each flop holds one floating node, so decks that
* hold the demux ramp their supply from zero instead of solving an operating point.

* local clocks
* A 2 mV input resolves about 60 ps after the slicer's clock at ss, and later when its common
* mode sags, which leaves little setup before the opposite edge. Every 5 GHz flop therefore
* runs on copies of ck and ckb delayed by three inverters, about 40 ps at tt, which puts the
* retime near the middle of the slicer's output window at every corner.
Nnkd1 kd1 ck vss vss nmos_rvt l=20n nfin=1 $ delay stage, its load cap sets the delay
Npkd1 kd1 ck vdd vdd pmos_rvt l=20n nfin=1 $ delay stage, its load cap sets the delay
Nnkd2 kd2 kd1 vss vss nmos_rvt l=20n nfin=1 $ delay stage, its load cap sets the delay
Npkd2 kd2 kd1 vdd vdd pmos_rvt l=20n nfin=1 $ delay stage, its load cap sets the delay
Nnckbd ckbd kd2 vss vss nmos_rvt l=20n nfin=3 $ seven flops, about 16 fins of gate
Npckbd ckbd kd2 vdd vdd pmos_rvt l=20n nfin=3 $ seven flops, about 16 fins of gate
Nnkbd1 kbd1 ckb vss vss nmos_rvt l=20n nfin=1 $ delay stage, its load cap sets the delay
Npkbd1 kbd1 ckb vdd vdd pmos_rvt l=20n nfin=1 $ delay stage, its load cap sets the delay
Nnkbd2 kbd2 kbd1 vss vss nmos_rvt l=20n nfin=1 $ delay stage, its load cap sets the delay
Npkbd2 kbd2 kbd1 vdd vdd pmos_rvt l=20n nfin=1 $ delay stage, its load cap sets the delay
Nnckd ckd kbd2 vss vss nmos_rvt l=20n nfin=3 $ seven flops, about 16 fins of gate
Npckd ckd kbd2 vdd vdd pmos_rvt l=20n nfin=3 $ seven flops, about 16 fins of gate
Cd_kd1 kd1 vss {0.5f*cap_scale}
Cd_kd2 kd2 vss {0.5f*cap_scale}
Cd_kbd1 kbd1 vss {0.5f*cap_scale}
Cd_kbd2 kbd2 vss {0.5f*cap_scale}

* retime on the phase opposite the slicer's
Nnr0m r0_m ckd d vss nmos_rvt l=20n nfin=2 $ master gate, 5 GHz with margin at ss
Npr0m r0_m ckbd d vdd pmos_rvt l=20n nfin=2 $ master gate, 5 GHz with margin at ss
Nnr0i r0_mb r0_m vss vss nmos_rvt l=20n nfin=1 $ drives only the slave gate
Npr0i r0_mb r0_m vdd vdd pmos_rvt l=20n nfin=1 $ drives only the slave gate
Nnr0s r0_s ckbd r0_mb vss nmos_rvt l=20n nfin=1 $ slave gate, one inverter load
Npr0s r0_s ckd r0_mb vdd pmos_rvt l=20n nfin=1 $ slave gate, one inverter load
Nnr0o r0 r0_s vss vss nmos_rvt l=20n nfin=2 $ next flop and one word flop
Npr0o r0 r0_s vdd vdd pmos_rvt l=20n nfin=2 $ next flop and one word flop

* shift register
* Every second flop runs on the other phase, so each hop has half a period of setup and hold.
* The taps r0..r3 all change just after ckbd rises.
Nnh1m h1_m ckbd r0 vss nmos_rvt l=20n nfin=1 $ master gate, half a period of slack, small clock load
Nph1m h1_m ckd r0 vdd pmos_rvt l=20n nfin=1 $ master gate, half a period of slack, small clock load
Nnh1i h1_mb h1_m vss vss nmos_rvt l=20n nfin=1 $ drives only the slave gate
Nph1i h1_mb h1_m vdd vdd pmos_rvt l=20n nfin=1 $ drives only the slave gate
Nnh1s h1_s ckd h1_mb vss nmos_rvt l=20n nfin=1 $ slave gate, one inverter load
Nph1s h1_s ckbd h1_mb vdd pmos_rvt l=20n nfin=1 $ slave gate, one inverter load
Nnh1o h1 h1_s vss vss nmos_rvt l=20n nfin=2 $ next flop
Nph1o h1 h1_s vdd vdd pmos_rvt l=20n nfin=2 $ next flop
Nnr1m r1_m ckd h1 vss nmos_rvt l=20n nfin=1 $ master gate, half a period of slack, small clock load
Npr1m r1_m ckbd h1 vdd pmos_rvt l=20n nfin=1 $ master gate, half a period of slack, small clock load
Nnr1i r1_mb r1_m vss vss nmos_rvt l=20n nfin=1 $ drives only the slave gate
Npr1i r1_mb r1_m vdd vdd pmos_rvt l=20n nfin=1 $ drives only the slave gate
Nnr1s r1_s ckbd r1_mb vss nmos_rvt l=20n nfin=1 $ slave gate, one inverter load
Npr1s r1_s ckd r1_mb vdd pmos_rvt l=20n nfin=1 $ slave gate, one inverter load
Nnr1o r1 r1_s vss vss nmos_rvt l=20n nfin=2 $ next flop and one word flop
Npr1o r1 r1_s vdd vdd pmos_rvt l=20n nfin=2 $ next flop and one word flop
Nnh2m h2_m ckbd r1 vss nmos_rvt l=20n nfin=1 $ master gate, half a period of slack, small clock load
Nph2m h2_m ckd r1 vdd pmos_rvt l=20n nfin=1 $ master gate, half a period of slack, small clock load
Nnh2i h2_mb h2_m vss vss nmos_rvt l=20n nfin=1 $ drives only the slave gate
Nph2i h2_mb h2_m vdd vdd pmos_rvt l=20n nfin=1 $ drives only the slave gate
Nnh2s h2_s ckd h2_mb vss nmos_rvt l=20n nfin=1 $ slave gate, one inverter load
Nph2s h2_s ckbd h2_mb vdd pmos_rvt l=20n nfin=1 $ slave gate, one inverter load
Nnh2o h2 h2_s vss vss nmos_rvt l=20n nfin=2 $ next flop
Nph2o h2 h2_s vdd vdd pmos_rvt l=20n nfin=2 $ next flop
Nnr2m r2_m ckd h2 vss nmos_rvt l=20n nfin=1 $ master gate, half a period of slack, small clock load
Npr2m r2_m ckbd h2 vdd pmos_rvt l=20n nfin=1 $ master gate, half a period of slack, small clock load
Nnr2i r2_mb r2_m vss vss nmos_rvt l=20n nfin=1 $ drives only the slave gate
Npr2i r2_mb r2_m vdd vdd pmos_rvt l=20n nfin=1 $ drives only the slave gate
Nnr2s r2_s ckbd r2_mb vss nmos_rvt l=20n nfin=1 $ slave gate, one inverter load
Npr2s r2_s ckd r2_mb vdd pmos_rvt l=20n nfin=1 $ slave gate, one inverter load
Nnr2o r2 r2_s vss vss nmos_rvt l=20n nfin=2 $ next flop and one word flop
Npr2o r2 r2_s vdd vdd pmos_rvt l=20n nfin=2 $ next flop and one word flop
Nnh3m h3_m ckbd r2 vss nmos_rvt l=20n nfin=1 $ master gate, half a period of slack, small clock load
Nph3m h3_m ckd r2 vdd pmos_rvt l=20n nfin=1 $ master gate, half a period of slack, small clock load
Nnh3i h3_mb h3_m vss vss nmos_rvt l=20n nfin=1 $ drives only the slave gate
Nph3i h3_mb h3_m vdd vdd pmos_rvt l=20n nfin=1 $ drives only the slave gate
Nnh3s h3_s ckd h3_mb vss nmos_rvt l=20n nfin=1 $ slave gate, one inverter load
Nph3s h3_s ckbd h3_mb vdd pmos_rvt l=20n nfin=1 $ slave gate, one inverter load
Nnh3o h3 h3_s vss vss nmos_rvt l=20n nfin=2 $ next flop
Nph3o h3 h3_s vdd vdd pmos_rvt l=20n nfin=2 $ next flop
Nnr3m r3_m ckd h3 vss nmos_rvt l=20n nfin=1 $ master gate, half a period of slack, small clock load
Npr3m r3_m ckbd h3 vdd pmos_rvt l=20n nfin=1 $ master gate, half a period of slack, small clock load
Nnr3i r3_mb r3_m vss vss nmos_rvt l=20n nfin=1 $ drives only the slave gate
Npr3i r3_mb r3_m vdd vdd pmos_rvt l=20n nfin=1 $ drives only the slave gate
Nnr3s r3_s ckbd r3_mb vss nmos_rvt l=20n nfin=1 $ slave gate, one inverter load
Npr3s r3_s ckd r3_mb vdd pmos_rvt l=20n nfin=1 $ slave gate, one inverter load
Nnr3o r3 r3_s vss vss nmos_rvt l=20n nfin=2 $ one word flop
Npr3o r3 r3_s vdd vdd pmos_rvt l=20n nfin=2 $ one word flop

* capture clock
* ck4 switches about 35 ps after ck rises. The chain puts the capture edge midway between the
* tap changes of an even lane (after ckbd) and of an odd lane (after ckd), about 65 ps after ck4
* at tt. That point sits a fixed quarter period from the clock edges while gate delays grow by
* half from ff to ss, so the chain is made of one-fin SLVT stages that drive eight-fin ones. Their
* delay is mostly gate charge, which moves least over the corners.
Nnu1 u1 ck4 vss vss nmos_slvt l=20n nfin=1 $ slow stage into an eight-fin gate
Npu1 u1 ck4 vdd vdd pmos_slvt l=20n nfin=1 $ slow stage into an eight-fin gate
Nnu2 u2 u1 vss vss nmos_slvt l=20n nfin=8 $ eight-fin load for the stage before
Npu2 u2 u1 vdd vdd pmos_slvt l=20n nfin=8 $ eight-fin load for the stage before
Nnu3 u3 u2 vss vss nmos_slvt l=20n nfin=1 $ slow stage into an eight-fin gate
Npu3 u3 u2 vdd vdd pmos_slvt l=20n nfin=1 $ slow stage into an eight-fin gate
Nnu4 u4 u3 vss vss nmos_slvt l=20n nfin=8 $ eight-fin load for the stage before
Npu4 u4 u3 vdd vdd pmos_slvt l=20n nfin=8 $ eight-fin load for the stage before
Nnu5 u5 u4 vss vss nmos_slvt l=20n nfin=1 $ slow stage into an eight-fin gate
Npu5 u5 u4 vdd vdd pmos_slvt l=20n nfin=1 $ slow stage into an eight-fin gate
Nnu6 u6 u5 vss vss nmos_slvt l=20n nfin=8 $ eight-fin load for the stage before
Npu6 u6 u5 vdd vdd pmos_slvt l=20n nfin=8 $ eight-fin load for the stage before
Nnu7 u7 u6 vss vss nmos_slvt l=20n nfin=1 $ slow stage into an eight-fin gate
Npu7 u7 u6 vdd vdd pmos_slvt l=20n nfin=1 $ slow stage into an eight-fin gate
Nnu8 u8 u7 vss vss nmos_slvt l=20n nfin=8 $ eight-fin load for the stage before
Npu8 u8 u7 vdd vdd pmos_slvt l=20n nfin=8 $ eight-fin load for the stage before
Nncapb capb u8 vss vss nmos_rvt l=20n nfin=1 $ eight gates and an inverter, the slow edge trims the delay
Npcapb capb u8 vdd vdd pmos_rvt l=20n nfin=1 $ eight gates and an inverter, the slow edge trims the delay
Nncap cap capb vss vss nmos_rvt l=20n nfin=2 $ eight gates
Npcap cap capb vdd vdd pmos_rvt l=20n nfin=2 $ eight gates

* word register, o0 oldest
Nno0m o0_m capb r3 vss nmos_rvt l=20n nfin=1 $ master gate, 1.25 GHz
Npo0m o0_m cap r3 vdd pmos_rvt l=20n nfin=1 $ master gate, 1.25 GHz
Nno0i o0_mb o0_m vss vss nmos_rvt l=20n nfin=1 $ drives only the slave gate
Npo0i o0_mb o0_m vdd vdd pmos_rvt l=20n nfin=1 $ drives only the slave gate
Nno0s o0_s cap o0_mb vss nmos_rvt l=20n nfin=1 $ slave gate, one inverter load
Npo0s o0_s capb o0_mb vdd pmos_rvt l=20n nfin=1 $ slave gate, one inverter load
Nno0o o0 o0_s vss vss nmos_rvt l=20n nfin=2 $ lane logic input
Npo0o o0 o0_s vdd vdd pmos_rvt l=20n nfin=2 $ lane logic input
Nno1m o1_m capb r2 vss nmos_rvt l=20n nfin=1 $ master gate, 1.25 GHz
Npo1m o1_m cap r2 vdd pmos_rvt l=20n nfin=1 $ master gate, 1.25 GHz
Nno1i o1_mb o1_m vss vss nmos_rvt l=20n nfin=1 $ drives only the slave gate
Npo1i o1_mb o1_m vdd vdd pmos_rvt l=20n nfin=1 $ drives only the slave gate
Nno1s o1_s cap o1_mb vss nmos_rvt l=20n nfin=1 $ slave gate, one inverter load
Npo1s o1_s capb o1_mb vdd pmos_rvt l=20n nfin=1 $ slave gate, one inverter load
Nno1o o1 o1_s vss vss nmos_rvt l=20n nfin=2 $ lane logic input
Npo1o o1 o1_s vdd vdd pmos_rvt l=20n nfin=2 $ lane logic input
Nno2m o2_m capb r1 vss nmos_rvt l=20n nfin=1 $ master gate, 1.25 GHz
Npo2m o2_m cap r1 vdd pmos_rvt l=20n nfin=1 $ master gate, 1.25 GHz
Nno2i o2_mb o2_m vss vss nmos_rvt l=20n nfin=1 $ drives only the slave gate
Npo2i o2_mb o2_m vdd vdd pmos_rvt l=20n nfin=1 $ drives only the slave gate
Nno2s o2_s cap o2_mb vss nmos_rvt l=20n nfin=1 $ slave gate, one inverter load
Npo2s o2_s capb o2_mb vdd pmos_rvt l=20n nfin=1 $ slave gate, one inverter load
Nno2o o2 o2_s vss vss nmos_rvt l=20n nfin=2 $ lane logic input
Npo2o o2 o2_s vdd vdd pmos_rvt l=20n nfin=2 $ lane logic input
Nno3m o3_m capb r0 vss nmos_rvt l=20n nfin=1 $ master gate, 1.25 GHz
Npo3m o3_m cap r0 vdd pmos_rvt l=20n nfin=1 $ master gate, 1.25 GHz
Nno3i o3_mb o3_m vss vss nmos_rvt l=20n nfin=1 $ drives only the slave gate
Npo3i o3_mb o3_m vdd vdd pmos_rvt l=20n nfin=1 $ drives only the slave gate
Nno3s o3_s cap o3_mb vss nmos_rvt l=20n nfin=1 $ slave gate, one inverter load
Npo3s o3_s capb o3_mb vdd pmos_rvt l=20n nfin=1 $ slave gate, one inverter load
Nno3o o3 o3_s vss vss nmos_rvt l=20n nfin=2 $ lane logic input
Npo3o o3 o3_s vdd vdd pmos_rvt l=20n nfin=2 $ lane logic input

* wire load
Cw_kd1 kd1 vss {cwire}
Cw_kd2 kd2 vss {cwire}
Cw_ckbd ckbd vss {cwire}
Cw_kbd1 kbd1 vss {cwire}
Cw_kbd2 kbd2 vss {cwire}
Cw_ckd ckd vss {cwire}
Cw_r0_m r0_m vss {cwire}
Cw_r0_mb r0_mb vss {cwire}
Cw_r0_s r0_s vss {cwire}
Cw_r0 r0 vss {cwire}
Cw_h1_m h1_m vss {cwire}
Cw_h1_mb h1_mb vss {cwire}
Cw_h1_s h1_s vss {cwire}
Cw_h1 h1 vss {cwire}
Cw_r1_m r1_m vss {cwire}
Cw_r1_mb r1_mb vss {cwire}
Cw_r1_s r1_s vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_h2_m h2_m vss {cwire}
Cw_h2_mb h2_mb vss {cwire}
Cw_h2_s h2_s vss {cwire}
Cw_h2 h2 vss {cwire}
Cw_r2_m r2_m vss {cwire}
Cw_r2_mb r2_mb vss {cwire}
Cw_r2_s r2_s vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_h3_m h3_m vss {cwire}
Cw_h3_mb h3_mb vss {cwire}
Cw_h3_s h3_s vss {cwire}
Cw_h3 h3 vss {cwire}
Cw_r3_m r3_m vss {cwire}
Cw_r3_mb r3_mb vss {cwire}
Cw_r3_s r3_s vss {cwire}
Cw_r3 r3 vss {cwire}
Cw_u1 u1 vss {cwire}
Cw_u2 u2 vss {cwire}
Cw_u3 u3 vss {cwire}
Cw_u4 u4 vss {cwire}
Cw_u5 u5 vss {cwire}
Cw_u6 u6 vss {cwire}
Cw_u7 u7 vss {cwire}
Cw_u8 u8 vss {cwire}
Cw_capb capb vss {cwire}
Cw_cap cap vss {cwire}
Cw_o0_m o0_m vss {cwire}
Cw_o0_mb o0_mb vss {cwire}
Cw_o0_s o0_s vss {cwire}
Cw_o0 o0 vss {cwire}
Cw_o1_m o1_m vss {cwire}
Cw_o1_mb o1_mb vss {cwire}
Cw_o1_s o1_s vss {cwire}
Cw_o1 o1 vss {cwire}
Cw_o2_m o2_m vss {cwire}
Cw_o2_mb o2_mb vss {cwire}
Cw_o2_s o2_s vss {cwire}
Cw_o2 o2 vss {cwire}
Cw_o3_m o3_m vss {cwire}
Cw_o3_mb o3_mb vss {cwire}
Cw_o3_s o3_s vss {cwire}
Cw_o3 o3 vss {cwire}

.ends demux1to4
