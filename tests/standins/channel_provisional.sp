* Provisional long-stack channel: hand values from the plan, a stand-in until the coil script writes its own
.subckt channel_provisional tx_a tx_b rx_a rx_b ag1_a ag1_b ag2_a ag2_b vss
Ltx tx_a tx_m 0.9n
Rtx tx_m tx_b {35*res_scale}
Ctxa tx_a vss {10f*cap_scale}
Ctxb tx_b vss {10f*cap_scale}
Lrx rx_a rx_m 0.9n
Rrx rx_m rx_b {35*res_scale}
Crxa rx_a vss {10f*cap_scale}
Crxb rx_b vss {10f*cap_scale}
Lag1 ag1_a ag1_m 0.9n
Rag1 ag1_m ag1_b {35*res_scale}
Cag1a ag1_a vss {10f*cap_scale}
Cag1b ag1_b vss {10f*cap_scale}
Lag2 ag2_a ag2_m 0.9n
Rag2 ag2_m ag2_b {35*res_scale}
Cag2a ag2_a vss {10f*cap_scale}
Cag2b ag2_b vss {10f*cap_scale}
Ktxrx Ltx Lrx 0.03
Kag1rx Lag1 Lrx -0.004
Kag2rx Lag2 Lrx -0.004
Kag1tx Lag1 Ltx -0.01
Kag2tx Lag2 Ltx -0.01
Kag12 Lag1 Lag2 -0.001
.ends channel_provisional
