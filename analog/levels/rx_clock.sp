* Clock receive level: preamp, limiter, buffer, centre-fed wire and word-clock divider
.subckt rx_clock in_p in_n h0 h1 word_ck word_ckb l1 l2 l3 l4 r1 r2 r3 r4 vdd vss

* front end
* The termination damps the coil's ring, which would otherwise toggle the limiter at ff.
Xterm in_p in_n clock_term
Xpreamp in_p in_n pre_p pre_n vdd vss preamp
Xlimiter pre_p pre_n h0 h1 ck ckb vdd vss limiter

* distribution, fed at its centre
* Each delay line takes ck_in single ended from its tap, so only out carries a wire.
Xbuffer ck ckb centre centreb vdd vss clock_buffer
Xleft centre l1 l2 l3 l4 vss clock_wire
Xright centre r1 r2 r3 r4 vss clock_wire

* word clock, 625 MHz
* The first divider takes the buffer's complement output down to 1.25 GHz on ck4, which keeps
* its clock gates off the wire. The second halves that again on its ck2, so word_ck is the
* 5 GHz clock divided by 8.
Xdivide4 centreb centre half_ck half_ckb quarter_ck quarter_ckb vdd vss rx_divider
Xdivide8 quarter_ck quarter_ckb word_ck word_ckb eighth_ck eighth_ckb vdd vss rx_divider
.ends rx_clock
