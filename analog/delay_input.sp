* Delay-line input stage, also the load each lane puts on the clock wire
.subckt delay_input ck_in out vdd vss
Nn out ck_in vss vss nmos_slvt l=20n nfin=2 $ same as every stage of the line, so its loads give the same step
Np out ck_in vdd vdd pmos_slvt l=20n nfin=3 $ one fin more than the nmos, as every stage
Cw_out out vss {cwire}
.ends delay_input
