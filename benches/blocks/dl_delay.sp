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

* code bits, LSB first
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vc5 c5 0 0
Vc6 c6 0 0

Xdl ck_in c0 c1 c2 c3 c4 c5 c6 ck ckb vdd 0 delay_line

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
  let b = $code
  let i = 0
  while i < 7
    let lv = (b - 2*floor(b/2))*vv
    alter vc$&i dc = $&lv
    let b = floor(b/2)
    let i = i + 1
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
