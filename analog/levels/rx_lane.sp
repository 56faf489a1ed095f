* Data receive level: preamp, coupling, delay line, two slicers, divider and demuxes
.subckt rx_lane in_p in_n ck_in cal c0 c1 c2 c3 c4 c5 c6 te0 te1 te2 te3 te4 te5
+ to0 to1 to2 to3 to4 to5 e0 e1 e2 e3 o0 o1 o2 o3 vdd vss

* front end
Xpreamp in_p in_n pre_p pre_n vdd vss preamp
Xcouple pre_p pre_n cal sl_p sl_n vdd vss ac_couple

* sampling clock
Xdelay ck_in c0 c1 c2 c3 c4 c5 c6 ck ckb vdd vss delay_line
Xdivider ck ckb ck2 ck2b ck4 ck4b vdd vss rx_divider

* slicers, even on ck and odd on ckb
Xeven sl_p sl_n ck te0 te1 te2 te3 te4 te5 qe qeb vdd vss slicer
Xodd sl_p sl_n ckb to0 to1 to2 to3 to4 to5 qo qob vdd vss slicer

* demuxes, each retimed on the phase opposite its slicer's
Xdemux_even qe ck ckb ck2 ck4 e0 e1 e2 e3 vdd vss demux1to4
Xdemux_odd qo ckb ck ck2 ck4 o0 o1 o2 o3 vdd vss demux1to4
.ends rx_lane
