* Delay line: 16 inverter stages with 127 switched MOS-gate loads, and the odd clock's skew trim
.subckt delay_line ck_in e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19 e20 e21
+ e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32 e33 e34 e35 e36 e37 e38 e39 e40 e41 e42 e43 e44 e45
+ e46 e47 e48 e49 e50 e51 e52 e53 e54 e55 e56 e57 e58 e59 e60 e61 e62 e63 e64 e65 e66 e67 e68 e69
+ e70 e71 e72 e73 e74 e75 e76 e77 e78 e79 e80 e81 e82 e83 e84 e85 e86 e87 e88 e89 e90 e91 e92 e93
+ e94 e95 e96 e97 e98 e99 e100 e101 e102 e103 e104 e105 e106 e107 e108 e109 e110 e111 e112 e113 e114
+ e115 e116 e117 e118 e119 e120 e121 e122 e123 e124 e125 e126 e127 k0 k1 k2 k3 ck_out ck_outb vdd
+ vss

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
* stages that rise and stages that fall, and both output edges move together.
Nload1 hold1 x1 hold1 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload2 hold2 x2 hold2 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload3 hold3 x3 hold3 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload4 hold4 x4 hold4 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload5 hold5 x5 hold5 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload6 hold6 x6 hold6 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload7 hold7 x7 hold7 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload8 hold8 x8 hold8 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload9 hold9 x9 hold9 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload10 hold10 x10 hold10 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload11 hold11 x11 hold11 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload12 hold12 x12 hold12 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload13 hold13 x13 hold13 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload14 hold14 x14 hold14 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload15 hold15 x15 hold15 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload16 hold16 x16 hold16 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload17 hold17 x1 hold17 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload18 hold18 x2 hold18 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload19 hold19 x3 hold19 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload20 hold20 x4 hold20 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload21 hold21 x5 hold21 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload22 hold22 x6 hold22 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload23 hold23 x7 hold23 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload24 hold24 x8 hold24 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload25 hold25 x9 hold25 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload26 hold26 x10 hold26 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload27 hold27 x11 hold27 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload28 hold28 x12 hold28 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload29 hold29 x13 hold29 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload30 hold30 x14 hold30 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload31 hold31 x15 hold31 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload32 hold32 x16 hold32 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload33 hold33 x1 hold33 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload34 hold34 x2 hold34 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload35 hold35 x3 hold35 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload36 hold36 x4 hold36 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload37 hold37 x5 hold37 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload38 hold38 x6 hold38 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload39 hold39 x7 hold39 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload40 hold40 x8 hold40 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload41 hold41 x9 hold41 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload42 hold42 x10 hold42 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload43 hold43 x11 hold43 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload44 hold44 x12 hold44 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload45 hold45 x13 hold45 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload46 hold46 x14 hold46 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload47 hold47 x15 hold47 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload48 hold48 x16 hold48 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload49 hold49 x1 hold49 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload50 hold50 x2 hold50 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload51 hold51 x3 hold51 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload52 hold52 x4 hold52 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload53 hold53 x5 hold53 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload54 hold54 x6 hold54 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload55 hold55 x7 hold55 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload56 hold56 x8 hold56 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload57 hold57 x9 hold57 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload58 hold58 x10 hold58 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload59 hold59 x11 hold59 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload60 hold60 x12 hold60 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload61 hold61 x13 hold61 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload62 hold62 x14 hold62 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload63 hold63 x15 hold63 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload64 hold64 x16 hold64 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload65 hold65 x1 hold65 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload66 hold66 x2 hold66 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload67 hold67 x3 hold67 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload68 hold68 x4 hold68 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload69 hold69 x5 hold69 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload70 hold70 x6 hold70 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload71 hold71 x7 hold71 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload72 hold72 x8 hold72 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload73 hold73 x9 hold73 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload74 hold74 x10 hold74 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload75 hold75 x11 hold75 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload76 hold76 x12 hold76 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload77 hold77 x13 hold77 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload78 hold78 x14 hold78 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload79 hold79 x15 hold79 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload80 hold80 x16 hold80 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload81 hold81 x1 hold81 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload82 hold82 x2 hold82 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload83 hold83 x3 hold83 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload84 hold84 x4 hold84 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload85 hold85 x5 hold85 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload86 hold86 x6 hold86 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload87 hold87 x7 hold87 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload88 hold88 x8 hold88 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload89 hold89 x9 hold89 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload90 hold90 x10 hold90 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload91 hold91 x11 hold91 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload92 hold92 x12 hold92 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload93 hold93 x13 hold93 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload94 hold94 x14 hold94 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload95 hold95 x15 hold95 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload96 hold96 x16 hold96 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload97 hold97 x1 hold97 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload98 hold98 x2 hold98 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload99 hold99 x3 hold99 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload100 hold100 x4 hold100 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload101 hold101 x5 hold101 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload102 hold102 x6 hold102 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload103 hold103 x7 hold103 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload104 hold104 x8 hold104 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload105 hold105 x9 hold105 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload106 hold106 x10 hold106 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload107 hold107 x11 hold107 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload108 hold108 x12 hold108 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload109 hold109 x13 hold109 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload110 hold110 x14 hold110 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload111 hold111 x15 hold111 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload112 hold112 x16 hold112 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload113 hold113 x1 hold113 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload114 hold114 x2 hold114 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload115 hold115 x3 hold115 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload116 hold116 x4 hold116 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload117 hold117 x5 hold117 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload118 hold118 x6 hold118 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload119 hold119 x7 hold119 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload120 hold120 x8 hold120 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload121 hold121 x9 hold121 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload122 hold122 x10 hold122 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload123 hold123 x11 hold123 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload124 hold124 x12 hold124 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload125 hold125 x13 hold125 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload126 hold126 x14 hold126 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps
Nload127 hold127 x15 hold127 vss nmos_slvt l=20n nfin=7 $ one step, about 1 ps

* hold inverters
Nhold_n1 hold1 e1 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p1 hold1 e1 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n2 hold2 e2 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p2 hold2 e2 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n3 hold3 e3 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p3 hold3 e3 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n4 hold4 e4 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p4 hold4 e4 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n5 hold5 e5 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p5 hold5 e5 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n6 hold6 e6 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p6 hold6 e6 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n7 hold7 e7 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p7 hold7 e7 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n8 hold8 e8 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p8 hold8 e8 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n9 hold9 e9 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p9 hold9 e9 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n10 hold10 e10 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p10 hold10 e10 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n11 hold11 e11 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p11 hold11 e11 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n12 hold12 e12 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p12 hold12 e12 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n13 hold13 e13 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p13 hold13 e13 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n14 hold14 e14 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p14 hold14 e14 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n15 hold15 e15 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p15 hold15 e15 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n16 hold16 e16 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p16 hold16 e16 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n17 hold17 e17 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p17 hold17 e17 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n18 hold18 e18 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p18 hold18 e18 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n19 hold19 e19 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p19 hold19 e19 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n20 hold20 e20 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p20 hold20 e20 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n21 hold21 e21 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p21 hold21 e21 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n22 hold22 e22 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p22 hold22 e22 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n23 hold23 e23 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p23 hold23 e23 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n24 hold24 e24 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p24 hold24 e24 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n25 hold25 e25 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p25 hold25 e25 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n26 hold26 e26 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p26 hold26 e26 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n27 hold27 e27 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p27 hold27 e27 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n28 hold28 e28 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p28 hold28 e28 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n29 hold29 e29 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p29 hold29 e29 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n30 hold30 e30 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p30 hold30 e30 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n31 hold31 e31 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p31 hold31 e31 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n32 hold32 e32 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p32 hold32 e32 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n33 hold33 e33 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p33 hold33 e33 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n34 hold34 e34 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p34 hold34 e34 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n35 hold35 e35 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p35 hold35 e35 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n36 hold36 e36 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p36 hold36 e36 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n37 hold37 e37 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p37 hold37 e37 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n38 hold38 e38 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p38 hold38 e38 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n39 hold39 e39 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p39 hold39 e39 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n40 hold40 e40 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p40 hold40 e40 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n41 hold41 e41 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p41 hold41 e41 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n42 hold42 e42 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p42 hold42 e42 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n43 hold43 e43 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p43 hold43 e43 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n44 hold44 e44 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p44 hold44 e44 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n45 hold45 e45 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p45 hold45 e45 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n46 hold46 e46 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p46 hold46 e46 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n47 hold47 e47 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p47 hold47 e47 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n48 hold48 e48 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p48 hold48 e48 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n49 hold49 e49 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p49 hold49 e49 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n50 hold50 e50 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p50 hold50 e50 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n51 hold51 e51 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p51 hold51 e51 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n52 hold52 e52 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p52 hold52 e52 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n53 hold53 e53 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p53 hold53 e53 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n54 hold54 e54 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p54 hold54 e54 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n55 hold55 e55 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p55 hold55 e55 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n56 hold56 e56 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p56 hold56 e56 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n57 hold57 e57 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p57 hold57 e57 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n58 hold58 e58 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p58 hold58 e58 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n59 hold59 e59 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p59 hold59 e59 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n60 hold60 e60 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p60 hold60 e60 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n61 hold61 e61 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p61 hold61 e61 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n62 hold62 e62 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p62 hold62 e62 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n63 hold63 e63 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p63 hold63 e63 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n64 hold64 e64 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p64 hold64 e64 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n65 hold65 e65 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p65 hold65 e65 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n66 hold66 e66 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p66 hold66 e66 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n67 hold67 e67 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p67 hold67 e67 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n68 hold68 e68 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p68 hold68 e68 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n69 hold69 e69 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p69 hold69 e69 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n70 hold70 e70 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p70 hold70 e70 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n71 hold71 e71 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p71 hold71 e71 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n72 hold72 e72 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p72 hold72 e72 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n73 hold73 e73 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p73 hold73 e73 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n74 hold74 e74 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p74 hold74 e74 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n75 hold75 e75 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p75 hold75 e75 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n76 hold76 e76 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p76 hold76 e76 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n77 hold77 e77 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p77 hold77 e77 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n78 hold78 e78 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p78 hold78 e78 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n79 hold79 e79 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p79 hold79 e79 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n80 hold80 e80 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p80 hold80 e80 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n81 hold81 e81 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p81 hold81 e81 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n82 hold82 e82 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p82 hold82 e82 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n83 hold83 e83 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p83 hold83 e83 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n84 hold84 e84 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p84 hold84 e84 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n85 hold85 e85 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p85 hold85 e85 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n86 hold86 e86 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p86 hold86 e86 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n87 hold87 e87 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p87 hold87 e87 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n88 hold88 e88 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p88 hold88 e88 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n89 hold89 e89 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p89 hold89 e89 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n90 hold90 e90 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p90 hold90 e90 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n91 hold91 e91 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p91 hold91 e91 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n92 hold92 e92 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p92 hold92 e92 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n93 hold93 e93 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p93 hold93 e93 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n94 hold94 e94 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p94 hold94 e94 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n95 hold95 e95 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p95 hold95 e95 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n96 hold96 e96 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p96 hold96 e96 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n97 hold97 e97 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p97 hold97 e97 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n98 hold98 e98 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p98 hold98 e98 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n99 hold99 e99 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p99 hold99 e99 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n100 hold100 e100 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p100 hold100 e100 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n101 hold101 e101 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p101 hold101 e101 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n102 hold102 e102 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p102 hold102 e102 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n103 hold103 e103 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p103 hold103 e103 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n104 hold104 e104 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p104 hold104 e104 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n105 hold105 e105 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p105 hold105 e105 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n106 hold106 e106 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p106 hold106 e106 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n107 hold107 e107 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p107 hold107 e107 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n108 hold108 e108 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p108 hold108 e108 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n109 hold109 e109 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p109 hold109 e109 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n110 hold110 e110 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p110 hold110 e110 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n111 hold111 e111 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p111 hold111 e111 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n112 hold112 e112 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p112 hold112 e112 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n113 hold113 e113 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p113 hold113 e113 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n114 hold114 e114 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p114 hold114 e114 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n115 hold115 e115 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p115 hold115 e115 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n116 hold116 e116 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p116 hold116 e116 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n117 hold117 e117 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p117 hold117 e117 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n118 hold118 e118 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p118 hold118 e118 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n119 hold119 e119 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p119 hold119 e119 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n120 hold120 e120 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p120 hold120 e120 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n121 hold121 e121 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p121 hold121 e121 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n122 hold122 e122 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p122 hold122 e122 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n123 hold123 e123 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p123 hold123 e123 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n124 hold124 e124 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p124 hold124 e124 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n125 hold125 e125 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p125 hold125 e125 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n126 hold126 e126 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p126 hold126 e126 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_n127 hold127 e127 vss vss nmos_rvt l=20n nfin=1 $ static, holds one load
Nhold_p127 hold127 e127 vdd vdd pmos_rvt l=20n nfin=1 $ static, holds one load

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
Cw_hold1 hold1 vss {cwire}
Cw_hold2 hold2 vss {cwire}
Cw_hold3 hold3 vss {cwire}
Cw_hold4 hold4 vss {cwire}
Cw_hold5 hold5 vss {cwire}
Cw_hold6 hold6 vss {cwire}
Cw_hold7 hold7 vss {cwire}
Cw_hold8 hold8 vss {cwire}
Cw_hold9 hold9 vss {cwire}
Cw_hold10 hold10 vss {cwire}
Cw_hold11 hold11 vss {cwire}
Cw_hold12 hold12 vss {cwire}
Cw_hold13 hold13 vss {cwire}
Cw_hold14 hold14 vss {cwire}
Cw_hold15 hold15 vss {cwire}
Cw_hold16 hold16 vss {cwire}
Cw_hold17 hold17 vss {cwire}
Cw_hold18 hold18 vss {cwire}
Cw_hold19 hold19 vss {cwire}
Cw_hold20 hold20 vss {cwire}
Cw_hold21 hold21 vss {cwire}
Cw_hold22 hold22 vss {cwire}
Cw_hold23 hold23 vss {cwire}
Cw_hold24 hold24 vss {cwire}
Cw_hold25 hold25 vss {cwire}
Cw_hold26 hold26 vss {cwire}
Cw_hold27 hold27 vss {cwire}
Cw_hold28 hold28 vss {cwire}
Cw_hold29 hold29 vss {cwire}
Cw_hold30 hold30 vss {cwire}
Cw_hold31 hold31 vss {cwire}
Cw_hold32 hold32 vss {cwire}
Cw_hold33 hold33 vss {cwire}
Cw_hold34 hold34 vss {cwire}
Cw_hold35 hold35 vss {cwire}
Cw_hold36 hold36 vss {cwire}
Cw_hold37 hold37 vss {cwire}
Cw_hold38 hold38 vss {cwire}
Cw_hold39 hold39 vss {cwire}
Cw_hold40 hold40 vss {cwire}
Cw_hold41 hold41 vss {cwire}
Cw_hold42 hold42 vss {cwire}
Cw_hold43 hold43 vss {cwire}
Cw_hold44 hold44 vss {cwire}
Cw_hold45 hold45 vss {cwire}
Cw_hold46 hold46 vss {cwire}
Cw_hold47 hold47 vss {cwire}
Cw_hold48 hold48 vss {cwire}
Cw_hold49 hold49 vss {cwire}
Cw_hold50 hold50 vss {cwire}
Cw_hold51 hold51 vss {cwire}
Cw_hold52 hold52 vss {cwire}
Cw_hold53 hold53 vss {cwire}
Cw_hold54 hold54 vss {cwire}
Cw_hold55 hold55 vss {cwire}
Cw_hold56 hold56 vss {cwire}
Cw_hold57 hold57 vss {cwire}
Cw_hold58 hold58 vss {cwire}
Cw_hold59 hold59 vss {cwire}
Cw_hold60 hold60 vss {cwire}
Cw_hold61 hold61 vss {cwire}
Cw_hold62 hold62 vss {cwire}
Cw_hold63 hold63 vss {cwire}
Cw_hold64 hold64 vss {cwire}
Cw_hold65 hold65 vss {cwire}
Cw_hold66 hold66 vss {cwire}
Cw_hold67 hold67 vss {cwire}
Cw_hold68 hold68 vss {cwire}
Cw_hold69 hold69 vss {cwire}
Cw_hold70 hold70 vss {cwire}
Cw_hold71 hold71 vss {cwire}
Cw_hold72 hold72 vss {cwire}
Cw_hold73 hold73 vss {cwire}
Cw_hold74 hold74 vss {cwire}
Cw_hold75 hold75 vss {cwire}
Cw_hold76 hold76 vss {cwire}
Cw_hold77 hold77 vss {cwire}
Cw_hold78 hold78 vss {cwire}
Cw_hold79 hold79 vss {cwire}
Cw_hold80 hold80 vss {cwire}
Cw_hold81 hold81 vss {cwire}
Cw_hold82 hold82 vss {cwire}
Cw_hold83 hold83 vss {cwire}
Cw_hold84 hold84 vss {cwire}
Cw_hold85 hold85 vss {cwire}
Cw_hold86 hold86 vss {cwire}
Cw_hold87 hold87 vss {cwire}
Cw_hold88 hold88 vss {cwire}
Cw_hold89 hold89 vss {cwire}
Cw_hold90 hold90 vss {cwire}
Cw_hold91 hold91 vss {cwire}
Cw_hold92 hold92 vss {cwire}
Cw_hold93 hold93 vss {cwire}
Cw_hold94 hold94 vss {cwire}
Cw_hold95 hold95 vss {cwire}
Cw_hold96 hold96 vss {cwire}
Cw_hold97 hold97 vss {cwire}
Cw_hold98 hold98 vss {cwire}
Cw_hold99 hold99 vss {cwire}
Cw_hold100 hold100 vss {cwire}
Cw_hold101 hold101 vss {cwire}
Cw_hold102 hold102 vss {cwire}
Cw_hold103 hold103 vss {cwire}
Cw_hold104 hold104 vss {cwire}
Cw_hold105 hold105 vss {cwire}
Cw_hold106 hold106 vss {cwire}
Cw_hold107 hold107 vss {cwire}
Cw_hold108 hold108 vss {cwire}
Cw_hold109 hold109 vss {cwire}
Cw_hold110 hold110 vss {cwire}
Cw_hold111 hold111 vss {cwire}
Cw_hold112 hold112 vss {cwire}
Cw_hold113 hold113 vss {cwire}
Cw_hold114 hold114 vss {cwire}
Cw_hold115 hold115 vss {cwire}
Cw_hold116 hold116 vss {cwire}
Cw_hold117 hold117 vss {cwire}
Cw_hold118 hold118 vss {cwire}
Cw_hold119 hold119 vss {cwire}
Cw_hold120 hold120 vss {cwire}
Cw_hold121 hold121 vss {cwire}
Cw_hold122 hold122 vss {cwire}
Cw_hold123 hold123 vss {cwire}
Cw_hold124 hold124 vss {cwire}
Cw_hold125 hold125 vss {cwire}
Cw_hold126 hold126 vss {cwire}
Cw_hold127 hold127 vss {cwire}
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

