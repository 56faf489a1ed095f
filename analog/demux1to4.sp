* Demultiplexer 1:4 for one slicer, retimed on the opposite clock phase
.subckt demux1to4 d ck ckb ck2 ck4 o0 o1 o2 o3 vdd vss

* ck2 is not used. Every register here runs on ck, ckb or the delayed ck4, and ck2 stays a
* port so the lane netlist keeps one pin list for the demux.

* retime on the phase opposite the slicer's
Nnr0m d ck r0_m vss nmos_rvt l=20n nfin=2 $ master gate, 5 GHz with margin at ss
Npr0m d ckb r0_m vdd pmos_rvt l=20n nfin=2 $ master gate, 5 GHz with margin at ss
Nnr0i r0_mb r0_m vss vss nmos_rvt l=20n nfin=2 $ drives the slave gate
Npr0i r0_mb r0_m vdd vdd pmos_rvt l=20n nfin=2 $ drives the slave gate
Npr0k1 r0_kp r0_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Npr0k2 r0_m ck r0_kp vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Nnr0k2 r0_m ckb r0_kn vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nnr0k1 r0_kn r0_mb vss vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nnr0s r0_mb ckb r0_s vss nmos_rvt l=20n nfin=2 $ slave gate, 5 GHz with margin at ss
Npr0s r0_mb ck r0_s vdd pmos_rvt l=20n nfin=2 $ slave gate, 5 GHz with margin at ss
Nnr0o r0 r0_s vss vss nmos_rvt l=20n nfin=2 $ drives the next flop
Npr0o r0 r0_s vdd vdd pmos_rvt l=20n nfin=2 $ drives the next flop
Npr0j1 r0_jp r0 vdd vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Npr0j2 r0_s ckb r0_jp vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Nnr0j2 r0_s ck r0_jn vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nnr0j1 r0_jn r0 vss vss nmos_rvt l=20n nfin=1 $ keeper, weak

* shift register
* Every second flop runs on the other phase, so each hop has half a period of setup and hold.
* The taps r0..r3 all change just after ckb rises.
Nnh1m r0 ckb h1_m vss nmos_rvt l=20n nfin=1 $ master gate, half a period of slack, small clock load
Nph1m r0 ck h1_m vdd pmos_rvt l=20n nfin=1 $ master gate, half a period of slack, small clock load
Nnh1i h1_mb h1_m vss vss nmos_rvt l=20n nfin=2 $ drives the slave gate
Nph1i h1_mb h1_m vdd vdd pmos_rvt l=20n nfin=2 $ drives the slave gate
Nph1k1 h1_kp h1_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Nph1k2 h1_m ckb h1_kp vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Nnh1k2 h1_m ck h1_kn vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nnh1k1 h1_kn h1_mb vss vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nnh1s h1_mb ck h1_s vss nmos_rvt l=20n nfin=1 $ slave gate, half a period of slack, small clock load
Nph1s h1_mb ckb h1_s vdd pmos_rvt l=20n nfin=1 $ slave gate, half a period of slack, small clock load
Nnh1o h1 h1_s vss vss nmos_rvt l=20n nfin=2 $ drives the next flop
Nph1o h1 h1_s vdd vdd pmos_rvt l=20n nfin=2 $ drives the next flop
Nph1j1 h1_jp h1 vdd vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Nph1j2 h1_s ck h1_jp vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Nnh1j2 h1_s ckb h1_jn vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nnh1j1 h1_jn h1 vss vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nnr1m h1 ck r1_m vss nmos_rvt l=20n nfin=1 $ master gate, half a period of slack, small clock load
Npr1m h1 ckb r1_m vdd pmos_rvt l=20n nfin=1 $ master gate, half a period of slack, small clock load
Nnr1i r1_mb r1_m vss vss nmos_rvt l=20n nfin=2 $ drives the slave gate
Npr1i r1_mb r1_m vdd vdd pmos_rvt l=20n nfin=2 $ drives the slave gate
Npr1k1 r1_kp r1_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Npr1k2 r1_m ck r1_kp vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Nnr1k2 r1_m ckb r1_kn vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nnr1k1 r1_kn r1_mb vss vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nnr1s r1_mb ckb r1_s vss nmos_rvt l=20n nfin=1 $ slave gate, half a period of slack, small clock load
Npr1s r1_mb ck r1_s vdd pmos_rvt l=20n nfin=1 $ slave gate, half a period of slack, small clock load
Nnr1o r1 r1_s vss vss nmos_rvt l=20n nfin=2 $ drives the next flop
Npr1o r1 r1_s vdd vdd pmos_rvt l=20n nfin=2 $ drives the next flop
Npr1j1 r1_jp r1 vdd vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Npr1j2 r1_s ckb r1_jp vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Nnr1j2 r1_s ck r1_jn vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nnr1j1 r1_jn r1 vss vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nnh2m r1 ckb h2_m vss nmos_rvt l=20n nfin=1 $ master gate, half a period of slack, small clock load
Nph2m r1 ck h2_m vdd pmos_rvt l=20n nfin=1 $ master gate, half a period of slack, small clock load
Nnh2i h2_mb h2_m vss vss nmos_rvt l=20n nfin=2 $ drives the slave gate
Nph2i h2_mb h2_m vdd vdd pmos_rvt l=20n nfin=2 $ drives the slave gate
Nph2k1 h2_kp h2_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Nph2k2 h2_m ckb h2_kp vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Nnh2k2 h2_m ck h2_kn vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nnh2k1 h2_kn h2_mb vss vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nnh2s h2_mb ck h2_s vss nmos_rvt l=20n nfin=1 $ slave gate, half a period of slack, small clock load
Nph2s h2_mb ckb h2_s vdd pmos_rvt l=20n nfin=1 $ slave gate, half a period of slack, small clock load
Nnh2o h2 h2_s vss vss nmos_rvt l=20n nfin=2 $ drives the next flop
Nph2o h2 h2_s vdd vdd pmos_rvt l=20n nfin=2 $ drives the next flop
Nph2j1 h2_jp h2 vdd vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Nph2j2 h2_s ck h2_jp vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Nnh2j2 h2_s ckb h2_jn vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nnh2j1 h2_jn h2 vss vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nnr2m h2 ck r2_m vss nmos_rvt l=20n nfin=1 $ master gate, half a period of slack, small clock load
Npr2m h2 ckb r2_m vdd pmos_rvt l=20n nfin=1 $ master gate, half a period of slack, small clock load
Nnr2i r2_mb r2_m vss vss nmos_rvt l=20n nfin=2 $ drives the slave gate
Npr2i r2_mb r2_m vdd vdd pmos_rvt l=20n nfin=2 $ drives the slave gate
Npr2k1 r2_kp r2_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Npr2k2 r2_m ck r2_kp vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Nnr2k2 r2_m ckb r2_kn vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nnr2k1 r2_kn r2_mb vss vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nnr2s r2_mb ckb r2_s vss nmos_rvt l=20n nfin=1 $ slave gate, half a period of slack, small clock load
Npr2s r2_mb ck r2_s vdd pmos_rvt l=20n nfin=1 $ slave gate, half a period of slack, small clock load
Nnr2o r2 r2_s vss vss nmos_rvt l=20n nfin=2 $ drives the next flop
Npr2o r2 r2_s vdd vdd pmos_rvt l=20n nfin=2 $ drives the next flop
Npr2j1 r2_jp r2 vdd vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Npr2j2 r2_s ckb r2_jp vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Nnr2j2 r2_s ck r2_jn vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nnr2j1 r2_jn r2 vss vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nnh3m r2 ckb h3_m vss nmos_rvt l=20n nfin=1 $ master gate, half a period of slack, small clock load
Nph3m r2 ck h3_m vdd pmos_rvt l=20n nfin=1 $ master gate, half a period of slack, small clock load
Nnh3i h3_mb h3_m vss vss nmos_rvt l=20n nfin=2 $ drives the slave gate
Nph3i h3_mb h3_m vdd vdd pmos_rvt l=20n nfin=2 $ drives the slave gate
Nph3k1 h3_kp h3_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Nph3k2 h3_m ckb h3_kp vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Nnh3k2 h3_m ck h3_kn vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nnh3k1 h3_kn h3_mb vss vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nnh3s h3_mb ck h3_s vss nmos_rvt l=20n nfin=1 $ slave gate, half a period of slack, small clock load
Nph3s h3_mb ckb h3_s vdd pmos_rvt l=20n nfin=1 $ slave gate, half a period of slack, small clock load
Nnh3o h3 h3_s vss vss nmos_rvt l=20n nfin=2 $ drives the next flop
Nph3o h3 h3_s vdd vdd pmos_rvt l=20n nfin=2 $ drives the next flop
Nph3j1 h3_jp h3 vdd vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Nph3j2 h3_s ck h3_jp vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Nnh3j2 h3_s ckb h3_jn vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nnh3j1 h3_jn h3 vss vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nnr3m h3 ck r3_m vss nmos_rvt l=20n nfin=1 $ master gate, half a period of slack, small clock load
Npr3m h3 ckb r3_m vdd pmos_rvt l=20n nfin=1 $ master gate, half a period of slack, small clock load
Nnr3i r3_mb r3_m vss vss nmos_rvt l=20n nfin=2 $ drives the slave gate
Npr3i r3_mb r3_m vdd vdd pmos_rvt l=20n nfin=2 $ drives the slave gate
Npr3k1 r3_kp r3_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Npr3k2 r3_m ck r3_kp vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Nnr3k2 r3_m ckb r3_kn vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nnr3k1 r3_kn r3_mb vss vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nnr3s r3_mb ckb r3_s vss nmos_rvt l=20n nfin=1 $ slave gate, half a period of slack, small clock load
Npr3s r3_mb ck r3_s vdd pmos_rvt l=20n nfin=1 $ slave gate, half a period of slack, small clock load
Nnr3o r3 r3_s vss vss nmos_rvt l=20n nfin=2 $ drives the next flop
Npr3o r3 r3_s vdd vdd pmos_rvt l=20n nfin=2 $ drives the next flop
Npr3j1 r3_jp r3 vdd vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Npr3j2 r3_s ckb r3_jp vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Nnr3j2 r3_s ck r3_jn vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nnr3j1 r3_jn r3 vss vss nmos_rvt l=20n nfin=1 $ keeper, weak

* capture clock
* ck4 switches about 35 ps after ck rises. Four more inverters put the capture edge midway
* between the tap changes of an even lane (after ckb) and of an odd lane (after ck).
Nnu1 u1 ck4 vss vss nmos_rvt l=20n nfin=2 $ sets the capture delay, drives four flops
Npu1 u1 ck4 vdd vdd pmos_rvt l=20n nfin=2 $ sets the capture delay, drives four flops
Nnu2 u2 u1 vss vss nmos_rvt l=20n nfin=2 $ sets the capture delay, drives four flops
Npu2 u2 u1 vdd vdd pmos_rvt l=20n nfin=2 $ sets the capture delay, drives four flops
Nnu3 capb u2 vss vss nmos_rvt l=20n nfin=2 $ sets the capture delay, drives four flops
Npu3 capb u2 vdd vdd pmos_rvt l=20n nfin=2 $ sets the capture delay, drives four flops
Nnu4 cap capb vss vss nmos_rvt l=20n nfin=2 $ sets the capture delay, drives four flops
Npu4 cap capb vdd vdd pmos_rvt l=20n nfin=2 $ sets the capture delay, drives four flops

* word register, o0 oldest
Nno0m r3 capb o0_m vss nmos_rvt l=20n nfin=1 $ master gate, 1.25 GHz
Npo0m r3 cap o0_m vdd pmos_rvt l=20n nfin=1 $ master gate, 1.25 GHz
Nno0i o0_mb o0_m vss vss nmos_rvt l=20n nfin=2 $ drives the slave gate
Npo0i o0_mb o0_m vdd vdd pmos_rvt l=20n nfin=2 $ drives the slave gate
Npo0k1 o0_kp o0_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Npo0k2 o0_m capb o0_kp vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Nno0k2 o0_m cap o0_kn vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nno0k1 o0_kn o0_mb vss vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nno0s o0_mb cap o0_s vss nmos_rvt l=20n nfin=1 $ slave gate, 1.25 GHz
Npo0s o0_mb capb o0_s vdd pmos_rvt l=20n nfin=1 $ slave gate, 1.25 GHz
Nno0o o0 o0_s vss vss nmos_rvt l=20n nfin=2 $ drives the next flop
Npo0o o0 o0_s vdd vdd pmos_rvt l=20n nfin=2 $ drives the next flop
Npo0j1 o0_jp o0 vdd vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Npo0j2 o0_s cap o0_jp vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Nno0j2 o0_s capb o0_jn vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nno0j1 o0_jn o0 vss vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nno1m r2 capb o1_m vss nmos_rvt l=20n nfin=1 $ master gate, 1.25 GHz
Npo1m r2 cap o1_m vdd pmos_rvt l=20n nfin=1 $ master gate, 1.25 GHz
Nno1i o1_mb o1_m vss vss nmos_rvt l=20n nfin=2 $ drives the slave gate
Npo1i o1_mb o1_m vdd vdd pmos_rvt l=20n nfin=2 $ drives the slave gate
Npo1k1 o1_kp o1_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Npo1k2 o1_m capb o1_kp vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Nno1k2 o1_m cap o1_kn vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nno1k1 o1_kn o1_mb vss vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nno1s o1_mb cap o1_s vss nmos_rvt l=20n nfin=1 $ slave gate, 1.25 GHz
Npo1s o1_mb capb o1_s vdd pmos_rvt l=20n nfin=1 $ slave gate, 1.25 GHz
Nno1o o1 o1_s vss vss nmos_rvt l=20n nfin=2 $ drives the next flop
Npo1o o1 o1_s vdd vdd pmos_rvt l=20n nfin=2 $ drives the next flop
Npo1j1 o1_jp o1 vdd vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Npo1j2 o1_s cap o1_jp vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Nno1j2 o1_s capb o1_jn vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nno1j1 o1_jn o1 vss vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nno2m r1 capb o2_m vss nmos_rvt l=20n nfin=1 $ master gate, 1.25 GHz
Npo2m r1 cap o2_m vdd pmos_rvt l=20n nfin=1 $ master gate, 1.25 GHz
Nno2i o2_mb o2_m vss vss nmos_rvt l=20n nfin=2 $ drives the slave gate
Npo2i o2_mb o2_m vdd vdd pmos_rvt l=20n nfin=2 $ drives the slave gate
Npo2k1 o2_kp o2_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Npo2k2 o2_m capb o2_kp vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Nno2k2 o2_m cap o2_kn vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nno2k1 o2_kn o2_mb vss vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nno2s o2_mb cap o2_s vss nmos_rvt l=20n nfin=1 $ slave gate, 1.25 GHz
Npo2s o2_mb capb o2_s vdd pmos_rvt l=20n nfin=1 $ slave gate, 1.25 GHz
Nno2o o2 o2_s vss vss nmos_rvt l=20n nfin=2 $ drives the next flop
Npo2o o2 o2_s vdd vdd pmos_rvt l=20n nfin=2 $ drives the next flop
Npo2j1 o2_jp o2 vdd vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Npo2j2 o2_s cap o2_jp vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Nno2j2 o2_s capb o2_jn vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nno2j1 o2_jn o2 vss vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nno3m r0 capb o3_m vss nmos_rvt l=20n nfin=1 $ master gate, 1.25 GHz
Npo3m r0 cap o3_m vdd pmos_rvt l=20n nfin=1 $ master gate, 1.25 GHz
Nno3i o3_mb o3_m vss vss nmos_rvt l=20n nfin=2 $ drives the slave gate
Npo3i o3_mb o3_m vdd vdd pmos_rvt l=20n nfin=2 $ drives the slave gate
Npo3k1 o3_kp o3_mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Npo3k2 o3_m capb o3_kp vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Nno3k2 o3_m cap o3_kn vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nno3k1 o3_kn o3_mb vss vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nno3s o3_mb cap o3_s vss nmos_rvt l=20n nfin=1 $ slave gate, 1.25 GHz
Npo3s o3_mb capb o3_s vdd pmos_rvt l=20n nfin=1 $ slave gate, 1.25 GHz
Nno3o o3 o3_s vss vss nmos_rvt l=20n nfin=2 $ drives the next flop
Npo3o o3 o3_s vdd vdd pmos_rvt l=20n nfin=2 $ drives the next flop
Npo3j1 o3_jp o3 vdd vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Npo3j2 o3_s cap o3_jp vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Nno3j2 o3_s capb o3_jn vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nno3j1 o3_jn o3 vss vss nmos_rvt l=20n nfin=1 $ keeper, weak

* wire load
Cw_r0_m r0_m vss {cwire}
Cw_r0_mb r0_mb vss {cwire}
Cw_r0_kp r0_kp vss {cwire}
Cw_r0_kn r0_kn vss {cwire}
Cw_r0_s r0_s vss {cwire}
Cw_r0 r0 vss {cwire}
Cw_r0_jp r0_jp vss {cwire}
Cw_r0_jn r0_jn vss {cwire}
Cw_h1_m h1_m vss {cwire}
Cw_h1_mb h1_mb vss {cwire}
Cw_h1_kp h1_kp vss {cwire}
Cw_h1_kn h1_kn vss {cwire}
Cw_h1_s h1_s vss {cwire}
Cw_h1 h1 vss {cwire}
Cw_h1_jp h1_jp vss {cwire}
Cw_h1_jn h1_jn vss {cwire}
Cw_r1_m r1_m vss {cwire}
Cw_r1_mb r1_mb vss {cwire}
Cw_r1_kp r1_kp vss {cwire}
Cw_r1_kn r1_kn vss {cwire}
Cw_r1_s r1_s vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_r1_jp r1_jp vss {cwire}
Cw_r1_jn r1_jn vss {cwire}
Cw_h2_m h2_m vss {cwire}
Cw_h2_mb h2_mb vss {cwire}
Cw_h2_kp h2_kp vss {cwire}
Cw_h2_kn h2_kn vss {cwire}
Cw_h2_s h2_s vss {cwire}
Cw_h2 h2 vss {cwire}
Cw_h2_jp h2_jp vss {cwire}
Cw_h2_jn h2_jn vss {cwire}
Cw_r2_m r2_m vss {cwire}
Cw_r2_mb r2_mb vss {cwire}
Cw_r2_kp r2_kp vss {cwire}
Cw_r2_kn r2_kn vss {cwire}
Cw_r2_s r2_s vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_r2_jp r2_jp vss {cwire}
Cw_r2_jn r2_jn vss {cwire}
Cw_h3_m h3_m vss {cwire}
Cw_h3_mb h3_mb vss {cwire}
Cw_h3_kp h3_kp vss {cwire}
Cw_h3_kn h3_kn vss {cwire}
Cw_h3_s h3_s vss {cwire}
Cw_h3 h3 vss {cwire}
Cw_h3_jp h3_jp vss {cwire}
Cw_h3_jn h3_jn vss {cwire}
Cw_r3_m r3_m vss {cwire}
Cw_r3_mb r3_mb vss {cwire}
Cw_r3_kp r3_kp vss {cwire}
Cw_r3_kn r3_kn vss {cwire}
Cw_r3_s r3_s vss {cwire}
Cw_r3 r3 vss {cwire}
Cw_r3_jp r3_jp vss {cwire}
Cw_r3_jn r3_jn vss {cwire}
Cw_u1 u1 vss {cwire}
Cw_u2 u2 vss {cwire}
Cw_capb capb vss {cwire}
Cw_cap cap vss {cwire}
Cw_o0_m o0_m vss {cwire}
Cw_o0_mb o0_mb vss {cwire}
Cw_o0_kp o0_kp vss {cwire}
Cw_o0_kn o0_kn vss {cwire}
Cw_o0_s o0_s vss {cwire}
Cw_o0 o0 vss {cwire}
Cw_o0_jp o0_jp vss {cwire}
Cw_o0_jn o0_jn vss {cwire}
Cw_o1_m o1_m vss {cwire}
Cw_o1_mb o1_mb vss {cwire}
Cw_o1_kp o1_kp vss {cwire}
Cw_o1_kn o1_kn vss {cwire}
Cw_o1_s o1_s vss {cwire}
Cw_o1 o1 vss {cwire}
Cw_o1_jp o1_jp vss {cwire}
Cw_o1_jn o1_jn vss {cwire}
Cw_o2_m o2_m vss {cwire}
Cw_o2_mb o2_mb vss {cwire}
Cw_o2_kp o2_kp vss {cwire}
Cw_o2_kn o2_kn vss {cwire}
Cw_o2_s o2_s vss {cwire}
Cw_o2 o2 vss {cwire}
Cw_o2_jp o2_jp vss {cwire}
Cw_o2_jn o2_jn vss {cwire}
Cw_o3_m o3_m vss {cwire}
Cw_o3_mb o3_mb vss {cwire}
Cw_o3_kp o3_kp vss {cwire}
Cw_o3_kn o3_kn vss {cwire}
Cw_o3_s o3_s vss {cwire}
Cw_o3 o3 vss {cwire}
Cw_o3_jp o3_jp vss {cwire}
Cw_o3_jn o3_jn vss {cwire}

.ends demux1to4
