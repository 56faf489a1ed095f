* StrongARM slicer with SR output latch and sign-magnitude offset trim
.subckt slicer in_p in_n ck t0 t1 t2 t3 t4 t5 q qb vdd vss

* input pair and tail
Ntail tail ck vss vss nmos_lvt l=20n nfin=4 $ 4 fins: slow enough integration for gain before the latch
Nin_p int_p in_p tail vss nmos_slvt l=20n nfin=4 $ 4 fins: 0.3 fF of gate keeps the coupling loss small
Nin_n int_n in_n tail vss nmos_slvt l=20n nfin=4 $ 4 fins: mirror of in_p

* regenerative latch
Nlatch_nn lat_n lat_p int_p vss nmos_lvt l=20n nfin=3 $ 3 fins: regeneration gm
Nlatch_np lat_p lat_n int_n vss nmos_lvt l=20n nfin=3 $ 3 fins: mirror
Nlatch_pn lat_n lat_p vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: restores the winning side
Nlatch_pp lat_p lat_n vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: mirror

* precharge while ck is low
Npre_lat_n lat_n ck vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: resets in half a 5 GHz cycle at ss
Npre_lat_p lat_p ck vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: mirror
Npre_int_p int_p ck vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: clears memory on the integration node
Npre_int_n int_n ck vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: mirror

* output SR latch
* Inverters isolate the latch nodes from the SR latch. A NAND latch hung on them directly loads the two sides unequally
* by the held state, which pulled the threshold toward the last decision by about 17 mV.
Nbuf_set_n set lat_n vss vss nmos_lvt l=20n nfin=1 $ 1 fin: light, equal load on lat_n
Nbuf_set_p set lat_n vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: fast set edge
Nbuf_reset_n reset lat_p vss vss nmos_lvt l=20n nfin=1 $ 1 fin: light, equal load on lat_p
Nbuf_reset_p reset lat_p vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: fast reset edge
Nnor_q_na q reset vss vss nmos_lvt l=20n nfin=2 $ 2 fins: pulls the output low on its input
Nnor_q_nb q qb vss vss nmos_lvt l=20n nfin=1 $ 1 fin: holds the state
Nnor_q_pa stack_q reset vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: series pair drives the demux input
Nnor_q_pb q qb stack_q vdd pmos_lvt l=20n nfin=3 $ 3 fins: series pair
Nnor_qb_na qb set vss vss nmos_lvt l=20n nfin=2 $ 2 fins: pulls the output low on its input
Nnor_qb_nb qb q vss vss nmos_lvt l=20n nfin=1 $ 1 fin: holds the state
Nnor_qb_pa stack_qb set vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: series pair drives the demux input
Nnor_qb_pb qb q stack_qb vdd pmos_lvt l=20n nfin=3 $ 3 fins: series pair

* trim pair
* A positive code raises the threshold: with t5 clear the DAC drives gate_n, so the in_n side discharges faster.
* Each trim device stays on its own side, and the sign only chooses which gate gets the DAC voltage. A pair
* that swapped sides with the sign would put its own mismatch, twice over, into the step between codes +0 and -0.
Ntail_trim tail_trim ck vss vss nmos_lvt l=20n nfin=4 $ 4 fins: own tail, so the trim pair starts with the input pair at every gate level
Ntrim_p int_p gate_p tail_trim vss nmos_slvt l=20n nfin=2 $ 2 fins: half the input pair, so its mismatch adds little
Ntrim_n int_n gate_n tail_trim vss nmos_slvt l=20n nfin=2 $ 2 fins: mirror of trim_p

* sign steering
Nsign_inv_n sign_b t5 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static control
Nsign_inv_p sign_b t5 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static control
Npass_dac_p_n gate_p t5 gate_dac vss nmos_slvt l=20n nfin=1 $ 1 fin: passes the DAC level to gate_p when t5 is set
Npass_dac_p_p gate_p sign_b gate_dac vdd pmos_slvt l=20n nfin=1 $ 1 fin: upper half of the DAC range
Npass_ref_p gate_p sign_b gate_ref vss nmos_slvt l=20n nfin=1 $ 1 fin: the reference stays near 0.3 V, so an nmos alone passes it
Npass_dac_n_n gate_n sign_b gate_dac vss nmos_slvt l=20n nfin=1 $ 1 fin: passes the DAC level to gate_n when t5 is clear
Npass_dac_n_p gate_n t5 gate_dac vdd pmos_slvt l=20n nfin=1 $ 1 fin: upper half of the DAC range
Npass_ref_n gate_n t5 gate_ref vss nmos_slvt l=20n nfin=1 $ 1 fin: mirror of pass_ref_p
* Both trim gates are held by equal caps, so the integration edge kicks them alike whichever way the sign points.
Cfilter_p gate_p vss {1f*cap_scale}
Cfilter_n gate_n vss {1f*cap_scale}

* magnitude DAC
* The trim register drives the R-2R ladder directly, and its last node is the DAC output, vdd*code/32 behind 50 kOhm
* before the divider.
Rterm ladder0 vss {100k*res_scale}
Rleg0 t0 ladder0 {100k*res_scale}
Rleg1 t1 ladder1 {100k*res_scale}
Rleg2 t2 ladder2 {100k*res_scale}
Rleg3 t3 ladder3 {100k*res_scale}
Rleg4 t4 gate_dac {100k*res_scale}
Rrung0 ladder0 ladder1 {50k*res_scale}
Rrung1 ladder1 ladder2 {50k*res_scale}
Rrung2 ladder2 ladder3 {50k*res_scale}
Rrung3 ladder3 gate_dac {50k*res_scale}

* gate dividers
* The trim gate runs from 0.43 to 0.675 of vdd (0.30 to 0.47 V at tt), where the slvt current is nearly linear in
* its gate, so the steps stay even. The reference copies the divider with the ladder at code 0, so both gates
* sit at the same level and behind the same resistance at codes +0 and -0.
Rup_dac gate_dac vdd {29.7k*res_scale}
Rdown_dac gate_dac vss {40.1k*res_scale}
Rladder_ref gate_ref vss {50k*res_scale}
Rup_ref gate_ref vdd {29.7k*res_scale}
Rdown_ref gate_ref vss {40.1k*res_scale}

Cw_tail tail vss {cwire}
Cw_tail_trim tail_trim vss {cwire}
Cw_int_p int_p vss {cwire}
Cw_int_n int_n vss {cwire}
Cw_lat_n lat_n vss {cwire}
Cw_lat_p lat_p vss {cwire}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
Cw_stack_q stack_q vss {cwire}
Cw_stack_qb stack_qb vss {cwire}
Cw_set set vss {cwire}
Cw_reset reset vss {cwire}
Cw_sign_b sign_b vss {cwire}
Cw_gate_p gate_p vss {cwire}
Cw_gate_n gate_n vss {cwire}
Cw_gate_dac gate_dac vss {cwire}
Cw_gate_ref gate_ref vss {cwire}
Cw_ladder0 ladder0 vss {cwire}
Cw_ladder1 ladder1 vss {cwire}
Cw_ladder2 ladder2 vss {cwire}
Cw_ladder3 ladder3 vss {cwire}
.ends slicer
