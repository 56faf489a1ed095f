* Clock buffer driving the centre of the distribution wire
.subckt clock_buffer ck ckb out outb vdd vss

* wire side
Npap mid ck vdd vdd pmos_lvt l=20n nfin=40 $ 40 fins: FO4 into the 168-fin driver, pmos wider for the hot corner
Nnap mid ck vss vss nmos_lvt l=20n nfin=32 $ 32 fins: pmos 1.25x wider, equal edges at ss
Npbp out mid vdd vdd pmos_lvt l=20n nfin=168 $ 168 fins: about 60 ohm into 100 fF of wire and loads at ss
Nnbp out mid vss vss nmos_lvt l=20n nfin=128 $ 128 fins: equal rise and fall at ss

* complement, kept off the wire
* outb clocks the word-clock divider next to the buffer, whose 24 fins of clock gates are its load.
* Left with only its wire load, this node ran away at ff and stopped the lane. The first stage
* copies the wire side so ck and ckb see equal loads.
Npan midb ckb vdd vdd pmos_lvt l=20n nfin=40 $ same load on ckb as on ck
Nnan midb ckb vss vss nmos_lvt l=20n nfin=32 $ as Nnap
Npbn outb midb vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: FO3 into the divider's clock gates
Nnbn outb midb vss vss nmos_lvt l=20n nfin=8 $ as Npbn

Cw_mid mid vss {cwire}
Cw_midb midb vss {cwire}
Cw_out out vss {cwire}
Cw_outb outb vss {cwire}
.ends clock_buffer
