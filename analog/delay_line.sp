* Delay line: 16 inverter stages with 127 switched MOS-gate loads, and the odd clock's skew trim
.subckt delay_line ck_in eb1 eb2 eb3 eb4 eb5 eb6 eb7 eb8 eb9 eb10 eb11 eb12 eb13 eb14 eb15
+ eb16 eb17 eb18 eb19 eb20 eb21 eb22 eb23 eb24 eb25 eb26 eb27 eb28 eb29 eb30 eb31 eb32 eb33 eb34
+ eb35 eb36 eb37 eb38 eb39 eb40 eb41 eb42 eb43 eb44 eb45 eb46 eb47 eb48 eb49 eb50 eb51 eb52 eb53
+ eb54 eb55 eb56 eb57 eb58 eb59 eb60 eb61 eb62 eb63 eb64 eb65 eb66 eb67 eb68 eb69 eb70 eb71 eb72
+ eb73 eb74 eb75 eb76 eb77 eb78 eb79 eb80 eb81 eb82 eb83 eb84 eb85 eb86 eb87 eb88 eb89 eb90 eb91
+ eb92 eb93 eb94 eb95 eb96 eb97 eb98 eb99 eb100 eb101 eb102 eb103 eb104 eb105 eb106 eb107 eb108
+ eb109 eb110 eb111 eb112 eb113 eb114 eb115 eb116 eb117 eb118 eb119 eb120 eb121 eb122 eb123 eb124
+ eb125 eb126 eb127 k0 k1 k2 k3 ck_out ck_outb vdd vss

* inverter chain
Xinput ck_in x1 vdd vss delay_input
Nstage_n2 x2 x1 vss vss nmos_slvt l=20n nfin=2 $ as the input stage, so every load gives the same step
Nstage_p2 x2 x1 vdd vdd pmos_slvt l=20n nfin=3 $ one fin more: nmos loads slow the rising edge most
Nstage_n3 x3 x2 vss vss nmos_slvt l=20n nfin=2 $ as the input stage, so every load gives the same step
Nstage_p3 x3 x2 vdd vdd pmos_slvt l=20n nfin=3 $ one fin more: nmos loads slow the rising edge most
Nstage_n4 x4 x3 vss vss nmos_slvt l=20n nfin=2 $ as the input stage, so every load gives the same step
Nstage_p4 x4 x3 vdd vdd pmos_slvt l=20n nfin=3 $ one fin more: nmos loads slow the rising edge most
Nstage_n5 x5 x4 vss vss nmos_slvt l=20n nfin=2 $ as the input stage, so every load gives the same step
Nstage_p5 x5 x4 vdd vdd pmos_slvt l=20n nfin=3 $ one fin more: nmos loads slow the rising edge most
Nstage_n6 x6 x5 vss vss nmos_slvt l=20n nfin=2 $ as the input stage, so every load gives the same step
Nstage_p6 x6 x5 vdd vdd pmos_slvt l=20n nfin=3 $ one fin more: nmos loads slow the rising edge most
Nstage_n7 x7 x6 vss vss nmos_slvt l=20n nfin=2 $ as the input stage, so every load gives the same step
Nstage_p7 x7 x6 vdd vdd pmos_slvt l=20n nfin=3 $ one fin more: nmos loads slow the rising edge most
Nstage_n8 x8 x7 vss vss nmos_slvt l=20n nfin=2 $ as the input stage, so every load gives the same step
Nstage_p8 x8 x7 vdd vdd pmos_slvt l=20n nfin=3 $ one fin more: nmos loads slow the rising edge most
Nstage_n9 x9 x8 vss vss nmos_slvt l=20n nfin=2 $ as the input stage, so every load gives the same step
Nstage_p9 x9 x8 vdd vdd pmos_slvt l=20n nfin=3 $ one fin more: nmos loads slow the rising edge most
Nstage_n10 x10 x9 vss vss nmos_slvt l=20n nfin=2 $ as the input stage, so every load gives the same step
Nstage_p10 x10 x9 vdd vdd pmos_slvt l=20n nfin=3 $ one fin more: nmos loads slow the rising edge most
Nstage_n11 x11 x10 vss vss nmos_slvt l=20n nfin=2 $ as the input stage, so every load gives the same step
Nstage_p11 x11 x10 vdd vdd pmos_slvt l=20n nfin=3 $ one fin more: nmos loads slow the rising edge most
Nstage_n12 x12 x11 vss vss nmos_slvt l=20n nfin=2 $ as the input stage, so every load gives the same step
Nstage_p12 x12 x11 vdd vdd pmos_slvt l=20n nfin=3 $ one fin more: nmos loads slow the rising edge most
Nstage_n13 x13 x12 vss vss nmos_slvt l=20n nfin=2 $ as the input stage, so every load gives the same step
Nstage_p13 x13 x12 vdd vdd pmos_slvt l=20n nfin=3 $ one fin more: nmos loads slow the rising edge most
Nstage_n14 x14 x13 vss vss nmos_slvt l=20n nfin=2 $ as the input stage, so every load gives the same step
Nstage_p14 x14 x13 vdd vdd pmos_slvt l=20n nfin=3 $ one fin more: nmos loads slow the rising edge most
Nstage_n15 x15 x14 vss vss nmos_slvt l=20n nfin=2 $ as the input stage, so every load gives the same step
Nstage_p15 x15 x14 vdd vdd pmos_slvt l=20n nfin=3 $ one fin more: nmos loads slow the rising edge most
Nstage_n16 x16 x15 vss vss nmos_slvt l=20n nfin=2 $ as the input stage, so every load gives the same step
Nstage_p16 x16 x15 vdd vdd pmos_slvt l=20n nfin=3 $ one fin more: nmos loads slow the rising edge most

* unit loads
* Load k sits on stage (k - 1) mod 16 + 1, so neighbouring codes alternate between
* stages that rise and stages that fall, and both output edges move together. Its source
* and drain are the register output eb_k, which is low while the load is on.
Nload1 eb1 x1 eb1 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload2 eb2 x2 eb2 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload3 eb3 x3 eb3 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload4 eb4 x4 eb4 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload5 eb5 x5 eb5 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload6 eb6 x6 eb6 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload7 eb7 x7 eb7 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload8 eb8 x8 eb8 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload9 eb9 x9 eb9 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload10 eb10 x10 eb10 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload11 eb11 x11 eb11 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload12 eb12 x12 eb12 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload13 eb13 x13 eb13 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload14 eb14 x14 eb14 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload15 eb15 x15 eb15 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload16 eb16 x16 eb16 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload17 eb17 x1 eb17 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload18 eb18 x2 eb18 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload19 eb19 x3 eb19 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload20 eb20 x4 eb20 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload21 eb21 x5 eb21 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload22 eb22 x6 eb22 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload23 eb23 x7 eb23 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload24 eb24 x8 eb24 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload25 eb25 x9 eb25 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload26 eb26 x10 eb26 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload27 eb27 x11 eb27 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload28 eb28 x12 eb28 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload29 eb29 x13 eb29 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload30 eb30 x14 eb30 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload31 eb31 x15 eb31 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload32 eb32 x16 eb32 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload33 eb33 x1 eb33 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload34 eb34 x2 eb34 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload35 eb35 x3 eb35 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload36 eb36 x4 eb36 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload37 eb37 x5 eb37 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload38 eb38 x6 eb38 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload39 eb39 x7 eb39 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload40 eb40 x8 eb40 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload41 eb41 x9 eb41 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload42 eb42 x10 eb42 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload43 eb43 x11 eb43 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload44 eb44 x12 eb44 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload45 eb45 x13 eb45 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload46 eb46 x14 eb46 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload47 eb47 x15 eb47 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload48 eb48 x16 eb48 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload49 eb49 x1 eb49 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload50 eb50 x2 eb50 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload51 eb51 x3 eb51 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload52 eb52 x4 eb52 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload53 eb53 x5 eb53 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload54 eb54 x6 eb54 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload55 eb55 x7 eb55 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload56 eb56 x8 eb56 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload57 eb57 x9 eb57 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload58 eb58 x10 eb58 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload59 eb59 x11 eb59 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload60 eb60 x12 eb60 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload61 eb61 x13 eb61 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload62 eb62 x14 eb62 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload63 eb63 x15 eb63 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload64 eb64 x16 eb64 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload65 eb65 x1 eb65 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload66 eb66 x2 eb66 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload67 eb67 x3 eb67 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload68 eb68 x4 eb68 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload69 eb69 x5 eb69 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload70 eb70 x6 eb70 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload71 eb71 x7 eb71 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload72 eb72 x8 eb72 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload73 eb73 x9 eb73 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload74 eb74 x10 eb74 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload75 eb75 x11 eb75 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload76 eb76 x12 eb76 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload77 eb77 x13 eb77 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload78 eb78 x14 eb78 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload79 eb79 x15 eb79 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload80 eb80 x16 eb80 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload81 eb81 x1 eb81 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload82 eb82 x2 eb82 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload83 eb83 x3 eb83 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload84 eb84 x4 eb84 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload85 eb85 x5 eb85 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload86 eb86 x6 eb86 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload87 eb87 x7 eb87 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload88 eb88 x8 eb88 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload89 eb89 x9 eb89 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload90 eb90 x10 eb90 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload91 eb91 x11 eb91 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload92 eb92 x12 eb92 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload93 eb93 x13 eb93 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload94 eb94 x14 eb94 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload95 eb95 x15 eb95 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload96 eb96 x16 eb96 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload97 eb97 x1 eb97 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload98 eb98 x2 eb98 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload99 eb99 x3 eb99 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload100 eb100 x4 eb100 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload101 eb101 x5 eb101 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload102 eb102 x6 eb102 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload103 eb103 x7 eb103 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload104 eb104 x8 eb104 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload105 eb105 x9 eb105 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload106 eb106 x10 eb106 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload107 eb107 x11 eb107 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload108 eb108 x12 eb108 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload109 eb109 x13 eb109 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload110 eb110 x14 eb110 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload111 eb111 x15 eb111 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload112 eb112 x16 eb112 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload113 eb113 x1 eb113 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload114 eb114 x2 eb114 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload115 eb115 x3 eb115 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload116 eb116 x4 eb116 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload117 eb117 x5 eb117 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload118 eb118 x6 eb118 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload119 eb119 x7 eb119 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload120 eb120 x8 eb120 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload121 eb121 x9 eb121 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload122 eb122 x10 eb122 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload123 eb123 x11 eb123 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload124 eb124 x12 eb124 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload125 eb125 x13 eb125 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload126 eb126 x14 eb126 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload127 eb127 x15 eb127 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps

* phase splitter
Nfork_n fork x16 vss vss nmos_slvt l=20n nfin=3 $ buffers the last stage from both clock paths
Nfork_p fork x16 vdd vdd pmos_slvt l=20n nfin=4 $ buffers the last stage from both clock paths
Npass_n p vdd fork vss nmos_slvt l=20n nfin=3 $ true path, as fast as the complement inverter
Npass_p p vss fork vdd pmos_slvt l=20n nfin=3 $ true path, as fast as the complement inverter
Nsplit_n q fork vss vss nmos_slvt l=20n nfin=3 $ complement path, drives the pmos half of the trim
Nsplit_p q fork vdd vdd pmos_slvt l=20n nfin=3 $ complement path, drives the pmos half of the trim

* output drivers
Ntrue_n n p vss vss nmos_slvt l=20n nfin=3 $ predriver, as the complement one
Ntrue_p n p vdd vdd pmos_slvt l=20n nfin=3 $ predriver, as the complement one
Ncomp_n m q vss vss nmos_slvt l=20n nfin=3 $ drives the output stage and the nmos half of the trim
Ncomp_p m q vdd vdd pmos_slvt l=20n nfin=3 $ drives the output stage and the nmos half of the trim
Ndrive_n ck_out n vss vss nmos_slvt l=20n nfin=6 $ even slicer, divider and demux clock inputs
Ndrive_p ck_out n vdd vdd pmos_slvt l=20n nfin=6 $ even slicer, divider and demux clock inputs
Ndriveb_n ck_outb m vss vss nmos_slvt l=20n nfin=6 $ odd slicer and demux clock inputs
Ndriveb_p ck_outb m vdd vdd pmos_slvt l=20n nfin=6 $ odd slicer and demux clock inputs

* skew trim
* The odd clock's edge rises on q and falls on m. Each bit loads both nodes in the same
* ratio, a pmos on q and an nmos on m, so the binary weights hold at every corner although
* the two kinds of load move differently with it. The fins are exactly binary. A pmos
* unit gives less as the trim load grows, most at ss, and an nmos unit grows most from ff
* to ss, so 9 and 4 fins a weight hold +-12 ps at every corner with steps near 2.2 ps at ss.
* Each bit's inverter and buffer are sized with its loads, which keeps the weights binary.
Nskew_q0 skew_p0 q skew_p0 vdd pmos_slvt l=20n nfin=9 $ weight 1, pmos half
Nskew_m0 skew_n0 m skew_n0 vss nmos_slvt l=20n nfin=4 $ weight 1, nmos half
Nskew_q1 skew_p1 q skew_p1 vdd pmos_slvt l=20n nfin=18 $ weight 2, pmos half
Nskew_m1 skew_n1 m skew_n1 vss nmos_slvt l=20n nfin=8 $ weight 2, nmos half
Nskew_q2 skew_p2 q skew_p2 vdd pmos_slvt l=20n nfin=36 $ weight 4, pmos half
Nskew_m2 skew_n2 m skew_n2 vss nmos_slvt l=20n nfin=16 $ weight 4, nmos half
Nskew_q3 skew_n3 q skew_n3 vdd pmos_slvt l=20n nfin=72 $ weight 8, pmos half, on while k3 is low
Nskew_m3 skew_p3 m skew_p3 vss nmos_slvt l=20n nfin=32 $ weight 8, nmos half, on while k3 is low
Nskew_inv_n0 skew_n0 k0 vss vss nmos_rvt l=20n nfin=1 $ static, scaled with its loads
Nskew_inv_p0 skew_n0 k0 vdd vdd pmos_rvt l=20n nfin=1 $ static, scaled with its loads
Nskew_buf_n0 skew_p0 skew_n0 vss vss nmos_rvt l=20n nfin=1 $ static, scaled with its loads
Nskew_buf_p0 skew_p0 skew_n0 vdd vdd pmos_rvt l=20n nfin=1 $ static, scaled with its loads
Nskew_inv_n1 skew_n1 k1 vss vss nmos_rvt l=20n nfin=2 $ static, scaled with its loads
Nskew_inv_p1 skew_n1 k1 vdd vdd pmos_rvt l=20n nfin=2 $ static, scaled with its loads
Nskew_buf_n1 skew_p1 skew_n1 vss vss nmos_rvt l=20n nfin=2 $ static, scaled with its loads
Nskew_buf_p1 skew_p1 skew_n1 vdd vdd pmos_rvt l=20n nfin=2 $ static, scaled with its loads
Nskew_inv_n2 skew_n2 k2 vss vss nmos_rvt l=20n nfin=4 $ static, scaled with its loads
Nskew_inv_p2 skew_n2 k2 vdd vdd pmos_rvt l=20n nfin=4 $ static, scaled with its loads
Nskew_buf_n2 skew_p2 skew_n2 vss vss nmos_rvt l=20n nfin=4 $ static, scaled with its loads
Nskew_buf_p2 skew_p2 skew_n2 vdd vdd pmos_rvt l=20n nfin=4 $ static, scaled with its loads
Nskew_inv_n3 skew_n3 k3 vss vss nmos_rvt l=20n nfin=8 $ static, scaled with its loads
Nskew_inv_p3 skew_n3 k3 vdd vdd pmos_rvt l=20n nfin=8 $ static, scaled with its loads
Nskew_buf_n3 skew_p3 skew_n3 vss vss nmos_rvt l=20n nfin=8 $ static, scaled with its loads
Nskew_buf_p3 skew_p3 skew_n3 vdd vdd pmos_rvt l=20n nfin=8 $ static, scaled with its loads
Nbalance_p vdd p vdd vdd pmos_slvt l=20n nfin=96 $ the pmos trim load at skew 0, so both clocks leave together
Nbalance_n vss n vss vss nmos_slvt l=20n nfin=64 $ the nmos trim load at skew 0, so both clocks leave together

* wire load
Cw_x2 x2 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_x4 x4 vss {cwire}
Cw_x5 x5 vss {cwire}
Cw_x6 x6 vss {cwire}
Cw_x7 x7 vss {cwire}
Cw_x8 x8 vss {cwire}
Cw_x9 x9 vss {cwire}
Cw_x10 x10 vss {cwire}
Cw_x11 x11 vss {cwire}
Cw_x12 x12 vss {cwire}
Cw_x13 x13 vss {cwire}
Cw_x14 x14 vss {cwire}
Cw_x15 x15 vss {cwire}
Cw_x16 x16 vss {cwire}
Cw_fork fork vss {cwire}
Cw_p p vss {cwire}
Cw_q q vss {cwire}
Cw_n n vss {cwire}
Cw_m m vss {cwire}
Cw_ck_out ck_out vss {cwire}
Cw_ck_outb ck_outb vss {cwire}
Cw_skew_n0 skew_n0 vss {cwire}
Cw_skew_p0 skew_p0 vss {cwire}
Cw_skew_n1 skew_n1 vss {cwire}
Cw_skew_p1 skew_p1 vss {cwire}
Cw_skew_n2 skew_n2 vss {cwire}
Cw_skew_p2 skew_p2 vss {cwire}
Cw_skew_n3 skew_n3 vss {cwire}
Cw_skew_p3 skew_p3 vss {cwire}

.ends delay_line

