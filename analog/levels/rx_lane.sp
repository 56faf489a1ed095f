* Data receive level: preamp, coupling, delay line, two slicers, divider and demuxes
* The supply is vdd_rx because ngspice turns a word named like a parameter into that parameter past the 100th word of a line.
.subckt rx_lane in_p in_n ck_in cal eb1 eb2 eb3 eb4 eb5 eb6 eb7 eb8 eb9 eb10 eb11 eb12 eb13 eb14
+ eb15 eb16 eb17 eb18 eb19 eb20 eb21 eb22 eb23 eb24 eb25 eb26 eb27 eb28 eb29 eb30 eb31 eb32 eb33
+ eb34 eb35 eb36 eb37 eb38 eb39 eb40 eb41 eb42 eb43 eb44 eb45 eb46 eb47 eb48 eb49 eb50 eb51 eb52
+ eb53 eb54 eb55 eb56 eb57 eb58 eb59 eb60 eb61 eb62 eb63 eb64 eb65 eb66 eb67 eb68 eb69 eb70 eb71
+ eb72 eb73 eb74 eb75 eb76 eb77 eb78 eb79 eb80 eb81 eb82 eb83 eb84 eb85 eb86 eb87 eb88 eb89 eb90
+ eb91 eb92 eb93 eb94 eb95 eb96 eb97 eb98 eb99 eb100 eb101 eb102 eb103 eb104 eb105 eb106 eb107 eb108
+ eb109 eb110 eb111 eb112 eb113 eb114 eb115 eb116 eb117 eb118 eb119 eb120 eb121 eb122 eb123 eb124
+ eb125 eb126 eb127 k0 k1 k2 k3 te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5 even0 even1 even2
+ even3 odd0 odd1 odd2 odd3 vdd_rx vss

* front end
Xpreamp in_p in_n pre_p pre_n vdd_rx vss preamp
Xcouple pre_p pre_n cal sl_p sl_n vdd_rx vss ac_couple

* sampling clock
Xdelay ck_in eb1 eb2 eb3 eb4 eb5 eb6 eb7 eb8 eb9 eb10 eb11 eb12 eb13 eb14 eb15 eb16 eb17 eb18 eb19
+ eb20 eb21 eb22 eb23 eb24 eb25 eb26 eb27 eb28 eb29 eb30 eb31 eb32 eb33 eb34 eb35 eb36 eb37 eb38
+ eb39 eb40 eb41 eb42 eb43 eb44 eb45 eb46 eb47 eb48 eb49 eb50 eb51 eb52 eb53 eb54 eb55 eb56 eb57
+ eb58 eb59 eb60 eb61 eb62 eb63 eb64 eb65 eb66 eb67 eb68 eb69 eb70 eb71 eb72 eb73 eb74 eb75 eb76
+ eb77 eb78 eb79 eb80 eb81 eb82 eb83 eb84 eb85 eb86 eb87 eb88 eb89 eb90 eb91 eb92 eb93 eb94 eb95
+ eb96 eb97 eb98 eb99 eb100 eb101 eb102 eb103 eb104 eb105 eb106 eb107 eb108 eb109 eb110 eb111 eb112
+ eb113 eb114 eb115 eb116 eb117 eb118 eb119 eb120 eb121 eb122 eb123 eb124 eb125 eb126 eb127 k0 k1 k2
+ k3 ck ckb vdd_rx vss delay_line
Xdivider ck ckb ck2 ck2b ck4 ck4b vdd_rx vss rx_divider

* slicers, even on ck and odd on ckb
Xeven sl_p sl_n ck te0 te1 te2 te3 te4 te5 qe qeb vdd_rx vss slicer
Xodd sl_p sl_n ckb to0 to1 to2 to3 to4 to5 qo qob vdd_rx vss slicer

* demuxes, each retimed on the phase opposite its slicer's
Xdemux_even qe ck ckb ck2 ck4 even0 even1 even2 even3 vdd_rx vss demux1to4
Xdemux_odd qo ckb ck ck2 ck4 odd0 odd1 odd2 odd3 vdd_rx vss demux1to4
.ends rx_lane
