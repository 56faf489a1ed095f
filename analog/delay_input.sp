* Delay-line input stage, the load each lane puts on the clock wire
.subckt delay_input ck_in out vdd vss
Nn out ck_in vss vss nmos_rvt l=20n nfin=2 $ 2 fins: sets the step against the 6-fin unit loads
Np out ck_in vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: matches the nmos, light load on the wire
Cw_out out vss {cwire}
.ends delay_input
