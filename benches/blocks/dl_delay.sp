* Delay line bench: delay against code with slicer, divider and demux loads
.include ../../build/corners/ss.spice
.param wire_scale=1
.param cwire={0.15f*cap_scale*wire_scale}
.include ../../analog/delay_line.sp
.include ../../analog/delay_input.sp
.include ../../analog/rx_divider.sp
.include ../../analog/demux1to4.sp

Vdd vdd 0 {vdd}

* forwarded clock through 100 ohm, 20 ps edges, first rise at 450 ps
Vck cks 0 pulse(0 {vdd} 440p 20p 20p 80p 200p)
Rck cks ck_in 100

* active-low enables, low up to the code, and the skew trim at 0
Veb1 eb1 0 {vdd}
Veb2 eb2 0 {vdd}
Veb3 eb3 0 {vdd}
Veb4 eb4 0 {vdd}
Veb5 eb5 0 {vdd}
Veb6 eb6 0 {vdd}
Veb7 eb7 0 {vdd}
Veb8 eb8 0 {vdd}
Veb9 eb9 0 {vdd}
Veb10 eb10 0 {vdd}
Veb11 eb11 0 {vdd}
Veb12 eb12 0 {vdd}
Veb13 eb13 0 {vdd}
Veb14 eb14 0 {vdd}
Veb15 eb15 0 {vdd}
Veb16 eb16 0 {vdd}
Veb17 eb17 0 {vdd}
Veb18 eb18 0 {vdd}
Veb19 eb19 0 {vdd}
Veb20 eb20 0 {vdd}
Veb21 eb21 0 {vdd}
Veb22 eb22 0 {vdd}
Veb23 eb23 0 {vdd}
Veb24 eb24 0 {vdd}
Veb25 eb25 0 {vdd}
Veb26 eb26 0 {vdd}
Veb27 eb27 0 {vdd}
Veb28 eb28 0 {vdd}
Veb29 eb29 0 {vdd}
Veb30 eb30 0 {vdd}
Veb31 eb31 0 {vdd}
Veb32 eb32 0 {vdd}
Veb33 eb33 0 {vdd}
Veb34 eb34 0 {vdd}
Veb35 eb35 0 {vdd}
Veb36 eb36 0 {vdd}
Veb37 eb37 0 {vdd}
Veb38 eb38 0 {vdd}
Veb39 eb39 0 {vdd}
Veb40 eb40 0 {vdd}
Veb41 eb41 0 {vdd}
Veb42 eb42 0 {vdd}
Veb43 eb43 0 {vdd}
Veb44 eb44 0 {vdd}
Veb45 eb45 0 {vdd}
Veb46 eb46 0 {vdd}
Veb47 eb47 0 {vdd}
Veb48 eb48 0 {vdd}
Veb49 eb49 0 {vdd}
Veb50 eb50 0 {vdd}
Veb51 eb51 0 {vdd}
Veb52 eb52 0 {vdd}
Veb53 eb53 0 {vdd}
Veb54 eb54 0 {vdd}
Veb55 eb55 0 {vdd}
Veb56 eb56 0 {vdd}
Veb57 eb57 0 {vdd}
Veb58 eb58 0 {vdd}
Veb59 eb59 0 {vdd}
Veb60 eb60 0 {vdd}
Veb61 eb61 0 {vdd}
Veb62 eb62 0 {vdd}
Veb63 eb63 0 {vdd}
Veb64 eb64 0 {vdd}
Veb65 eb65 0 {vdd}
Veb66 eb66 0 {vdd}
Veb67 eb67 0 {vdd}
Veb68 eb68 0 {vdd}
Veb69 eb69 0 {vdd}
Veb70 eb70 0 {vdd}
Veb71 eb71 0 {vdd}
Veb72 eb72 0 {vdd}
Veb73 eb73 0 {vdd}
Veb74 eb74 0 {vdd}
Veb75 eb75 0 {vdd}
Veb76 eb76 0 {vdd}
Veb77 eb77 0 {vdd}
Veb78 eb78 0 {vdd}
Veb79 eb79 0 {vdd}
Veb80 eb80 0 {vdd}
Veb81 eb81 0 {vdd}
Veb82 eb82 0 {vdd}
Veb83 eb83 0 {vdd}
Veb84 eb84 0 {vdd}
Veb85 eb85 0 {vdd}
Veb86 eb86 0 {vdd}
Veb87 eb87 0 {vdd}
Veb88 eb88 0 {vdd}
Veb89 eb89 0 {vdd}
Veb90 eb90 0 {vdd}
Veb91 eb91 0 {vdd}
Veb92 eb92 0 {vdd}
Veb93 eb93 0 {vdd}
Veb94 eb94 0 {vdd}
Veb95 eb95 0 {vdd}
Veb96 eb96 0 {vdd}
Veb97 eb97 0 {vdd}
Veb98 eb98 0 {vdd}
Veb99 eb99 0 {vdd}
Veb100 eb100 0 {vdd}
Veb101 eb101 0 {vdd}
Veb102 eb102 0 {vdd}
Veb103 eb103 0 {vdd}
Veb104 eb104 0 {vdd}
Veb105 eb105 0 {vdd}
Veb106 eb106 0 {vdd}
Veb107 eb107 0 {vdd}
Veb108 eb108 0 {vdd}
Veb109 eb109 0 {vdd}
Veb110 eb110 0 {vdd}
Veb111 eb111 0 {vdd}
Veb112 eb112 0 {vdd}
Veb113 eb113 0 {vdd}
Veb114 eb114 0 {vdd}
Veb115 eb115 0 {vdd}
Veb116 eb116 0 {vdd}
Veb117 eb117 0 {vdd}
Veb118 eb118 0 {vdd}
Veb119 eb119 0 {vdd}
Veb120 eb120 0 {vdd}
Veb121 eb121 0 {vdd}
Veb122 eb122 0 {vdd}
Veb123 eb123 0 {vdd}
Veb124 eb124 0 {vdd}
Veb125 eb125 0 {vdd}
Veb126 eb126 0 {vdd}
Veb127 eb127 0 {vdd}

* The line's supply is not vdd, which ngspice would read as the parameter past the
* hundredth word of the instance line.
Vdl vdd_dl 0 {vdd}
Xdl ck_in eb1 eb2 eb3 eb4 eb5 eb6 eb7 eb8 eb9 eb10 eb11 eb12 eb13 eb14 eb15 eb16 eb17 eb18 eb19 eb20
+ eb21 eb22 eb23 eb24 eb25 eb26 eb27 eb28 eb29 eb30 eb31 eb32 eb33 eb34 eb35 eb36 eb37 eb38 eb39
+ eb40 eb41 eb42 eb43 eb44 eb45 eb46 eb47 eb48 eb49 eb50 eb51 eb52 eb53 eb54 eb55 eb56 eb57 eb58
+ eb59 eb60 eb61 eb62 eb63 eb64 eb65 eb66 eb67 eb68 eb69 eb70 eb71 eb72 eb73 eb74 eb75 eb76 eb77
+ eb78 eb79 eb80 eb81 eb82 eb83 eb84 eb85 eb86 eb87 eb88 eb89 eb90 eb91 eb92 eb93 eb94 eb95 eb96
+ eb97 eb98 eb99 eb100 eb101 eb102 eb103 eb104 eb105 eb106 eb107 eb108 eb109 eb110 eb111 eb112 eb113
+ eb114 eb115 eb116 eb117 eb118 eb119 eb120 eb121 eb122 eb123 eb124 eb125 eb126 eb127 0 0 0 0 ck ckb
+ vdd_dl 0 delay_line

* loads: two slicer clocks (about 1 fF each), the lane divider and both demuxes
Cslice_even ck 0 1f
Cslice_odd ckb 0 1f
Xdiv ck ckb ck2 ck2b ck4 ck4b vdd 0 rx_divider
Xeven 0 ck ckb ck2 ck4 e0 e1 e2 e3 vdd 0 demux1to4
Xodd 0 ckb ck ck2 ck4 q0 q1 q2 q3 vdd 0 demux1to4

* The kit's models give no operating point for this deck, so each run starts with uic
* from the chain's settled state. The clock waits 450 ps for the decoder and the
* varactor channels to settle, because an edge sent at 150 ps gave steps of up to
* 6 ps at the row changes.
.ic v(xdl.x1)={vdd} v(xdl.x2)={0} v(xdl.x3)={vdd} v(xdl.x4)={0} v(xdl.x5)={vdd} v(xdl.x6)={0} v(xdl.x7)={vdd} v(xdl.x8)={0} v(xdl.x9)={vdd} v(xdl.x10)={0} v(xdl.x11)={vdd} v(xdl.x12)={0} v(xdl.x13)={vdd} v(xdl.x14)={0} v(xdl.x15)={vdd} v(xdl.x16)={0} v(xdl.x17)={vdd} v(xdl.x18)={0} v(xdl.x19)={vdd} v(xdl.x20)={0} v(xdl.x21)={vdd} v(xdl.x22)={0} v(xdl.x23)={vdd} v(xdl.x24)={0} v(xdl.x25)={vdd} v(xdl.x26)={0} v(xdl.x27)={vdd} v(xdl.x28)={0} v(xdl.x29)={vdd} v(xdl.x30)={0} v(xdl.x31)={vdd} v(xdl.x32)={0} v(xdl.p1)={vdd} v(xdl.q1)=0 v(ck)=0 v(ckb)={vdd}

.csparam vv={vdd}

.control
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75 76 77 78 79 80 81 82 83 84 85 86 87 88 89 90 91 92 93 94 95 96 97 98 99 100 101 102 103 104 105 106 107 108 109 110 111 112 113 114 115 116 117 118 119 120 121 122 123 124 125 126 127 )
let previous = 0
let step_max = 0
let step_min = 1
let first = 0
let last = 0
foreach code $codes
  let k = 1
  while k < 128
    let lv = (k gt $code)*vv
    alter veb$&k dc = $&lv
    let k = k + 1
  end
  tran 2p 1.5n uic
  let vv = v(vdd)[0]
  let half = vv/2
  meas tran dr trig v(ck_in) val=$&half rise=1 targ v(ck) val=$&half rise=1
  meas tran df trig v(ck_in) val=$&half fall=1 targ v(ck) val=$&half fall=1
  meas tran skew trig v(ck) val=$&half rise=1 targ v(ckb) val=$&half fall=1
  echo "code $code delay_rise_ps $&dr delay_fall_ps $&df skew $&skew"
  if $code = 0
    let first = dr
  else
    let step = dr - previous
    let step_max = max(step_max, step)
    let step_min = min(step_min, step)
  end
  let previous = dr
  let last = dr
end
let range = last - first
let step_max_ps = step_max*1e12
let step_min_ps = step_min*1e12
let range_ps = range*1e12
echo "step_max_ps = $&step_max_ps"
echo "step_min_ps = $&step_min_ps"
echo "range_ps = $&range_ps"

* tap edges at the last code, 20 to 80 and 10 to 90 percent, on the second edge
* of each polarity to stay clear of the start-up
let lo = 0.2*vv
let hi = 0.8*vv
let lo9 = 0.1*vv
let hi9 = 0.9*vv
let edge_max = 0
let edge9_max = 0
let k = 1
while k < 33
  meas tran er trig v(xdl.x$&k) val=$&lo rise=2 targ v(xdl.x$&k) val=$&hi rise=2
  meas tran ef trig v(xdl.x$&k) val=$&hi fall=2 targ v(xdl.x$&k) val=$&lo fall=2
  meas tran er9 trig v(xdl.x$&k) val=$&lo9 rise=2 targ v(xdl.x$&k) val=$&hi9 rise=2
  meas tran ef9 trig v(xdl.x$&k) val=$&hi9 fall=2 targ v(xdl.x$&k) val=$&lo9 fall=2
  let edge_max = max(edge_max, max(er, ef))
  let edge9_max = max(edge9_max, max(er9, ef9))
  let k = k + 1
end
let tap_edge_max_ps = edge_max*1e12
let tap_edge90_max_ps = edge9_max*1e12
echo "tap_edge_max_ps = $&tap_edge_max_ps"
echo "tap_edge_10_90_max_ps = $&tap_edge90_max_ps"
.endc
.end
