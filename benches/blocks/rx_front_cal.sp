Receive front end: PRBS7 current pulses through the long channel into preamp, coupling and both slicers, cal asserted
.include ../../build/corners/ff.spice
.param wire_scale=1
.param cwire={0.15f*cap_scale*wire_scale}
.include ../../tests/standins/channel_provisional.sp
.include ../../analog/preamp.sp
.include ../../analog/ac_couple.sp
.include ../../analog/slicer.sp

* supplies
Vdd vdd 0 {vdd}
Vdd_preamp vdd_preamp 0 {vdd}

* transmit current
* PRBS7 (x^7 + x^6 + 1, seed all ones), 140 bits from 0.5 ns, one 8 mA trapezoid a bit (35 ps at half height, 10 ps edges), positive for a one.
* The bridge is a Thevenin source with 15 Ohm in each leg. Its voltage is i*(R_coil + 30) + L*di/dt, so the coil itself carries
* the trapezoid. An ideal current source instead rang the coil against its pad caps for a whole UI.
Vshape shape 0 pwl(0.0p 0m 477.5p 0m 487.5p -8m 512.5p -8m 522.5p 0m 577.5p 0m 587.5p -8m 612.5p -8m 622.5p 0m 677.5p 0m 687.5p -8m 712.5p -8m 722.5p 0m 777.5p 0m 787.5p -8m 812.5p -8m 822.5p 0m 877.5p 0m 887.5p -8m 912.5p -8m 922.5p 0m 977.5p 0m 987.5p -8m 1012.5p -8m 1022.5p 0m 1077.5p 0m 1087.5p 8m 1112.5p 8m 1122.5p 0m 1177.5p 0m 1187.5p -8m 1212.5p -8m 1222.5p 0m 1277.5p 0m 1287.5p -8m 1312.5p -8m 1322.5p 0m 1377.5p 0m 1387.5p -8m 1412.5p -8m 1422.5p 0m 1477.5p 0m 1487.5p -8m 1512.5p -8m 1522.5p 0m 1577.5p 0m 1587.5p -8m 1612.5p -8m 1622.5p 0m 1677.5p 0m 1687.5p 8m 1712.5p 8m 1722.5p 0m 1777.5p 0m 1787.5p 8m 1812.5p 8m 1822.5p 0m 1877.5p 0m 1887.5p -8m 1912.5p -8m 1922.5p 0m 1977.5p 0m 1987.5p -8m 2012.5p -8m 2022.5p 0m 2077.5p 0m 2087.5p -8m 2112.5p -8m 2122.5p 0m 2177.5p 0m 2187.5p -8m 2212.5p -8m 2222.5p 0m 2277.5p 0m 2287.5p 8m 2312.5p 8m 2322.5p 0m 2377.5p 0m 2387.5p -8m 2412.5p -8m 2422.5p 0m 2477.5p 0m 2487.5p 8m 2512.5p 8m 2522.5p 0m 2577.5p 0m 2587.5p -8m 2612.5p -8m 2622.5p 0m 2677.5p 0m 2687.5p -8m 2712.5p -8m 2722.5p 0m 2777.5p 0m 2787.5p -8m 2812.5p -8m 2822.5p 0m 2877.5p 0m 2887.5p 8m 2912.5p 8m 2922.5p 0m 2977.5p 0m 2987.5p 8m 3012.5p 8m 3022.5p 0m 3077.5p 0m 3087.5p 8m 3112.5p 8m 3122.5p 0m 3177.5p 0m 3187.5p 8m 3212.5p 8m 3222.5p 0m 3277.5p 0m 3287.5p -8m 3312.5p -8m 3322.5p 0m 3377.5p 0m 3387.5p -8m 3412.5p -8m 3422.5p 0m 3477.5p 0m 3487.5p 8m 3512.5p 8m 3522.5p 0m 3577.5p 0m 3587.5p -8m 3612.5p -8m 3622.5p 0m 3677.5p 0m 3687.5p -8m 3712.5p -8m 3722.5p 0m 3777.5p 0m 3787.5p -8m 3812.5p -8m 3822.5p 0m 3877.5p 0m 3887.5p 8m 3912.5p 8m 3922.5p 0m 3977.5p 0m 3987.5p -8m 4012.5p -8m 4022.5p 0m 4077.5p 0m 4087.5p 8m 4112.5p 8m 4122.5p 0m 4177.5p 0m 4187.5p 8m 4212.5p 8m 4222.5p 0m 4277.5p 0m 4287.5p -8m 4312.5p -8m 4322.5p 0m 4377.5p 0m 4387.5p -8m 4412.5p -8m 4422.5p 0m 4477.5p 0m 4487.5p 8m 4512.5p 8m 4522.5p 0m 4577.5p 0m 4587.5p 8m 4612.5p 8m 4622.5p 0m 4677.5p 0m 4687.5p 8m 4712.5p 8m 4722.5p 0m 4777.5p 0m 4787.5p -8m 4812.5p -8m 4822.5p 0m 4877.5p 0m 4887.5p 8m 4912.5p 8m 4922.5p 0m 4977.5p 0m 4987.5p -8m 5012.5p -8m 5022.5p 0m 5077.5p 0m 5087.5p 8m 5112.5p 8m 5122.5p 0m 5177.5p 0m 5187.5p -8m 5212.5p -8m 5222.5p 0m 5277.5p 0m 5287.5p -8m 5312.5p -8m 5322.5p 0m 5377.5p 0m 5387.5p 8m 5412.5p 8m 5422.5p 0m 5477.5p 0m 5487.5p 8m 5512.5p 8m 5522.5p 0m 5577.5p 0m 5587.5p 8m 5612.5p 8m 5622.5p 0m 5677.5p 0m 5687.5p 8m 5712.5p 8m 5722.5p 0m 5777.5p 0m 5787.5p 8m 5812.5p 8m 5822.5p 0m 5877.5p 0m 5887.5p -8m 5912.5p -8m 5922.5p 0m 5977.5p 0m 5987.5p 8m 6012.5p 8m 6022.5p 0m 6077.5p 0m 6087.5p -8m 6112.5p -8m 6122.5p 0m 6177.5p 0m 6187.5p -8m 6212.5p -8m 6222.5p 0m 6277.5p 0m 6287.5p -8m 6312.5p -8m 6322.5p 0m 6377.5p 0m 6387.5p -8m 6412.5p -8m 6422.5p 0m 6477.5p 0m 6487.5p 8m 6512.5p 8m 6522.5p 0m 6577.5p 0m 6587.5p 8m 6612.5p 8m 6622.5p 0m 6677.5p 0m 6687.5p 8m 6712.5p 8m 6722.5p 0m 6777.5p 0m 6787.5p -8m 6812.5p -8m 6822.5p 0m 6877.5p 0m 6887.5p -8m 6912.5p -8m 6922.5p 0m 6977.5p 0m 6987.5p -8m 7012.5p -8m 7022.5p 0m 7077.5p 0m 7087.5p 8m 7112.5p 8m 7122.5p 0m 7177.5p 0m 7187.5p -8m 7212.5p -8m 7222.5p 0m 7277.5p 0m 7287.5p -8m 7312.5p -8m 7322.5p 0m 7377.5p 0m 7387.5p 8m 7412.5p 8m 7422.5p 0m 7477.5p 0m 7487.5p -8m 7512.5p -8m 7522.5p 0m 7577.5p 0m 7587.5p -8m 7612.5p -8m 7622.5p 0m 7677.5p 0m 7687.5p 8m 7712.5p 8m 7722.5p 0m 7777.5p 0m 7787.5p 8m 7812.5p 8m 7822.5p 0m 7877.5p 0m 7887.5p -8m 7912.5p -8m 7922.5p 0m 7977.5p 0m 7987.5p 8m 8012.5p 8m 8022.5p 0m 8077.5p 0m 8087.5p 8m 8112.5p 8m 8122.5p 0m 8177.5p 0m 8187.5p -8m 8212.5p -8m 8222.5p 0m 8277.5p 0m 8287.5p 8m 8312.5p 8m 8322.5p 0m 8377.5p 0m 8387.5p -8m 8412.5p -8m 8422.5p 0m 8477.5p 0m 8487.5p 8m 8512.5p 8m 8522.5p 0m 8577.5p 0m 8587.5p 8m 8612.5p 8m 8622.5p 0m 8677.5p 0m 8687.5p -8m 8712.5p -8m 8722.5p 0m 8777.5p 0m 8787.5p 8m 8812.5p 8m 8822.5p 0m 8877.5p 0m 8887.5p 8m 8912.5p 8m 8922.5p 0m 8977.5p 0m 8987.5p 8m 9012.5p 8m 9022.5p 0m 9077.5p 0m 9087.5p 8m 9112.5p 8m 9122.5p 0m 9177.5p 0m 9187.5p -8m 9212.5p -8m 9222.5p 0m 9277.5p 0m 9287.5p 8m 9312.5p 8m 9322.5p 0m 9377.5p 0m 9387.5p 8m 9412.5p 8m 9422.5p 0m 9477.5p 0m 9487.5p -8m 9512.5p -8m 9522.5p 0m 9577.5p 0m 9587.5p -8m 9612.5p -8m 9622.5p 0m 9677.5p 0m 9687.5p -8m 9712.5p -8m 9722.5p 0m 9777.5p 0m 9787.5p 8m 9812.5p 8m 9822.5p 0m 9877.5p 0m 9887.5p 8m 9912.5p 8m 9922.5p 0m 9977.5p 0m 9987.5p -8m 10012.5p -8m 10022.5p 0m 10077.5p 0m 10087.5p 8m 10112.5p 8m 10122.5p 0m 10177.5p 0m 10187.5p -8m 10212.5p -8m 10222.5p 0m 10277.5p 0m 10287.5p -8m 10312.5p -8m 10322.5p 0m 10377.5p 0m 10387.5p 8m 10412.5p 8m 10422.5p 0m 10477.5p 0m 10487.5p -8m 10512.5p -8m 10522.5p 0m 10577.5p 0m 10587.5p 8m 10612.5p 8m 10622.5p 0m 10677.5p 0m 10687.5p 8m 10712.5p 8m 10722.5p 0m 10777.5p 0m 10787.5p 8m 10812.5p 8m 10822.5p 0m 10877.5p 0m 10887.5p -8m 10912.5p -8m 10922.5p 0m 10977.5p 0m 10987.5p 8m 11012.5p 8m 11022.5p 0m 11077.5p 0m 11087.5p 8m 11112.5p 8m 11122.5p 0m 11177.5p 0m 11187.5p 8m 11212.5p 8m 11222.5p 0m 11277.5p 0m 11287.5p -8m 11312.5p -8m 11322.5p 0m 11377.5p 0m 11387.5p -8m 11412.5p -8m 11422.5p 0m 11477.5p 0m 11487.5p 8m 11512.5p 8m 11522.5p 0m 11577.5p 0m 11587.5p 8m 11612.5p 8m 11622.5p 0m 11677.5p 0m 11687.5p -8m 11712.5p -8m 11722.5p 0m 11777.5p 0m 11787.5p -8m 11812.5p -8m 11822.5p 0m 11877.5p 0m 11887.5p 8m 11912.5p 8m 11922.5p 0m 11977.5p 0m 11987.5p -8m 12012.5p -8m 12022.5p 0m 12077.5p 0m 12087.5p 8m 12112.5p 8m 12122.5p 0m 12177.5p 0m 12187.5p -8m 12212.5p -8m 12222.5p 0m 12277.5p 0m 12287.5p 8m 12312.5p 8m 12322.5p 0m 12377.5p 0m 12387.5p -8m 12412.5p -8m 12422.5p 0m 12477.5p 0m 12487.5p 8m 12512.5p 8m 12522.5p 0m 12577.5p 0m 12587.5p 8m 12612.5p 8m 12622.5p 0m 12677.5p 0m 12687.5p 8m 12712.5p 8m 12722.5p 0m 12777.5p 0m 12787.5p 8m 12812.5p 8m 12822.5p 0m 12877.5p 0m 12887.5p 8m 12912.5p 8m 12922.5p 0m 12977.5p 0m 12987.5p 8m 13012.5p 8m 13022.5p 0m 13077.5p 0m 13087.5p 8m 13112.5p 8m 13122.5p 0m 13177.5p 0m 13187.5p -8m 13212.5p -8m 13222.5p 0m 13277.5p 0m 13287.5p -8m 13312.5p -8m 13322.5p 0m 13377.5p 0m 13387.5p -8m 13412.5p -8m 13422.5p 0m 13477.5p 0m 13487.5p -8m 13512.5p -8m 13522.5p 0m 13577.5p 0m 13587.5p -8m 13612.5p -8m 13622.5p 0m 13677.5p 0m 13687.5p -8m 13712.5p -8m 13722.5p 0m 13777.5p 0m 13787.5p 8m 13812.5p 8m 13822.5p 0m 13877.5p 0m 13887.5p -8m 13912.5p -8m 13922.5p 0m 13977.5p 0m 13987.5p -8m 14012.5p -8m 14022.5p 0m 14077.5p 0m 14087.5p -8m 14112.5p -8m 14122.5p 0m 14177.5p 0m 14187.5p -8m 14212.5p -8m 14222.5p 0m 14277.5p 0m 14287.5p -8m 14312.5p -8m 14322.5p 0m 14377.5p 0m 14387.5p 8m 14412.5p 8m 14422.5p 0m)
Bbridge bridge 0 V=v(shape)*(35*res_scale+30)+0.9n*ddt(v(shape))
Rbridge_high bridge tx_a 15
Rbridge_low tx_b 0 15
Rag1_a ag1_a 0 15
Rag1_b ag1_b 0 15
Rag2_a ag2_a 0 15
Rag2_b ag2_b 0 15
Xchannel tx_a tx_b rx_a rx_b ag1_a ag1_b ag2_a ag2_b 0 channel_provisional

* receive chain
Vcal cal_source 0 {vdd}
Rcal cal_source cal 100
Xpreamp rx_a rx_b pre_p pre_n vdd_preamp 0 preamp
Xcouple pre_p pre_n cal slice_p slice_n vdd 0 ac_couple

* half-rate sampling clocks
* Rising edges (50 %) sit 26 ps after each TX pulse centre, even bits on ck and odd bits on ckb.
Vck ck_source 0 pulse(0 {vdd} 518.5p 15p 15p 85p 200p)
Vckb ckb_source 0 pulse(0 {vdd} 618.5p 15p 15p 85p 200p)
Rck ck_source ck 100
Rckb ckb_source ckb 100
Vlow low 0 0
Xeven slice_p slice_n ck low low low low low low q_even qb_even vdd 0 slicer
Xodd slice_p slice_n ckb low low low low low low q_odd qb_odd vdd 0 slicer

* demux inputs as load
Nload_q_even_n load_q_even q_even 0 0 nmos_lvt l=20n nfin=2
Nload_q_even_p load_q_even q_even vdd vdd pmos_lvt l=20n nfin=2
Nload_qb_even_n load_qb_even qb_even 0 0 nmos_lvt l=20n nfin=2
Nload_qb_even_p load_qb_even qb_even vdd vdd pmos_lvt l=20n nfin=2
Nload_q_odd_n load_q_odd q_odd 0 0 nmos_lvt l=20n nfin=2
Nload_q_odd_p load_q_odd q_odd vdd vdd pmos_lvt l=20n nfin=2
Nload_qb_odd_n load_qb_odd qb_odd 0 0 nmos_lvt l=20n nfin=2
Nload_qb_odd_p load_qb_odd qb_odd vdd vdd pmos_lvt l=20n nfin=2

.control
tran 0.5p 14800p
meas tran preamp_current avg i(Vdd_preamp) from=1n

* data left on the slicers: data-signed input at each sampling instant, its mean and its largest size
let input = v(slice_p)-v(slice_n)
let total = 0
let largest = 0
meas tran sample find input at=1526.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=1626.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=1726.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=1826.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=1926.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=2026.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=2126.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=2226.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=2326.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=2426.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=2526.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=2626.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=2726.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=2826.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=2926.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=3026.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=3126.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=3226.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=3326.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=3426.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=3526.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=3626.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=3726.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=3826.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=3926.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=4026.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=4126.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=4226.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=4326.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=4426.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=4526.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=4626.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=4726.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=4826.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=4926.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=5026.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=5126.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=5226.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=5326.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=5426.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=5526.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=5626.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=5726.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=5826.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=5926.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=6026.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=6126.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=6226.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=6326.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=6426.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=6526.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=6626.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=6726.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=6826.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=6926.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=7026.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=7126.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=7226.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=7326.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=7426.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=7526.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=7626.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=7726.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=7826.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=7926.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=8026.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=8126.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=8226.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=8326.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=8426.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=8526.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=8626.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=8726.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=8826.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=8926.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=9026.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=9126.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=9226.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=9326.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=9426.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=9526.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=9626.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=9726.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=9826.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=9926.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=10026.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=10126.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=10226.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=10326.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=10426.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=10526.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=10626.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=10726.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=10826.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=10926.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=11026.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=11126.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=11226.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=11326.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=11426.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=11526.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=11626.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=11726.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=11826.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=11926.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=12026.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=12126.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=12226.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=12326.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=12426.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=12526.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=12626.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=12726.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=12826.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=12926.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=13026.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=13126.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=13226.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=13326.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=13426.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=13526.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=13626.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=13726.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=13826.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=13926.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=14026.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=14126.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=14226.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=14326.0p
let signed = -sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
meas tran sample find input at=14426.0p
let signed = sample
let total = total + signed
if abs(signed) > largest
let largest = abs(signed)
end
let mean_signed_mv = 1000*total/130
let largest_signed_mv = 1000*largest
meas tran input_max max input from=1.5n
meas tran input_min min input from=1.5n
let peak = abs(input_max)
if abs(input_min) > peak
let peak = abs(input_min)
end
let peak_any_time_mv = 1000*peak
print mean_signed_mv largest_signed_mv peak_any_time_mv
wrdata rx_front_pulse.dat v(slice_p) v(slice_n) v(pre_p) v(pre_n) v(q_even) v(q_odd) v(ck) v(ckb) v(rx_a) v(rx_b)
.endc
.end
