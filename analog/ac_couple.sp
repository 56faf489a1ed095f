* AC coupling from the preamp to the slicers, with the calibration mute
.subckt ac_couple in_p in_n cal out_p out_n vdd vss

* series caps
Cs_p in_p mid_p {20f*cap_scale}
Cs_n in_n mid_n {20f*cap_scale}

* isolation switches
* Shorting gates alone cannot mute the data, because no gate of sane size is small against 20 fF at 25 GHz.
* In cal these series gates open, so only their off capacitance reaches the shorted slicer inputs. In mission
* mode they drive just the two slicer gates, which keeps their pole far above the band.
Niso_p_n mid_p cal_b out_p vss nmos_slvt l=20n nfin=2 $ 2 fins, slvt: 0.26 V of gate drive at ss
Niso_p_p mid_p cal out_p vdd pmos_slvt l=20n nfin=2 $ 2 fins, slvt: with the nmos about 2 kOhm at ss, pole near 60 GHz
Niso_n_n mid_n cal_b out_n vss nmos_slvt l=20n nfin=2 $ 2 fins: mirror of the p side
Niso_n_p mid_n cal out_n vdd pmos_slvt l=20n nfin=2 $ 2 fins: mirror of the p side

* bias to the replica common mode
* The 50 kOhm sits on the cap side, so no DC divider forms across the isolation gates. The slicer side keeps
* a weak bias of its own for the time the gates are open.
Rcm_p mid_p vcm {50k*res_scale}
Rcm_n mid_n vcm {50k*res_scale}
Rhold_p out_p vcm {500k*res_scale}
Rhold_n out_n vcm {500k*res_scale}

* common-mode replica
* A diode-connected copy of the slicer input device, so the bias tracks its threshold over corners.
Nrep_load vcm vss vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: always-on load, about 20 uA at tt
Nrep_diode vcm vcm vss vss nmos_slvt l=20n nfin=1 $ 1 fin: slicer input flavour, vcm 0.41 V (ss) to 0.48 V (ff)
Cdecouple vcm vss {100f*cap_scale}

* calibration mute
Ncal_inv_n cal_b cal vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static control
Ncal_inv_p cal_b cal vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static control
Nmute_in_n in_p cal in_n vss nmos_lvt l=20n nfin=4 $ 4 fins: about 1.3 kOhm with the pmos, halves the preamp swing
Nmute_in_p in_p cal_b in_n vdd pmos_lvt l=20n nfin=4 $ 4 fins: passes the 0.33 V preamp common mode
Nmute_out_n out_p cal out_n vss nmos_lvt l=20n nfin=1 $ 1 fin: only off-capacitance current to sink
Nmute_out_p out_p cal_b out_n vdd pmos_lvt l=20n nfin=1 $ 1 fin: small drain cap on the slicer inputs

Cw_mid_p mid_p vss {cwire}
Cw_mid_n mid_n vss {cwire}
Cw_out_p out_p vss {cwire}
Cw_out_n out_n vss {cwire}
Cw_vcm vcm vss {cwire}
Cw_cal_b cal_b vss {cwire}
.ends ac_couple
