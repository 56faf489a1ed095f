* Forwarded-clock limiter with a static hysteresis set by device and resistor ratios
.subckt limiter in_p in_n h0 h1 ck ckb vdd vss

* input low-pass
* The receive coil rings near its 26 GHz self-resonance after every lobe, 35 to 40 mV at the preamp
* output at ff, and this pole keeps the ring off the stages. Each fF here also loads the preamp and
* takes about 3 mV off the trailing lobe at ss, so it is no larger than the ring needs at ff.
Rinp in_p fp {500*res_scale}
Rinn in_n fn {500*res_scale}
Cinp fp vss {1.25f*cap_scale}
Cinn fn vss {1.25f*cap_scale}

* gain stages
* Four AC-coupled stages, each a 6-fin LVT inverter loaded by a 2-fin diode-connected SLVT inverter, so a
* stage's gain is set by the fins and its output rests at its own trip point. The LVT pair loses more
* drive than the SLVT load at -40 C, so the gain falls at ff and the threshold at the pins rises with
* the lobes instead of falling. 2 Mohm gives each input a bias time constant of a few ns, long
* against a period and short against any idle time. The gain ahead of the comparator divides its
* offset (about 12 mV sigma) at the pins by about 10.
Cc1p fp x1p {10f*cap_scale}
Cc1n fn x1n {10f*cap_scale}
Rb1p y1p x1p {2meg*res_scale}
Rb1n y1n x1n {2meg*res_scale}
Npa1p y1p x1p vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins against the 2-fin load: gain about 2 a stage
Nna1p y1p x1p vss vss nmos_lvt l=20n nfin=6
Npb1p y1p y1p vdd vdd pmos_slvt l=20n nfin=2 $ diode load, sets the gain with the 6-fin pair
Nnb1p y1p y1p vss vss nmos_slvt l=20n nfin=2
Npa1n y1n x1n vdd vdd pmos_lvt l=20n nfin=6
Nna1n y1n x1n vss vss nmos_lvt l=20n nfin=6
Npb1n y1n y1n vdd vdd pmos_slvt l=20n nfin=2
Nnb1n y1n y1n vss vss nmos_slvt l=20n nfin=2

Cc2p y1p x2p {10f*cap_scale}
Cc2n y1n x2n {10f*cap_scale}
Rb2p y2p x2p {2meg*res_scale}
Rb2n y2n x2n {2meg*res_scale}
Npa2p y2p x2p vdd vdd pmos_lvt l=20n nfin=6
Nna2p y2p x2p vss vss nmos_lvt l=20n nfin=6
Npb2p y2p y2p vdd vdd pmos_slvt l=20n nfin=2
Nnb2p y2p y2p vss vss nmos_slvt l=20n nfin=2
Npa2n y2n x2n vdd vdd pmos_lvt l=20n nfin=6
Nna2n y2n x2n vss vss nmos_lvt l=20n nfin=6
Npb2n y2n y2n vdd vdd pmos_slvt l=20n nfin=2
Nnb2n y2n y2n vss vss nmos_slvt l=20n nfin=2

Cc3p y2p x3p {10f*cap_scale}
Cc3n y2n x3n {10f*cap_scale}
Rb3p y3p x3p {2meg*res_scale}
Rb3n y3n x3n {2meg*res_scale}
Npa3p y3p x3p vdd vdd pmos_lvt l=20n nfin=6
Nna3p y3p x3p vss vss nmos_lvt l=20n nfin=6
Npb3p y3p y3p vdd vdd pmos_slvt l=20n nfin=2
Nnb3p y3p y3p vss vss nmos_slvt l=20n nfin=2
Npa3n y3n x3n vdd vdd pmos_lvt l=20n nfin=6
Nna3n y3n x3n vss vss nmos_lvt l=20n nfin=6
Npb3n y3n y3n vdd vdd pmos_slvt l=20n nfin=2
Nnb3n y3n y3n vss vss nmos_slvt l=20n nfin=2

Cc4p y3p x4p {10f*cap_scale}
Cc4n y3n x4n {10f*cap_scale}
Rb4p y4p x4p {2meg*res_scale}
Rb4n y4n x4n {2meg*res_scale}
Npa4p y4p x4p vdd vdd pmos_lvt l=20n nfin=6
Nna4p y4p x4p vss vss nmos_lvt l=20n nfin=6
Npb4p y4p y4p vdd vdd pmos_slvt l=20n nfin=2
Nnb4p y4p y4p vss vss nmos_slvt l=20n nfin=2
Npa4n y4n x4n vdd vdd pmos_lvt l=20n nfin=6
Nna4n y4n x4n vss vss nmos_lvt l=20n nfin=6
Npb4n y4n y4n vdd vdd pmos_slvt l=20n nfin=2
Nnb4n y4n y4n vss vss nmos_slvt l=20n nfin=2

* threshold code
* h0 and h1 each turn on an RVT device across stage 4's outputs, whose channel lowers the stage's
* gain and raises the threshold at the pins in proportion. At mid-supply an RVT channel conducts
* relatively less at -40 C, so the step is larger at ff, as the lobes are.
Ns0 y4p h0 y4n vss nmos_rvt l=20n nfin=1 $ 1 fin: code 1 is about 1.25 times code 0
Ns1 y4p h1 y4n vss nmos_rvt l=20n nfin=2 $ 2 fins: code 2 is about 1.5 times code 0

* comparator with the hysteresis
* DC coupled from stage 4, whose output rests at the same trip point. The 4-fin latch against the
* 5-fin inverters sets the hysteresis at the comparator's input. y4p drives zn, so zp follows in_p.
* With the clock coil's termination the lobes at ss are smaller, and a ratio of 4/4 (17.7 mV at ss)
* left them 8.3 mV over the threshold; 4/5 gives 13.2 mV at ss and 14.7 mV at ff.
Npcp zp y4n vdd vdd pmos_slvt l=20n nfin=5 $ 5 fins: the latch ratio 4/5 sets the hysteresis
Nncp zp y4n vss vss nmos_slvt l=20n nfin=5
Npcn zn y4p vdd vdd pmos_slvt l=20n nfin=5
Nncn zn y4p vss vss nmos_slvt l=20n nfin=5
Nplp zp zn vdd vdd pmos_slvt l=20n nfin=4 $ 4 fins: a stronger latch widens the hysteresis and slows the decision
Nnlp zp zn vss vss nmos_slvt l=20n nfin=4
Npln zn zp vdd vdd pmos_slvt l=20n nfin=4
Nnln zn zp vss vss nmos_slvt l=20n nfin=4

* operating point
* At equal inputs the comparator's latch has no preferred state, and at ff ngspice found no operating
* point for decks that hold it. These pull its nodes weakly apart, some nA against its uA.
Rsetp zp vdd {100meg*res_scale}
Rsetn zn vss {100meg*res_scale}

* buffer and output drivers
* The buffer keeps the drivers' gates off the latch, which decides faster with the light load. The
* drivers' 2-fin gates against 10 fins give a fan-out of 5.
Npbp bp zn vdd vdd pmos_lvt l=20n nfin=2
Nnbp bp zn vss vss nmos_lvt l=20n nfin=2
Npbn bn zp vdd vdd pmos_lvt l=20n nfin=2
Nnbn bn zp vss vss nmos_lvt l=20n nfin=2
Npo ck bn vdd vdd pmos_lvt l=20n nfin=10 $ 10 fins: about FO7 into the 72-fin buffer input
Nno ck bn vss vss nmos_lvt l=20n nfin=10 $ equal to the pmos, which best centres the duty cycle at ss
Npob ckb bp vdd vdd pmos_lvt l=20n nfin=10 $ as Npo, equal loads on both sides
Nnob ckb bp vss vss nmos_lvt l=20n nfin=10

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
Cw_y3p y3p vss {cwire}
Cw_y3n y3n vss {cwire}
Cw_x4p x4p vss {cwire}
Cw_x4n x4n vss {cwire}
Cw_y4p y4p vss {cwire}
Cw_y4n y4n vss {cwire}
Cw_zp zp vss {cwire}
Cw_zn zn vss {cwire}
Cw_bp bp vss {cwire}
Cw_bn bn vss {cwire}
Cw_ck ck vss {cwire}
Cw_ckb ckb vss {cwire}
.ends limiter
