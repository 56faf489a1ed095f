* Receive clock divider: TSPC divide by 2 and by 4
.subckt rx_divider ck ckb ck2 ck2b ck4 ck4b vdd vss

* ckb is not used, since every flop here is single-phase and switches on ck rising.
* At power-up each flop's dynamic nodes settle within one ck period, the divide-by-2 toggles
* from either state and the Johnson pair walks 00, 10, 11, 01 from any state, so the divider
* always starts. The phase of ck4 against the data is left to word alignment.

* divide by 2 on ck, the output fed back to d
Nph1 h_a ht vdd vdd pmos_rvt l=20n nfin=2 $ toggles at 5 GHz with margin at ss
Nph2 h_n1 ck h_a vdd pmos_rvt l=20n nfin=2 $ toggles at 5 GHz with margin at ss
Nnh1 h_n1 ht vss vss nmos_rvt l=20n nfin=1 $ toggles at 5 GHz with margin at ss
Nph3 h_n2 ck vdd vdd pmos_rvt l=20n nfin=2 $ precharge within half a period at ss
Nnh2 h_n2 h_n1 h_b vss nmos_rvt l=20n nfin=2 $ toggles at 5 GHz with margin at ss
Nnh3 h_b ck vss vss nmos_rvt l=20n nfin=2 $ toggles at 5 GHz with margin at ss
Nph4 ht h_n2 vdd vdd pmos_rvt l=20n nfin=2 $ drives the output inverter and feedback
Nnh4 ht ck h_c vss nmos_rvt l=20n nfin=2 $ drives the output inverter and feedback
Nnh5 h_c h_n2 vss vss nmos_rvt l=20n nfin=2 $ drives the output inverter and feedback

* output buffers for ck2
Nnb2b ck2b ht vss vss nmos_rvt l=20n nfin=2 $ drives ck2 inverter and two demux ports
Npb2b ck2b ht vdd vdd pmos_rvt l=20n nfin=2 $ drives ck2 inverter and two demux ports
Nnb2 ck2 ck2b vss vss nmos_rvt l=20n nfin=2 $ two demux ports and the lane logic
Npb2 ck2 ck2b vdd vdd pmos_rvt l=20n nfin=2 $ two demux ports and the lane logic

* divide by 4 on ck, a two-flop Johnson counter
* Clocking it on ck rather than ck2 keeps ck4 as early as ck2, which the demux capture
* timing relies on. All four states lie on the count cycle, so it cannot lock up.
Npf1 f_a fb vdd vdd pmos_rvt l=20n nfin=2 $ 5 GHz clock, same delay as the divide-by-2
Npf2 f_n1 ck f_a vdd pmos_rvt l=20n nfin=2 $ 5 GHz clock, same delay as the divide-by-2
Nnf1 f_n1 fb vss vss nmos_rvt l=20n nfin=1 $ 5 GHz clock, same delay as the divide-by-2
Npf3 f_n2 ck vdd vdd pmos_rvt l=20n nfin=2 $ precharge within half a period at ss
Nnf2 f_n2 f_n1 f_b vss nmos_rvt l=20n nfin=2 $ 5 GHz clock, same delay as the divide-by-2
Nnf3 f_b ck vss vss nmos_rvt l=20n nfin=2 $ 5 GHz clock, same delay as the divide-by-2
Npf4 fa f_n2 vdd vdd pmos_rvt l=20n nfin=2 $ drives the output inverter and feedback
Nnf4 fa ck f_c vss nmos_rvt l=20n nfin=2 $ drives the output inverter and feedback
Nnf5 f_c f_n2 vss vss nmos_rvt l=20n nfin=2 $ drives the output inverter and feedback
Nnfi fab fa vss vss nmos_rvt l=20n nfin=1 $ feeds one flop input
Npfi fab fa vdd vdd pmos_rvt l=20n nfin=1 $ feeds one flop input
Npg1 g_a fab vdd vdd pmos_rvt l=20n nfin=2 $ 5 GHz clock, same delay as the divide-by-2
Npg2 g_n1 ck g_a vdd pmos_rvt l=20n nfin=2 $ 5 GHz clock, same delay as the divide-by-2
Nng1 g_n1 fab vss vss nmos_rvt l=20n nfin=1 $ 5 GHz clock, same delay as the divide-by-2
Npg3 g_n2 ck vdd vdd pmos_rvt l=20n nfin=2 $ precharge within half a period at ss
Nng2 g_n2 g_n1 g_b vss nmos_rvt l=20n nfin=2 $ 5 GHz clock, same delay as the divide-by-2
Nng3 g_b ck vss vss nmos_rvt l=20n nfin=2 $ 5 GHz clock, same delay as the divide-by-2
Npg4 fb g_n2 vdd vdd pmos_rvt l=20n nfin=2 $ drives the output inverter and feedback
Nng4 fb ck g_c vss nmos_rvt l=20n nfin=2 $ drives the output inverter and feedback
Nng5 g_c g_n2 vss vss nmos_rvt l=20n nfin=2 $ drives the output inverter and feedback

* output buffers for ck4
Nnb4b ck4b fa vss vss nmos_rvt l=20n nfin=2 $ drives ck4 inverter and the lane logic
Npb4b ck4b fa vdd vdd pmos_rvt l=20n nfin=2 $ drives ck4 inverter and the lane logic
Nnb4 ck4 ck4b vss vss nmos_rvt l=20n nfin=3 $ two demux capture chains and the lane logic
Npb4 ck4 ck4b vdd vdd pmos_rvt l=20n nfin=3 $ two demux capture chains and the lane logic

* wire load
Cw_h_a h_a vss {cwire}
Cw_ht ht vss {cwire}
Cw_h_n1 h_n1 vss {cwire}
Cw_h_n2 h_n2 vss {cwire}
Cw_h_b h_b vss {cwire}
Cw_h_c h_c vss {cwire}
Cw_ck2b ck2b vss {cwire}
Cw_ck2 ck2 vss {cwire}
Cw_f_a f_a vss {cwire}
Cw_fb fb vss {cwire}
Cw_f_n1 f_n1 vss {cwire}
Cw_f_n2 f_n2 vss {cwire}
Cw_f_b f_b vss {cwire}
Cw_fa fa vss {cwire}
Cw_f_c f_c vss {cwire}
Cw_fab fab vss {cwire}
Cw_g_a g_a vss {cwire}
Cw_g_n1 g_n1 vss {cwire}
Cw_g_n2 g_n2 vss {cwire}
Cw_g_b g_b vss {cwire}
Cw_g_c g_c vss {cwire}
Cw_ck4b ck4b vss {cwire}
Cw_ck4 ck4 vss {cwire}

.ends rx_divider
