* Forwarded-clock limiter with hysteresis
.subckt limiter in_p in_n ck ckb vdd vss

* input low-pass
* The coil rings near 70 GHz after every pulse edge and the preamp passes it at
* 300 mV at ff, which toggled the limiter twice a lobe. We keep only the lobe band.
* At 1.5 kOhm it also took 40 % off a weak trailing lobe at ss, so we use 500 Ohm and
* let the hysteresis below reject what rings through.
Rinp in_p fp {500*res_scale}
Rinn in_n fn {500*res_scale}
Cinp fp vss {3f*cap_scale}
Cinn fn vss {3f*cap_scale}

* stage 1 with the hysteresis
* Cf and Rf return the latch state to the summing node x1, so the trip point moves by
* about (Cf/Cc)*vdd differentially, near 11 mV. Rf*Cf matches the self-bias time constant
* Rb1*Ctot/(1+A1) to hold the same hysteresis from a fresh edge down to DC.
* The window is narrow. At ff the coil driver puts a small kick of the other sign just ahead
* of every pulse, and on the short stack its lobe flipped the limiter in the gap between two
* same-sign lobes below about 10 mV. Above about 12 mV the long stack's lobes at ss are missed.
* The feedback is taken from the latch, three inversions on, and crossed over. The differential
* loop is then positive and the common-mode loop negative. Taken from ck and ckb, both loops were
* positive and the AC-coupled chain settled with both outputs high.
Cc1p fp x1p {4f*cap_scale}
Cc1n fn x1n {4f*cap_scale}
Cfp z3n x1p {0.065f*cap_scale}
Cfn z3p x1n {0.065f*cap_scale}
Rfp z3n x1p {11.2meg*res_scale}
Rfn z3p x1n {11.2meg*res_scale}
Np1p y1p x1p vdd vdd pmos_slvt l=20n nfin=4 $ 4 fins: 22 uA at its trip point at ss, small against the 4 fF input cap
Nn1p y1p x1p vss vss nmos_slvt l=20n nfin=4 $ matches the pmos, trip near vdd/2
Np1n y1n x1n vdd vdd pmos_slvt l=20n nfin=4 $ as Np1p
Nn1n y1n x1n vss vss nmos_slvt l=20n nfin=4 $ as Nn1p
Rb1p x1p y1p {2meg*res_scale}
Rb1n x1n y1n {2meg*res_scale}

* stage 2
* Every stage is AC coupled and biased at its own trip point, so its offset does not move the
* edges. The hysteresis that stage 1 holds must still reach the latch after an idle gap, so this
* stage and the next are biased through 100 Mohm, about 45 ns at ss against a 200 ps period.
Cc2p y1p x2p {4f*cap_scale}
Cc2n y1n x2n {4f*cap_scale}
Np2p y2p x2p vdd vdd pmos_slvt l=20n nfin=4 $ 4 fins: copy of stage 1, so its gate loads stage 1 lightly
Nn2p y2p x2p vss vss nmos_slvt l=20n nfin=4 $ matches the pmos
Np2n y2n x2n vdd vdd pmos_slvt l=20n nfin=4 $ as Np2p
Nn2n y2n x2n vss vss nmos_slvt l=20n nfin=4 $ as Nn2p
Rb2p x2p y2p {100meg*res_scale}
Rb2n x2n y2n {100meg*res_scale}

* squaring stage with a weak latch across the pair
Cc3p y2p x3p {4f*cap_scale}
Cc3n y2n x3n {4f*cap_scale}
Np3p z3p x3p vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: three times the latch, which only holds the state
Nn3p z3p x3p vss vss nmos_lvt l=20n nfin=3 $ matches the pmos
Np3n z3n x3n vdd vdd pmos_lvt l=20n nfin=3 $ as Np3p
Nn3n z3n x3n vss vss nmos_lvt l=20n nfin=3 $ as Nn3p
Rb3p x3p z3p {100meg*res_scale}
Rb3n x3n z3n {100meg*res_scale}
Nplp z3p z3n vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: holds the state, keeps z3p and z3n apart
Nnlp z3p z3n vss vss nmos_rvt l=20n nfin=1 $ as Nplp
Npln z3n z3p vdd vdd pmos_rvt l=20n nfin=1 $ as Nplp
Nnln z3n z3p vss vss nmos_rvt l=20n nfin=1 $ as Nplp

* output drivers
Np4p ck z3p vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: FO4 into the 72-fin buffer input
Nn4p ck z3p vss vss nmos_lvt l=20n nfin=8 $ equal to the pmos, which best centres the duty cycle at ss
Np4n ckb z3n vdd vdd pmos_lvt l=20n nfin=8 $ as Np4p, equal loads on both sides
Nn4n ckb z3n vss vss nmos_lvt l=20n nfin=8 $ as Nn4p

Cw_fp fp vss {cwire}
Cw_fn fn vss {cwire}
Cw_x1p x1p vss {cwire}
Cw_x1n x1n vss {cwire}
Cw_y1p y1p vss {cwire}
Cw_y1n y1n vss {cwire}
Cw_x2p x2p vss {cwire}
Cw_x2n x2n vss {cwire}
Cw_y2p y2p vss {cwire}
Cw_y2n y2n vss {cwire}
Cw_x3p x3p vss {cwire}
Cw_x3n x3n vss {cwire}
Cw_z3p z3p vss {cwire}
Cw_z3n z3n vss {cwire}
Cw_ck ck vss {cwire}
Cw_ckb ckb vss {cwire}
.ends limiter
