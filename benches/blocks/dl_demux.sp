* Demux bench: slicer-like data into both demux1to4 instances with the rx_divider
.include ../../build/corners/tt.spice
.param wire_scale=1
.param cwire={0.15f*cap_scale*wire_scale}
.param tdel=18p
.include ../../analog/rx_divider.sp
.include ../../analog/demux1to4.sp

* supplies, split to measure the divider and the demuxes, ramped from zero so the
* divider starts from an unknown state
Vdd vdd 0 pwl(0 0 50p {vdd})
Vdiv vdiv 0 pwl(0 0 50p {vdd})
Vdmx vdmx 0 pwl(0 0 50p {vdd})

* 5 GHz clock pair through 100 ohm, 15 ps edges, first ck rise at 400 ps
Vck cks 0 pulse(0 {vdd} 392.5p 15p 15p 85p 200p)
Vckb ckbs 0 pulse({vdd} 0 392.5p 15p 15p 85p 200p)
Rck cks ck 100
Rckb ckbs ckb 100

* slicer outputs: the even slicer fires on ck and the odd one on ckb, each output
* changes tdel after its clock edge and holds for 200 ps
Vde des 0 pwl(0.0p {1*vdd} {592.5p+tdel} {1*vdd} {607.5p+tdel} {0*vdd} {792.5p+tdel} {0*vdd}
+ {807.5p+tdel} {1*vdd} {992.5p+tdel} {1*vdd} {1007.5p+tdel} {0*vdd} {1592.5p+tdel} {0*vdd}
+ {1607.5p+tdel} {1*vdd} {1792.5p+tdel} {1*vdd} {1807.5p+tdel} {0*vdd}
+ {2592.5p+tdel} {0*vdd} {2607.5p+tdel} {1*vdd} {2992.5p+tdel} {1*vdd}
+ {3007.5p+tdel} {0*vdd} {3592.5p+tdel} {0*vdd} {3607.5p+tdel} {1*vdd}
+ {3792.5p+tdel} {1*vdd} {3807.5p+tdel} {0*vdd} {4592.5p+tdel} {0*vdd}
+ {4607.5p+tdel} {1*vdd} {4792.5p+tdel} {1*vdd} {4807.5p+tdel} {0*vdd}
+ {5592.5p+tdel} {0*vdd} {5607.5p+tdel} {1*vdd} {5992.5p+tdel} {1*vdd}
+ {6007.5p+tdel} {0*vdd} {6392.5p+tdel} {0*vdd} {6407.5p+tdel} {1*vdd}
+ {6592.5p+tdel} {1*vdd} {6607.5p+tdel} {0*vdd} {7192.5p+tdel} {0*vdd}
+ {7207.5p+tdel} {1*vdd} {7392.5p+tdel} {1*vdd} {7407.5p+tdel} {0*vdd}
+ {8192.5p+tdel} {0*vdd} {8207.5p+tdel} {1*vdd} {9592.5p+tdel} {1*vdd}
+ {9607.5p+tdel} {0*vdd} {10392.5p+tdel} {0*vdd} {10407.5p+tdel} {1*vdd}
+ {11392.5p+tdel} {1*vdd} {11407.5p+tdel} {0*vdd} {11792.5p+tdel} {0*vdd}
+ {11807.5p+tdel} {1*vdd} {11992.5p+tdel} {1*vdd} {12007.5p+tdel} {0*vdd}
+ {12192.5p+tdel} {0*vdd} {12207.5p+tdel} {1*vdd} {12392.5p+tdel} {1*vdd}
+ {12407.5p+tdel} {0*vdd} {12592.5p+tdel} {0*vdd} {12607.5p+tdel} {1*vdd}
+ {12992.5p+tdel} {1*vdd} {13007.5p+tdel} {0*vdd})
Vdo dos 0 pwl(0.0p {0*vdd} {692.5p+tdel} {0*vdd} {707.5p+tdel} {1*vdd} {1692.5p+tdel} {1*vdd}
+ {1707.5p+tdel} {0*vdd} {2092.5p+tdel} {0*vdd} {2107.5p+tdel} {1*vdd}
+ {2492.5p+tdel} {1*vdd} {2507.5p+tdel} {0*vdd} {2892.5p+tdel} {0*vdd}
+ {2907.5p+tdel} {1*vdd} {3892.5p+tdel} {1*vdd} {3907.5p+tdel} {0*vdd}
+ {4092.5p+tdel} {0*vdd} {4107.5p+tdel} {1*vdd} {4492.5p+tdel} {1*vdd}
+ {4507.5p+tdel} {0*vdd} {4892.5p+tdel} {0*vdd} {4907.5p+tdel} {1*vdd}
+ {5092.5p+tdel} {1*vdd} {5107.5p+tdel} {0*vdd} {5492.5p+tdel} {0*vdd}
+ {5507.5p+tdel} {1*vdd} {5692.5p+tdel} {1*vdd} {5707.5p+tdel} {0*vdd}
+ {6092.5p+tdel} {0*vdd} {6107.5p+tdel} {1*vdd} {6692.5p+tdel} {1*vdd}
+ {6707.5p+tdel} {0*vdd} {7092.5p+tdel} {0*vdd} {7107.5p+tdel} {1*vdd}
+ {7692.5p+tdel} {1*vdd} {7707.5p+tdel} {0*vdd} {7892.5p+tdel} {0*vdd}
+ {7907.5p+tdel} {1*vdd} {8892.5p+tdel} {1*vdd} {8907.5p+tdel} {0*vdd}
+ {10492.5p+tdel} {0*vdd} {10507.5p+tdel} {1*vdd} {10692.5p+tdel} {1*vdd}
+ {10707.5p+tdel} {0*vdd} {10892.5p+tdel} {0*vdd} {10907.5p+tdel} {1*vdd}
+ {11292.5p+tdel} {1*vdd} {11307.5p+tdel} {0*vdd} {11692.5p+tdel} {0*vdd}
+ {11707.5p+tdel} {1*vdd} {12292.5p+tdel} {1*vdd} {12307.5p+tdel} {0*vdd}
+ {12692.5p+tdel} {0*vdd} {12707.5p+tdel} {1*vdd})
Rde des d_e 100
Rdo dos d_o 100

* even lane retimes on ckb, odd lane on ck
Xdiv ck ckb ck2 ck2b ck4 ck4b vdiv 0 rx_divider
Xeven d_e ck ckb ck2 ck4 e0 e1 e2 e3 vdmx 0 demux1to4
Xodd d_o ckb ck ck2 ck4 q0 q1 q2 q3 vdmx 0 demux1to4

* lane logic inputs, about 1 fF each
Cle0 e0 0 1f
Cle1 e1 0 1f
Cle2 e2 0 1f
Cle3 e3 0 1f
Clq0 q0 0 1f
Clq1 q1 0 1f
Clq2 q2 0 1f
Clq3 q3 0 1f
Clck2b ck2b 0 1f
Clck4b ck4b 0 1f

* The kit's models find no operating point with the dynamic TSPC nodes, so runs use uic.
.control
* expected 4-bit windows, oldest bit first
set even_words = "1010 0100 1000 0001 0010 0100 1000 0000 0001 0011 0110 1100 1000 0001 0010 0100 1000 0000 0001 0010 0100 1000 0000 0001 0011 0110 1100 1001 0010 0100 1000 0001 0010 0100 1000 0000 0001 0011 0111 1111 1111 1111 1111 1110 1100 1000 0000 0001 0011 0111 1111 1111 1110 1100 1001 0010 0101 1010 0101 1011 0110"
set odd_words = "0111 1111 1111 1110 1100 1001 0011 0110 1100 1001 0011 0111 1111 1111 1110 1101 1011 0110 1100 1001 0010 0100 1001 0010 0100 1001 0011 0111 1110 1100 1001 0011 0111 1110 1101 1011 0111 1111 1111 1110 1100 1000 0000 0000 0000 0000 0000 0001 0010 0101 1011 0110 1100 1001 0011 0111 1110 1100 1001 0011 0111"
echo "expected even windows: $even_words"
echo "expected odd windows: $odd_words"
foreach delay 18p 60p
  alterparam tdel=$delay
  reset
  tran 1p 14.2n uic
  meas tran vfinal find v(vdd) at=10n
  let half = vfinal/2

  * words at each capture edge, read 300 ps after it
  let j = 1
  echo "tdel $delay words, even lane then odd lane (o0 o1 o2 o3)"
  while j < 18
    meas tran tcap when v(xeven.cap)=$&half rise=$&j
    let tr = tcap + 300e-12
    meas tran b0 find v(e0) at=$&tr
    meas tran b1 find v(e1) at=$&tr
    meas tran b2 find v(e2) at=$&tr
    meas tran b3 find v(e3) at=$&tr
    meas tran p0 find v(q0) at=$&tr
    meas tran p1 find v(q1) at=$&tr
    meas tran p2 find v(q2) at=$&tr
    meas tran p3 find v(q3) at=$&tr
    let even0 = b0 gt half
    let even1 = b1 gt half
    let even2 = b2 gt half
    let even3 = b3 gt half
    let odd0 = p0 gt half
    let odd1 = p1 gt half
    let odd2 = p2 gt half
    let odd3 = p3 gt half
    echo "word $&j at $&tcap even $&even0 $&even1 $&even2 $&even3 odd $&odd0 $&odd1 $&odd2 $&odd3"
    let j = j + 1
  end

  * smallest distance from a data change to its capturing edge, after 2 ns
  let window = 1
  * d_e captured on ckb
  let k = 1
  let last = 0
  while k < 70
    meas tran tc when v(d_e)=$&half cross=$&k
    if tc <= last
      break
    end
    let last = tc
    if tc > 2n
      meas tran tn when v(ckb)=$&half rise=1 td=$&tc
      let setup = tn - tc
      let hold = tc - (tn - 200e-12)
      let window = min(window, min(setup, hold))
    end
    let k = k + 1
  end
  * xeven.r0 captured on ck
  let k = 1
  let last = 0
  while k < 70
    meas tran tc when v(xeven.r0)=$&half cross=$&k
    if tc <= last
      break
    end
    let last = tc
    if tc > 2n
      meas tran tn when v(ck)=$&half rise=1 td=$&tc
      let setup = tn - tc
      let hold = tc - (tn - 200e-12)
      let window = min(window, min(setup, hold))
    end
    let k = k + 1
  end
  * xeven.h1 captured on ckb
  let k = 1
  let last = 0
  while k < 70
    meas tran tc when v(xeven.h1)=$&half cross=$&k
    if tc <= last
      break
    end
    let last = tc
    if tc > 2n
      meas tran tn when v(ckb)=$&half rise=1 td=$&tc
      let setup = tn - tc
      let hold = tc - (tn - 200e-12)
      let window = min(window, min(setup, hold))
    end
    let k = k + 1
  end
  * xeven.r0 captured on xeven.cap
  let k = 1
  let last = 0
  while k < 70
    meas tran tc when v(xeven.r0)=$&half cross=$&k
    if tc <= last
      break
    end
    let last = tc
    if tc > 2n
      meas tran tn when v(xeven.cap)=$&half rise=1 td=$&tc
      let setup = tn - tc
      let hold = tc - (tn - 800e-12)
      let window = min(window, min(setup, hold))
    end
    let k = k + 1
  end
  * xeven.r1 captured on xeven.cap
  let k = 1
  let last = 0
  while k < 70
    meas tran tc when v(xeven.r1)=$&half cross=$&k
    if tc <= last
      break
    end
    let last = tc
    if tc > 2n
      meas tran tn when v(xeven.cap)=$&half rise=1 td=$&tc
      let setup = tn - tc
      let hold = tc - (tn - 800e-12)
      let window = min(window, min(setup, hold))
    end
    let k = k + 1
  end
  * xeven.r2 captured on xeven.cap
  let k = 1
  let last = 0
  while k < 70
    meas tran tc when v(xeven.r2)=$&half cross=$&k
    if tc <= last
      break
    end
    let last = tc
    if tc > 2n
      meas tran tn when v(xeven.cap)=$&half rise=1 td=$&tc
      let setup = tn - tc
      let hold = tc - (tn - 800e-12)
      let window = min(window, min(setup, hold))
    end
    let k = k + 1
  end
  * xeven.r3 captured on xeven.cap
  let k = 1
  let last = 0
  while k < 70
    meas tran tc when v(xeven.r3)=$&half cross=$&k
    if tc <= last
      break
    end
    let last = tc
    if tc > 2n
      meas tran tn when v(xeven.cap)=$&half rise=1 td=$&tc
      let setup = tn - tc
      let hold = tc - (tn - 800e-12)
      let window = min(window, min(setup, hold))
    end
    let k = k + 1
  end
  * d_o captured on ck
  let k = 1
  let last = 0
  while k < 70
    meas tran tc when v(d_o)=$&half cross=$&k
    if tc <= last
      break
    end
    let last = tc
    if tc > 2n
      meas tran tn when v(ck)=$&half rise=1 td=$&tc
      let setup = tn - tc
      let hold = tc - (tn - 200e-12)
      let window = min(window, min(setup, hold))
    end
    let k = k + 1
  end
  * xodd.r0 captured on ckb
  let k = 1
  let last = 0
  while k < 70
    meas tran tc when v(xodd.r0)=$&half cross=$&k
    if tc <= last
      break
    end
    let last = tc
    if tc > 2n
      meas tran tn when v(ckb)=$&half rise=1 td=$&tc
      let setup = tn - tc
      let hold = tc - (tn - 200e-12)
      let window = min(window, min(setup, hold))
    end
    let k = k + 1
  end
  * xodd.h1 captured on ck
  let k = 1
  let last = 0
  while k < 70
    meas tran tc when v(xodd.h1)=$&half cross=$&k
    if tc <= last
      break
    end
    let last = tc
    if tc > 2n
      meas tran tn when v(ck)=$&half rise=1 td=$&tc
      let setup = tn - tc
      let hold = tc - (tn - 200e-12)
      let window = min(window, min(setup, hold))
    end
    let k = k + 1
  end
  * xodd.r0 captured on xodd.cap
  let k = 1
  let last = 0
  while k < 70
    meas tran tc when v(xodd.r0)=$&half cross=$&k
    if tc <= last
      break
    end
    let last = tc
    if tc > 2n
      meas tran tn when v(xodd.cap)=$&half rise=1 td=$&tc
      let setup = tn - tc
      let hold = tc - (tn - 800e-12)
      let window = min(window, min(setup, hold))
    end
    let k = k + 1
  end
  * xodd.r1 captured on xodd.cap
  let k = 1
  let last = 0
  while k < 70
    meas tran tc when v(xodd.r1)=$&half cross=$&k
    if tc <= last
      break
    end
    let last = tc
    if tc > 2n
      meas tran tn when v(xodd.cap)=$&half rise=1 td=$&tc
      let setup = tn - tc
      let hold = tc - (tn - 800e-12)
      let window = min(window, min(setup, hold))
    end
    let k = k + 1
  end
  * xodd.r2 captured on xodd.cap
  let k = 1
  let last = 0
  while k < 70
    meas tran tc when v(xodd.r2)=$&half cross=$&k
    if tc <= last
      break
    end
    let last = tc
    if tc > 2n
      meas tran tn when v(xodd.cap)=$&half rise=1 td=$&tc
      let setup = tn - tc
      let hold = tc - (tn - 800e-12)
      let window = min(window, min(setup, hold))
    end
    let k = k + 1
  end
  * xodd.r3 captured on xodd.cap
  let k = 1
  let last = 0
  while k < 70
    meas tran tc when v(xodd.r3)=$&half cross=$&k
    if tc <= last
      break
    end
    let last = tc
    if tc > 2n
      meas tran tn when v(xodd.cap)=$&half rise=1 td=$&tc
      let setup = tn - tc
      let hold = tc - (tn - 800e-12)
      let window = min(window, min(setup, hold))
    end
    let k = k + 1
  end
  let window_ps = window*1e12
  echo "tdel $delay window_min_ps = $&window_ps"

  meas tran idiv avg i(vdiv) from=2n to=13.2n
  meas tran idmx avg i(vdmx) from=2n to=13.2n
  let ediv = -idiv*vfinal/10e9*1e12
  let edmx = -idmx*vfinal/10e9*1e12
  echo "tdel $delay divider_pj_per_bit = $&ediv demux_pj_per_bit = $&edmx"
end
.endc
.end
