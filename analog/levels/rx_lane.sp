* Data receive level: preamp, coupling, delay line, two slicers, divider and demuxes
* The supply is vdd_rx because ngspice turns a word named like a parameter into that parameter past the 100th word of a line.
.subckt rx_lane in_p in_n ck_in cal e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18
+ e19 e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32 e33 e34 e35 e36 e37 e38 e39 e40 e41 e42
+ e43 e44 e45 e46 e47 e48 e49 e50 e51 e52 e53 e54 e55 e56 e57 e58 e59 e60 e61 e62 e63 e64 e65 e66
+ e67 e68 e69 e70 e71 e72 e73 e74 e75 e76 e77 e78 e79 e80 e81 e82 e83 e84 e85 e86 e87 e88 e89 e90
+ e91 e92 e93 e94 e95 e96 e97 e98 e99 e100 e101 e102 e103 e104 e105 e106 e107 e108 e109 e110 e111
+ e112 e113 e114 e115 e116 e117 e118 e119 e120 e121 e122 e123 e124 e125 e126 e127 k0 k1 k2 k3 te0
+ te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5 even0 even1 even2 even3 odd0 odd1 odd2 odd3 vdd_rx vss

* front end
Xpreamp in_p in_n pre_p pre_n vdd_rx vss preamp
Xcouple pre_p pre_n cal sl_p sl_n vdd_rx vss ac_couple

* sampling clock
Xdelay ck_in e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19 e20 e21 e22 e23 e24
+ e25 e26 e27 e28 e29 e30 e31 e32 e33 e34 e35 e36 e37 e38 e39 e40 e41 e42 e43 e44 e45 e46 e47 e48
+ e49 e50 e51 e52 e53 e54 e55 e56 e57 e58 e59 e60 e61 e62 e63 e64 e65 e66 e67 e68 e69 e70 e71 e72
+ e73 e74 e75 e76 e77 e78 e79 e80 e81 e82 e83 e84 e85 e86 e87 e88 e89 e90 e91 e92 e93 e94 e95 e96
+ e97 e98 e99 e100 e101 e102 e103 e104 e105 e106 e107 e108 e109 e110 e111 e112 e113 e114 e115 e116
+ e117 e118 e119 e120 e121 e122 e123 e124 e125 e126 e127 k0 k1 k2 k3 ck ckb vdd_rx vss delay_line
Xdivider ck ckb ck2 ck2b ck4 ck4b vdd_rx vss rx_divider

* slicers, even on ck and odd on ckb
Xeven sl_p sl_n ck te0 te1 te2 te3 te4 te5 qe qeb vdd_rx vss slicer
Xodd sl_p sl_n ckb to0 to1 to2 to3 to4 to5 qo qob vdd_rx vss slicer

* demuxes, each retimed on the phase opposite its slicer's
Xdemux_even qe ck ckb ck2 ck4 even0 even1 even2 even3 vdd_rx vss demux1to4
Xdemux_odd qo ckb ck ck2 ck4 odd0 odd1 odd2 odd3 vdd_rx vss demux1to4
.ends rx_lane
