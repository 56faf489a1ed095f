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
* Twice the width of the input pair, so 1.9 mV on its gates moves the threshold by about 3.4 mV near code 0.
Naux_ref drain_ref gate_ref tail vss nmos_slvt l=20n nfin=8 $ 8 fins: twice the input pair, fixed gate
Naux_trim drain_trim gate_trim tail vss nmos_slvt l=20n nfin=8 $ 8 fins: twice the input pair, DAC gate
Nsign_ref_p int_p sign_b drain_ref vss nmos_lvt l=20n nfin=4 $ 4 fins: sign steering, low drop
Nsign_ref_n int_n sign drain_ref vss nmos_lvt l=20n nfin=4 $ 4 fins: sign steering
Nsign_trim_n int_n sign_b drain_trim vss nmos_lvt l=20n nfin=4 $ 4 fins: sign steering
Nsign_trim_p int_p sign drain_trim vss nmos_lvt l=20n nfin=4 $ 4 fins: sign steering
Nsign_inv_n sign_b t5 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static control
Nsign_inv_p sign_b t5 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static control
Nsign_buf_n sign sign_b vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static control
Nsign_buf_p sign sign_b vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static control
* Both switch gates are driven alike and held by caps. A weakly driven gate is kicked down by the integration edge,
* and that sign then steers less current than the other.
Cfilter_sign sign vss {5f*cap_scale}
Cfilter_sign_b sign_b vss {5f*cap_scale}

* magnitude DAC
* The R-2R ladder is driven by inverted bits and terminated to vdd, so code 0 gives exactly vdd and gate_trim then matches gate_ref.
Nbit0_n bit0_b t0 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: drives 200 kOhm
Nbit0_p bit0_b t0 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: drives 200 kOhm
Nbit1_n bit1_b t1 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: drives 200 kOhm
Nbit1_p bit1_b t1 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: drives 200 kOhm
Nbit2_n bit2_b t2 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: drives 200 kOhm
Nbit2_p bit2_b t2 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: drives 200 kOhm
Nbit3_n bit3_b t3 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: drives 200 kOhm
Nbit3_p bit3_b t3 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: drives 200 kOhm
Nbit4_n bit4_b t4 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: drives 200 kOhm
Nbit4_p bit4_b t4 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: drives 200 kOhm
Rterm ladder0 vdd {200k*res_scale}
Rleg0 bit0_b ladder0 {200k*res_scale}
Rleg1 bit1_b ladder1 {200k*res_scale}
Rleg2 bit2_b ladder2 {200k*res_scale}
Rleg3 bit3_b ladder3 {200k*res_scale}
Rleg4 bit4_b ladder4 {200k*res_scale}
Rrung0 ladder0 ladder1 {100k*res_scale}
Rrung1 ladder1 ladder2 {100k*res_scale}
Rrung2 ladder2 ladder3 {100k*res_scale}
Rrung3 ladder3 ladder4 {100k*res_scale}

* gate dividers
* Both gates sit near 0.48 V at code 0 and gate_trim falls by about 1.9 mV a code.
Rscale ladder4 gate_trim {479k*res_scale}
Rup_trim gate_trim vdd {83.4k*res_scale}
Rdown_trim gate_trim vss {159k*res_scale}
Rscale_ref vdd gate_ref {579k*res_scale}
Rup_ref gate_ref vdd {83.4k*res_scale}
Rdown_ref gate_ref vss {159k*res_scale}
Cfilter_trim gate_trim vss {10f*cap_scale}
Cfilter_ref gate_ref vss {10f*cap_scale}

Cw_tail tail vss {cwire}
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
Cw_drain_ref drain_ref vss {cwire}
Cw_drain_trim drain_trim vss {cwire}
Cw_sign sign vss {cwire}
Cw_sign_b sign_b vss {cwire}
Cw_gate_ref gate_ref vss {cwire}
Cw_gate_trim gate_trim vss {cwire}
Cw_bit0_b bit0_b vss {cwire}
Cw_bit1_b bit1_b vss {cwire}
Cw_bit2_b bit2_b vss {cwire}
Cw_bit3_b bit3_b vss {cwire}
Cw_bit4_b bit4_b vss {cwire}
Cw_ladder0 ladder0 vss {cwire}
Cw_ladder1 ladder1 vss {cwire}
Cw_ladder2 ladder2 vss {cwire}
Cw_ladder3 ladder3 vss {cwire}
Cw_ladder4 ladder4 vss {cwire}
.ends slicer
