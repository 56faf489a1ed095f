* Sampling-point drift against the trailing-lobe peak when the receive supply moves after training
.include ../../build/corners/tt.spice
.param wire_scale=1
.param cwire={0.15f*cap_scale*wire_scale}
* The receive supply's parameter is not named vrx like its net, because ngspice reads a net
* named like a parameter as that parameter past the hundredth word of the rx_lane line.
.param rx_supply=0.735
.include ../../analog/ser8to4.sp
.include ../../analog/ser4to1.sp
.include ../../analog/pulse_gen.sp
.include ../../analog/coil_driver.sp
.include ../../analog/preamp.sp
.include ../../analog/limiter.sp
.include ../../analog/clock_buffer.sp
.include ../../analog/clock_wire.sp
.include ../../analog/rx_divider.sp
.include ../../analog/ac_couple.sp
.include ../../analog/delay_line.sp
.include ../../analog/delay_input.sp
.include ../../analog/slicer.sp
.include ../../analog/demux1to4.sp
.include ../../analog/levels/tx_lane.sp
.include ../../analog/levels/rx_lane.sp
.include ../../analog/levels/rx_clock.sp
.include ../../build/channel_long.sp

* supplies
* Both receivers share vrx, so the clock path and the data path see the same supply step.
Vtx vdd 0 {vdd}
Vrx vrx 0 {rx_supply}

* clocks through 100 ohm, 15 ps edges
* ph2 and ph3 start high, so the four phases are consistent at the operating point
Vph0 ph0_src 0 PULSE(0 {vdd} 92.5p 15p 15p 185p 400p)
Vph1 ph1_src 0 PULSE(0 {vdd} 192.5p 15p 15p 185p 400p)
Vph2 ph2_src 0 PULSE({vdd} 0 92.5p 15p 15p 185p 400p)
Vph3 ph3_src 0 PULSE({vdd} 0 192.5p 15p 15p 185p 400p)
Vck ck_src 0 PULSE(0 {vdd} 142.5p 15p 15p 385p 800p)
Vckb ckb_src 0 PULSE({vdd} 0 142.5p 15p 15p 385p 800p)

* data lane, PRBS7
* txd words, d0 sent first
Vtxd_d0 txd_d0_src 0 PWL(0.0000e+00 {0*vdd} 5.4250e-10 {0*vdd} 5.5750e-10 {1*vdd} 1.3425e-09 {1*vdd} 1.3575e-09 {0*vdd} 3.7425e-09 {0*vdd} 3.7575e-09 {1*vdd} 4.5425e-09 {1*vdd} 4.5575e-09 {0*vdd} 5.3425e-09 {0*vdd} 5.3575e-09 {1*vdd} 6.9425e-09 {1*vdd} 6.9575e-09 {0*vdd} 8.5425e-09 {0*vdd} 8.5575e-09 {1*vdd})
Vtxd_d1 txd_d1_src 0 PWL(0.0000e+00 {0*vdd} 5.4250e-10 {0*vdd} 5.5750e-10 {1*vdd} 1.3425e-09 {1*vdd} 1.3575e-09 {0*vdd} 2.9425e-09 {0*vdd} 2.9575e-09 {1*vdd} 6.9425e-09 {1*vdd} 6.9575e-09 {0*vdd} 7.7425e-09 {0*vdd} 7.7575e-09 {1*vdd} 8.5425e-09 {1*vdd} 8.5575e-09 {0*vdd})
Vtxd_d2 txd_d2_src 0 PWL(0.0000e+00 {0*vdd} 5.4250e-10 {0*vdd} 5.5750e-10 {1*vdd} 1.3425e-09 {1*vdd} 1.3575e-09 {0*vdd} 3.7425e-09 {0*vdd} 3.7575e-09 {1*vdd} 4.5425e-09 {1*vdd} 4.5575e-09 {0*vdd} 6.1425e-09 {0*vdd} 6.1575e-09 {1*vdd} 6.9425e-09 {1*vdd} 6.9575e-09 {0*vdd} 8.5425e-09 {0*vdd} 8.5575e-09 {1*vdd})
Vtxd_d3 txd_d3_src 0 PWL(0.0000e+00 {0*vdd} 5.4250e-10 {0*vdd} 5.5750e-10 {1*vdd} 1.3425e-09 {1*vdd} 1.3575e-09 {0*vdd} 2.1425e-09 {0*vdd} 2.1575e-09 {1*vdd} 3.7425e-09 {1*vdd} 3.7575e-09 {0*vdd} 4.5425e-09 {0*vdd} 4.5575e-09 {1*vdd} 7.7425e-09 {1*vdd} 7.7575e-09 {0*vdd} 8.5425e-09 {0*vdd} 8.5575e-09 {1*vdd})
Vtxd_d4 txd_d4_src 0 PWL(0.0000e+00 {0*vdd} 5.4250e-10 {0*vdd} 5.5750e-10 {1*vdd} 1.3425e-09 {1*vdd} 1.3575e-09 {0*vdd} 2.1425e-09 {0*vdd} 2.1575e-09 {1*vdd} 2.9425e-09 {1*vdd} 2.9575e-09 {0*vdd} 4.5425e-09 {0*vdd} 4.5575e-09 {1*vdd} 5.3425e-09 {1*vdd} 5.3575e-09 {0*vdd} 6.1425e-09 {0*vdd} 6.1575e-09 {1*vdd} 8.5425e-09 {1*vdd} 8.5575e-09 {0*vdd})
Vtxd_d5 txd_d5_src 0 PWL(0.0000e+00 {0*vdd} 5.4250e-10 {0*vdd} 5.5750e-10 {1*vdd} 2.1425e-09 {1*vdd} 2.1575e-09 {0*vdd} 3.7425e-09 {0*vdd} 3.7575e-09 {1*vdd} 4.5425e-09 {1*vdd} 4.5575e-09 {0*vdd} 5.3425e-09 {0*vdd} 5.3575e-09 {1*vdd} 6.1425e-09 {1*vdd} 6.1575e-09 {0*vdd} 6.9425e-09 {0*vdd} 6.9575e-09 {1*vdd} 7.7425e-09 {1*vdd} 7.7575e-09 {0*vdd} 8.5425e-09 {0*vdd} 8.5575e-09 {1*vdd})
Vtxd_d6 txd_d6_src 0 PWL(0.0000e+00 {0*vdd} 5.4250e-10 {0*vdd} 5.5750e-10 {1*vdd} 1.3425e-09 {1*vdd} 1.3575e-09 {0*vdd} 6.1425e-09 {0*vdd} 6.1575e-09 {1*vdd} 6.9425e-09 {1*vdd} 6.9575e-09 {0*vdd})
Vtxd_d7 txd_d7_src 0 PWL(0.0000e+00 {0*vdd} 2.9425e-09 {0*vdd} 2.9575e-09 {1*vdd} 3.7425e-09 {1*vdd} 3.7575e-09 {0*vdd} 4.5425e-09 {0*vdd} 4.5575e-09 {1*vdd} 5.3425e-09 {1*vdd} 5.3575e-09 {0*vdd} 7.7425e-09 {0*vdd} 7.7575e-09 {1*vdd})
Rtxd_d0 txd_d0_src txd_d0 100
Rtxd_d1 txd_d1_src txd_d1 100
Rtxd_d2 txd_d2_src txd_d2 100
Rtxd_d3 txd_d3_src txd_d3 100
Rtxd_d4 txd_d4_src txd_d4 100
Rtxd_d5 txd_d5_src txd_d5 100
Rtxd_d6 txd_d6_src txd_d6 100
Rtxd_d7 txd_d7_src txd_d7 100
Rtxd_ph0 ph0_src txd_ph0 100
Rtxd_ph1 ph1_src txd_ph1 100
Rtxd_ph2 ph2_src txd_ph2 100
Rtxd_ph3 ph3_src txd_ph3 100
Rtxd_ck ck_src txd_ck 100
Rtxd_ckb ckb_src txd_ckb 100
Xtxd txd_d0 txd_d1 txd_d2 txd_d3 txd_d4 txd_d5 txd_d6 txd_d7 txd_ck txd_ckb txd_ph0 txd_ph1 txd_ph2 txd_ph3 vdd 0 vdd vdd vdd vdd dtx_a dtx_b vdd 0 tx_lane

* clock lane, 1010
* txc words, 1010
Vtxc_d0 txc_d0_src 0 {vdd}
Vtxc_d1 txc_d1_src 0 0
Vtxc_d2 txc_d2_src 0 {vdd}
Vtxc_d3 txc_d3_src 0 0
Vtxc_d4 txc_d4_src 0 {vdd}
Vtxc_d5 txc_d5_src 0 0
Vtxc_d6 txc_d6_src 0 {vdd}
Vtxc_d7 txc_d7_src 0 0
Rtxc_d0 txc_d0_src txc_d0 100
Rtxc_d1 txc_d1_src txc_d1 100
Rtxc_d2 txc_d2_src txc_d2 100
Rtxc_d3 txc_d3_src txc_d3 100
Rtxc_d4 txc_d4_src txc_d4 100
Rtxc_d5 txc_d5_src txc_d5 100
Rtxc_d6 txc_d6_src txc_d6 100
Rtxc_d7 txc_d7_src txc_d7 100
Rtxc_ph0 ph0_src txc_ph0 100
Rtxc_ph1 ph1_src txc_ph1 100
Rtxc_ph2 ph2_src txc_ph2 100
Rtxc_ph3 ph3_src txc_ph3 100
Rtxc_ck ck_src txc_ck 100
Rtxc_ckb ckb_src txc_ckb 100
Xtxc txc_d0 txc_d1 txc_d2 txc_d3 txc_d4 txc_d5 txc_d6 txc_d7 txc_ck txc_ckb txc_ph0 txc_ph1 txc_ph2 txc_ph3 vdd 0 vdd vdd vdd vdd ctx_a ctx_b vdd 0 tx_lane

* coils, aggressors quiet
Xdata_coils dtx_a dtx_b rx_a rx_b ag1_a ag1_b ag2_a ag2_b 0 channel_long
Xclock_coils ctx_a ctx_b crx_a crx_b cag1_a cag1_b cag2_a cag2_b 0 channel_long
Rag1a ag1_a 0 {15*res_scale}
Rag1b ag1_b 0 {15*res_scale}
Rag2a ag2_a 0 {15*res_scale}
Rag2b ag2_b 0 {15*res_scale}
Rcag1a cag1_a 0 {15*res_scale}
Rcag1b cag1_b 0 {15*res_scale}
Rcag2a cag2_a 0 {15*res_scale}
Rcag2b cag2_b 0 {15*res_scale}

* clock receiver
Xclk crx_a crx_b word_ck word_ckb l1 l2 l3 l4 r1 r2 r3 r4 vrx 0 rx_clock
Cword word_ck 0 {2f*cap_scale}
Cwordb word_ckb 0 {2f*cap_scale}

* data receiver on r4, delay code 40, trims 0
Xrx rx_a rx_b r4 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx
+ vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx
+ vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx
+ vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx vrx 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 e0 e1
+ e2 e3 o0 o1 o2 o3 vrx 0 rx_lane

* delay-line input stages of the other lanes
Xload_l0 l1 load_l0 vrx 0 delay_input
Xload_l1 l1 load_l1 vrx 0 delay_input
Xload_l2 l2 load_l2 vrx 0 delay_input
Xload_l3 l2 load_l3 vrx 0 delay_input
Xload_l4 l3 load_l4 vrx 0 delay_input
Xload_l5 l3 load_l5 vrx 0 delay_input
Xload_l6 l4 load_l6 vrx 0 delay_input
Xload_r0 r1 load_r0 vrx 0 delay_input
Xload_r1 r1 load_r1 vrx 0 delay_input
Xload_r2 r2 load_r2 vrx 0 delay_input
Xload_r3 r2 load_r3 vrx 0 delay_input
Xload_r4 r3 load_r4 vrx 0 delay_input
Xload_r5 r3 load_r5 vrx 0 delay_input
Xload_r6 r4 load_r6 vrx 0 delay_input

.options method=trap reltol=1e-3 rshunt=1e9 klu
.tran 2p 8n
.control
run
write drift_supply_735.raw v(xtxd.strobe) v(xtxc.strobe) v(xtxd.data) v(xrx.sl_p) v(xrx.sl_n) v(xrx.ck) v(r4) v(xclk.ck) v(xclk.centre) v(vrx)
alterparam rx_supply=0.665
reset
run
write drift_supply_665.raw v(xtxd.strobe) v(xtxc.strobe) v(xtxd.data) v(xrx.sl_p) v(xrx.sl_n) v(xrx.ck) v(r4) v(xclk.ck) v(xclk.centre) v(vrx)
.endc
* Figures at tt 25 C from transistors (schematic), TX at 0.70 V: strobe to trailing-lobe peak 82.5 ps at vrx = 0.735 V and 82.1 ps at 0.665 V, strobe to the even slicer's ck 481.6 ps and 545.9 ps (delay line at code 40 alone 369.3 ps and 429.6 ps)
* The sampling point moves 64.6 ps late against the lobe peak. The trailing lobe is 112 mV high and 19.9 ps wide at half height, and 64.6 ps after its peak the bit's own signal is gone (0.2 mV on average) and the next bit's leading lobe takes its place.
.end
