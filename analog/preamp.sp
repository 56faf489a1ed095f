* Receive preamplifier: self-biased inverter pair with a differential load
.subckt preamp in_p in_n out_p out_n vdd vss

* coil damping
* The coil and its pad caps resonate near 55 GHz with a Q near 10 and rang through the whole UI, so we load it with 500 Ohm.
Rdamp in_p in_n {500*res_scale}

* inverter gain stages
Nn_p out_p in_p vss vss nmos_slvt l=20n nfin=28 $ 28 fins: gm for gain 5 at ss, 0.2 mA a side
Np_p out_p in_p vdd vdd pmos_slvt l=20n nfin=28 $ 28 fins: matches nmos drive, trip near vdd/2
Nn_n out_n in_n vss vss nmos_slvt l=20n nfin=28 $ 28 fins: mirror of the p side
Np_n out_n in_n vdd vdd pmos_slvt l=20n nfin=28 $ 28 fins: mirror of the p side

* self bias
* The coil ties in_p to in_n at DC, so each side settles at its own trip point through the large feedback resistor.
Rbias_p out_p in_p {20k*res_scale}
Rbias_n out_n in_n {20k*res_scale}

* differential load and band limit
* The output node holds only about 1 fF, so a 1 fF bridge sets the bandwidth near 20 GHz and keeps the lobe wide.
Rload out_p out_n {10k*res_scale}
Cband out_p out_n {1f*cap_scale}

Cw_in_p in_p vss {cwire}
Cw_in_n in_n vss {cwire}
Cw_out_p out_p vss {cwire}
Cw_out_n out_n vss {cwire}
.ends preamp
