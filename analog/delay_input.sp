* Delay-line input stage, the load each lane puts on the clock wire
.subckt delay_input ck_in out vdd vss
Nn out ck_in vss vss nmos_rvt l=20n nfin=2 $ same as the delay line's first stage
Np out ck_in vdd vdd pmos_rvt l=20n nfin=2 $ same as the delay line's first stage
Cw_out out vss {cwire}
.ends delay_input
