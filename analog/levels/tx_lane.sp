* Transmit lane: serialiser, strobe and coil driver
.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 ck ckb ph0 ph1 ph2 ph3 w0 w1 i0 i1 i2 i3 coil_a coil_b vdd vss
Xser8 d0 d1 d2 d3 d4 d5 d6 d7 ck ckb q0 q1 q2 q3 vdd vss ser8to4
Xser4 q0 q1 q2 q3 ph0 ph1 ph2 ph3 data vdd vss ser4to1
Xpulse ph0 ph1 ph2 ph3 w0 w1 strobe vdd vss pulse_gen
Xdriver data strobe i0 i1 i2 i3 coil_a coil_b vdd vss coil_driver
.ends tx_lane
