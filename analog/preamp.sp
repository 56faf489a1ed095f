* Receive preamplifier: two AC-coupled inverters, each biased at its own trip point
.subckt preamp in_p in_n out_p out_n vdd vss

* coil damping
* The coil and its capacitance ring near the band edge, so we load it with 500 Ohm across. The two halves
* meet at vss, which also gives the coil its DC level now that the series caps float it.
Rdamp_p in_p vss {250*res_scale}
Rdamp_n in_n vss {250*res_scale}

* series caps
* Each gate settles at its own inverter's trip point, so a device offset stays an output offset of about
* its own size instead of being multiplied by the open-loop gain. Against the gate's Miller capacitance
* (6 to 8 fF) 100 fF costs 5 to 7 % of the gain.
Cin_p in_p gate_p {100f*cap_scale}
Cin_n in_n gate_n {100f*cap_scale}

* inverter gain stages
Nn_p out_p gate_p vss vss nmos_slvt l=20n nfin=28 $ 28 fins: gm for gain 6 at ss, 0.2 mA a side
Np_p out_p gate_p vdd vdd pmos_slvt l=20n nfin=28 $ 28 fins: matches nmos drive, trip near vdd/2
Nn_n out_n gate_n vss vss nmos_slvt l=20n nfin=28 $ 28 fins: mirror of the p side
Np_n out_n gate_n vdd vdd pmos_slvt l=20n nfin=28 $ 28 fins: mirror of the p side

* self bias
* With the Miller effect 100 kOhm looks like 12 to 17 kOhm at the gate, which puts the high-pass corner
* with the series cap between 75 and 140 MHz, far below the doublet's spectrum.
Rbias_p out_p gate_p {100k*res_scale}
Rbias_n out_n gate_n {100k*res_scale}

* differential load and band limit
Rload out_p out_n {10k*res_scale}
Cband out_p out_n {1f*cap_scale}

Cw_in_p in_p vss {cwire}
Cw_in_n in_n vss {cwire}
Cw_gate_p gate_p vss {cwire}
Cw_gate_n gate_n vss {cwire}
Cw_out_p out_p vss {cwire}
Cw_out_n out_n vss {cwire}
.ends preamp
