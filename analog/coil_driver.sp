* H-bridge coil driver with binary legs
.subckt coil_driver data strobe i0 i1 i2 i3 coil_a coil_b vdd vss

* input gating
Ndinn data_b data vss vss nmos_rvt l=20n nfin=2 $ 2 fins: one NAND2 input
Ndinp data_b data vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: one NAND2 input
Ngate_an1 fire_a_b strobe gate_a_x vss nmos_rvt l=20n nfin=3 $ 3 fins: drives the side A buffer
Ngate_an2 gate_a_x data vss vss nmos_rvt l=20n nfin=3 $ series pair
Ngate_ap1 fire_a_b strobe vdd vdd pmos_rvt l=20n nfin=3 $ parallel pull-up
Ngate_ap2 fire_a_b data vdd vdd pmos_rvt l=20n nfin=3 $ parallel pull-up
Ngate_bn1 fire_b_b strobe gate_b_x vss nmos_rvt l=20n nfin=3 $ 3 fins: drives the side B buffer
Ngate_bn2 gate_b_x data_b vss vss nmos_rvt l=20n nfin=3 $ series pair
Ngate_bp1 fire_b_b strobe vdd vdd pmos_rvt l=20n nfin=3 $ parallel pull-up
Ngate_bp2 fire_b_b data_b vdd vdd pmos_rvt l=20n nfin=3 $ parallel pull-up
* The data side of each NAND sees one extra inverter only on side B, which is harmless because data settles long before strobe rises.

* fan-out buffers
Nbuf_a1n fire_a fire_a_b vss vss nmos_rvt l=20n nfin=4 $ 4 fins: taper, fan-out about 4
Nbuf_a1p fire_a fire_a_b vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: taper, fan-out about 4
Nbuf_a2n fire_a_bb fire_a vss vss nmos_rvt l=20n nfin=16 $ 16 fins: 15 unit gates of 13 fins each
Nbuf_a2p fire_a_bb fire_a vdd vdd pmos_rvt l=20n nfin=16 $ 16 fins: 15 unit gates of 13 fins each
Nbuf_b1n fire_b fire_b_b vss vss nmos_rvt l=20n nfin=4 $ 4 fins: taper, fan-out about 4
Nbuf_b1p fire_b fire_b_b vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: taper, fan-out about 4
Nbuf_b2n fire_b_bb fire_b vss vss nmos_rvt l=20n nfin=16 $ 16 fins: 15 unit gates of 13 fins each
Nbuf_b2p fire_b_bb fire_b vdd vdd pmos_rvt l=20n nfin=16 $ 16 fins: 15 unit gates of 13 fins each

* leg enables
Nen0n i0_b i0 vss vss nmos_rvt l=20n nfin=1 $ static, minimum
Nen0p i0_b i0 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum
Nen1n i1_b i1 vss vss nmos_rvt l=20n nfin=1 $ static, minimum
Nen1p i1_b i1 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum
Nen2n i2_b i2 vss vss nmos_rvt l=20n nfin=1 $ static, minimum
Nen2p i2_b i2 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum
Nen3n i3_b i3 vss vss nmos_rvt l=20n nfin=1 $ static, minimum
Nen3p i3_b i3 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum

* leg 0 side A
Nl0aupp1 leg0a_up_b fire_a_bb l0aup_x vdd pmos_rvt l=20n nfin=6 $ 6 fins series pull-up: weight 1, keeps the turn-on edge near the turn-off edge
Nl0aupp2 l0aup_x i0_b vdd vdd pmos_rvt l=20n nfin=6 $ series pair
Nl0aupn1 leg0a_up_b fire_a_bb vss vss nmos_rvt l=20n nfin=2 $ parallel pull-down
Nl0aupn2 leg0a_up_b i0_b vss vss nmos_rvt l=20n nfin=2 $ parallel pull-down
Nl0aupdn leg0a_up leg0a_up_b vss vss nmos_rvt l=20n nfin=5 $ 5 fins: slightly slow pull-down so the high side turns on late
Nl0aupdp leg0a_up leg0a_up_b vdd vdd pmos_rvt l=20n nfin=8 $ 8 fins: fast pull-up so the high side turns off early
Nl0adnn1 leg0a_down_b fire_a_bb l0adn_x vss nmos_rvt l=20n nfin=3 $ 3 fins series pull-down: weight 1
Nl0adnn2 l0adn_x i0 vss vss nmos_rvt l=20n nfin=3 $ series pair
Nl0adnp1 leg0a_down_b fire_a_bb vdd vdd pmos_rvt l=20n nfin=2 $ parallel pull-up
Nl0adnp2 leg0a_down_b i0 vdd vdd pmos_rvt l=20n nfin=2 $ parallel pull-up
Nl0adndn leg0a_down leg0a_down_b vss vss nmos_rvt l=20n nfin=5 $ 5 fins: fast pull-down so the low side turns off early
Nl0adndp leg0a_down leg0a_down_b vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: slower pull-up so the low side turns on late
Nl0ahi coil_a leg0a_up vdd vdd pmos_lvt l=20n nfin=56 $ 56 fins LVT: weight 1 of a 9 ohm (tt) high side at full code
Nl0alo coil_a leg0a_down vss vss nmos_lvt l=20n nfin=40 $ 40 fins LVT: weight 1 of a 10 ohm (tt) low side at full code

* leg 0 side B
Nl0bupp1 leg0b_up_b fire_b_bb l0bup_x vdd pmos_rvt l=20n nfin=6 $ 6 fins series pull-up: weight 1, keeps the turn-on edge near the turn-off edge
Nl0bupp2 l0bup_x i0_b vdd vdd pmos_rvt l=20n nfin=6 $ series pair
Nl0bupn1 leg0b_up_b fire_b_bb vss vss nmos_rvt l=20n nfin=2 $ parallel pull-down
Nl0bupn2 leg0b_up_b i0_b vss vss nmos_rvt l=20n nfin=2 $ parallel pull-down
Nl0bupdn leg0b_up leg0b_up_b vss vss nmos_rvt l=20n nfin=5 $ 5 fins: slightly slow pull-down so the high side turns on late
Nl0bupdp leg0b_up leg0b_up_b vdd vdd pmos_rvt l=20n nfin=8 $ 8 fins: fast pull-up so the high side turns off early
Nl0bdnn1 leg0b_down_b fire_b_bb l0bdn_x vss nmos_rvt l=20n nfin=3 $ 3 fins series pull-down: weight 1
Nl0bdnn2 l0bdn_x i0 vss vss nmos_rvt l=20n nfin=3 $ series pair
Nl0bdnp1 leg0b_down_b fire_b_bb vdd vdd pmos_rvt l=20n nfin=2 $ parallel pull-up
Nl0bdnp2 leg0b_down_b i0 vdd vdd pmos_rvt l=20n nfin=2 $ parallel pull-up
Nl0bdndn leg0b_down leg0b_down_b vss vss nmos_rvt l=20n nfin=5 $ 5 fins: fast pull-down so the low side turns off early
Nl0bdndp leg0b_down leg0b_down_b vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: slower pull-up so the low side turns on late
Nl0bhi coil_b leg0b_up vdd vdd pmos_lvt l=20n nfin=56 $ 56 fins LVT: weight 1 of a 9 ohm (tt) high side at full code
Nl0blo coil_b leg0b_down vss vss nmos_lvt l=20n nfin=40 $ 40 fins LVT: weight 1 of a 10 ohm (tt) low side at full code

* leg 1 side A
Nl1aupp1 leg1a_up_b fire_a_bb l1aup_x vdd pmos_rvt l=20n nfin=12 $ 12 fins series pull-up: weight 2, keeps the turn-on edge near the turn-off edge
Nl1aupp2 l1aup_x i1_b vdd vdd pmos_rvt l=20n nfin=12 $ series pair
Nl1aupn1 leg1a_up_b fire_a_bb vss vss nmos_rvt l=20n nfin=4 $ parallel pull-down
Nl1aupn2 leg1a_up_b i1_b vss vss nmos_rvt l=20n nfin=4 $ parallel pull-down
Nl1aupdn leg1a_up leg1a_up_b vss vss nmos_rvt l=20n nfin=10 $ 10 fins: slightly slow pull-down so the high side turns on late
Nl1aupdp leg1a_up leg1a_up_b vdd vdd pmos_rvt l=20n nfin=16 $ 16 fins: fast pull-up so the high side turns off early
Nl1adnn1 leg1a_down_b fire_a_bb l1adn_x vss nmos_rvt l=20n nfin=6 $ 6 fins series pull-down: weight 2
Nl1adnn2 l1adn_x i1 vss vss nmos_rvt l=20n nfin=6 $ series pair
Nl1adnp1 leg1a_down_b fire_a_bb vdd vdd pmos_rvt l=20n nfin=4 $ parallel pull-up
Nl1adnp2 leg1a_down_b i1 vdd vdd pmos_rvt l=20n nfin=4 $ parallel pull-up
Nl1adndn leg1a_down leg1a_down_b vss vss nmos_rvt l=20n nfin=10 $ 10 fins: fast pull-down so the low side turns off early
Nl1adndp leg1a_down leg1a_down_b vdd vdd pmos_rvt l=20n nfin=8 $ 8 fins: slower pull-up so the low side turns on late
Nl1ahi coil_a leg1a_up vdd vdd pmos_lvt l=20n nfin=112 $ 112 fins LVT: weight 2 of a 9 ohm (tt) high side at full code
Nl1alo coil_a leg1a_down vss vss nmos_lvt l=20n nfin=80 $ 80 fins LVT: weight 2 of a 10 ohm (tt) low side at full code

* leg 1 side B
Nl1bupp1 leg1b_up_b fire_b_bb l1bup_x vdd pmos_rvt l=20n nfin=12 $ 12 fins series pull-up: weight 2, keeps the turn-on edge near the turn-off edge
Nl1bupp2 l1bup_x i1_b vdd vdd pmos_rvt l=20n nfin=12 $ series pair
Nl1bupn1 leg1b_up_b fire_b_bb vss vss nmos_rvt l=20n nfin=4 $ parallel pull-down
Nl1bupn2 leg1b_up_b i1_b vss vss nmos_rvt l=20n nfin=4 $ parallel pull-down
Nl1bupdn leg1b_up leg1b_up_b vss vss nmos_rvt l=20n nfin=10 $ 10 fins: slightly slow pull-down so the high side turns on late
Nl1bupdp leg1b_up leg1b_up_b vdd vdd pmos_rvt l=20n nfin=16 $ 16 fins: fast pull-up so the high side turns off early
Nl1bdnn1 leg1b_down_b fire_b_bb l1bdn_x vss nmos_rvt l=20n nfin=6 $ 6 fins series pull-down: weight 2
Nl1bdnn2 l1bdn_x i1 vss vss nmos_rvt l=20n nfin=6 $ series pair
Nl1bdnp1 leg1b_down_b fire_b_bb vdd vdd pmos_rvt l=20n nfin=4 $ parallel pull-up
Nl1bdnp2 leg1b_down_b i1 vdd vdd pmos_rvt l=20n nfin=4 $ parallel pull-up
Nl1bdndn leg1b_down leg1b_down_b vss vss nmos_rvt l=20n nfin=10 $ 10 fins: fast pull-down so the low side turns off early
Nl1bdndp leg1b_down leg1b_down_b vdd vdd pmos_rvt l=20n nfin=8 $ 8 fins: slower pull-up so the low side turns on late
Nl1bhi coil_b leg1b_up vdd vdd pmos_lvt l=20n nfin=112 $ 112 fins LVT: weight 2 of a 9 ohm (tt) high side at full code
Nl1blo coil_b leg1b_down vss vss nmos_lvt l=20n nfin=80 $ 80 fins LVT: weight 2 of a 10 ohm (tt) low side at full code

* leg 2 side A
Nl2aupp1 leg2a_up_b fire_a_bb l2aup_x vdd pmos_rvt l=20n nfin=24 $ 24 fins series pull-up: weight 4, keeps the turn-on edge near the turn-off edge
Nl2aupp2 l2aup_x i2_b vdd vdd pmos_rvt l=20n nfin=24 $ series pair
Nl2aupn1 leg2a_up_b fire_a_bb vss vss nmos_rvt l=20n nfin=8 $ parallel pull-down
Nl2aupn2 leg2a_up_b i2_b vss vss nmos_rvt l=20n nfin=8 $ parallel pull-down
Nl2aupdn leg2a_up leg2a_up_b vss vss nmos_rvt l=20n nfin=20 $ 20 fins: slightly slow pull-down so the high side turns on late
Nl2aupdp leg2a_up leg2a_up_b vdd vdd pmos_rvt l=20n nfin=32 $ 32 fins: fast pull-up so the high side turns off early
Nl2adnn1 leg2a_down_b fire_a_bb l2adn_x vss nmos_rvt l=20n nfin=12 $ 12 fins series pull-down: weight 4
Nl2adnn2 l2adn_x i2 vss vss nmos_rvt l=20n nfin=12 $ series pair
Nl2adnp1 leg2a_down_b fire_a_bb vdd vdd pmos_rvt l=20n nfin=8 $ parallel pull-up
Nl2adnp2 leg2a_down_b i2 vdd vdd pmos_rvt l=20n nfin=8 $ parallel pull-up
Nl2adndn leg2a_down leg2a_down_b vss vss nmos_rvt l=20n nfin=20 $ 20 fins: fast pull-down so the low side turns off early
Nl2adndp leg2a_down leg2a_down_b vdd vdd pmos_rvt l=20n nfin=16 $ 16 fins: slower pull-up so the low side turns on late
Nl2ahi coil_a leg2a_up vdd vdd pmos_lvt l=20n nfin=224 $ 224 fins LVT: weight 4 of a 9 ohm (tt) high side at full code
Nl2alo coil_a leg2a_down vss vss nmos_lvt l=20n nfin=160 $ 160 fins LVT: weight 4 of a 10 ohm (tt) low side at full code

* leg 2 side B
Nl2bupp1 leg2b_up_b fire_b_bb l2bup_x vdd pmos_rvt l=20n nfin=24 $ 24 fins series pull-up: weight 4, keeps the turn-on edge near the turn-off edge
Nl2bupp2 l2bup_x i2_b vdd vdd pmos_rvt l=20n nfin=24 $ series pair
Nl2bupn1 leg2b_up_b fire_b_bb vss vss nmos_rvt l=20n nfin=8 $ parallel pull-down
Nl2bupn2 leg2b_up_b i2_b vss vss nmos_rvt l=20n nfin=8 $ parallel pull-down
Nl2bupdn leg2b_up leg2b_up_b vss vss nmos_rvt l=20n nfin=20 $ 20 fins: slightly slow pull-down so the high side turns on late
Nl2bupdp leg2b_up leg2b_up_b vdd vdd pmos_rvt l=20n nfin=32 $ 32 fins: fast pull-up so the high side turns off early
Nl2bdnn1 leg2b_down_b fire_b_bb l2bdn_x vss nmos_rvt l=20n nfin=12 $ 12 fins series pull-down: weight 4
Nl2bdnn2 l2bdn_x i2 vss vss nmos_rvt l=20n nfin=12 $ series pair
Nl2bdnp1 leg2b_down_b fire_b_bb vdd vdd pmos_rvt l=20n nfin=8 $ parallel pull-up
Nl2bdnp2 leg2b_down_b i2 vdd vdd pmos_rvt l=20n nfin=8 $ parallel pull-up
Nl2bdndn leg2b_down leg2b_down_b vss vss nmos_rvt l=20n nfin=20 $ 20 fins: fast pull-down so the low side turns off early
Nl2bdndp leg2b_down leg2b_down_b vdd vdd pmos_rvt l=20n nfin=16 $ 16 fins: slower pull-up so the low side turns on late
Nl2bhi coil_b leg2b_up vdd vdd pmos_lvt l=20n nfin=224 $ 224 fins LVT: weight 4 of a 9 ohm (tt) high side at full code
Nl2blo coil_b leg2b_down vss vss nmos_lvt l=20n nfin=160 $ 160 fins LVT: weight 4 of a 10 ohm (tt) low side at full code

* leg 3 side A
Nl3aupp1 leg3a_up_b fire_a_bb l3aup_x vdd pmos_rvt l=20n nfin=48 $ 48 fins series pull-up: weight 8, keeps the turn-on edge near the turn-off edge
Nl3aupp2 l3aup_x i3_b vdd vdd pmos_rvt l=20n nfin=48 $ series pair
Nl3aupn1 leg3a_up_b fire_a_bb vss vss nmos_rvt l=20n nfin=16 $ parallel pull-down
Nl3aupn2 leg3a_up_b i3_b vss vss nmos_rvt l=20n nfin=16 $ parallel pull-down
Nl3aupdn leg3a_up leg3a_up_b vss vss nmos_rvt l=20n nfin=40 $ 40 fins: slightly slow pull-down so the high side turns on late
Nl3aupdp leg3a_up leg3a_up_b vdd vdd pmos_rvt l=20n nfin=64 $ 64 fins: fast pull-up so the high side turns off early
Nl3adnn1 leg3a_down_b fire_a_bb l3adn_x vss nmos_rvt l=20n nfin=24 $ 24 fins series pull-down: weight 8
Nl3adnn2 l3adn_x i3 vss vss nmos_rvt l=20n nfin=24 $ series pair
Nl3adnp1 leg3a_down_b fire_a_bb vdd vdd pmos_rvt l=20n nfin=16 $ parallel pull-up
Nl3adnp2 leg3a_down_b i3 vdd vdd pmos_rvt l=20n nfin=16 $ parallel pull-up
Nl3adndn leg3a_down leg3a_down_b vss vss nmos_rvt l=20n nfin=40 $ 40 fins: fast pull-down so the low side turns off early
Nl3adndp leg3a_down leg3a_down_b vdd vdd pmos_rvt l=20n nfin=32 $ 32 fins: slower pull-up so the low side turns on late
Nl3ahi coil_a leg3a_up vdd vdd pmos_lvt l=20n nfin=448 $ 448 fins LVT: weight 8 of a 9 ohm (tt) high side at full code
Nl3alo coil_a leg3a_down vss vss nmos_lvt l=20n nfin=320 $ 320 fins LVT: weight 8 of a 10 ohm (tt) low side at full code

* leg 3 side B
Nl3bupp1 leg3b_up_b fire_b_bb l3bup_x vdd pmos_rvt l=20n nfin=48 $ 48 fins series pull-up: weight 8, keeps the turn-on edge near the turn-off edge
Nl3bupp2 l3bup_x i3_b vdd vdd pmos_rvt l=20n nfin=48 $ series pair
Nl3bupn1 leg3b_up_b fire_b_bb vss vss nmos_rvt l=20n nfin=16 $ parallel pull-down
Nl3bupn2 leg3b_up_b i3_b vss vss nmos_rvt l=20n nfin=16 $ parallel pull-down
Nl3bupdn leg3b_up leg3b_up_b vss vss nmos_rvt l=20n nfin=40 $ 40 fins: slightly slow pull-down so the high side turns on late
Nl3bupdp leg3b_up leg3b_up_b vdd vdd pmos_rvt l=20n nfin=64 $ 64 fins: fast pull-up so the high side turns off early
Nl3bdnn1 leg3b_down_b fire_b_bb l3bdn_x vss nmos_rvt l=20n nfin=24 $ 24 fins series pull-down: weight 8
Nl3bdnn2 l3bdn_x i3 vss vss nmos_rvt l=20n nfin=24 $ series pair
Nl3bdnp1 leg3b_down_b fire_b_bb vdd vdd pmos_rvt l=20n nfin=16 $ parallel pull-up
Nl3bdnp2 leg3b_down_b i3 vdd vdd pmos_rvt l=20n nfin=16 $ parallel pull-up
Nl3bdndn leg3b_down leg3b_down_b vss vss nmos_rvt l=20n nfin=40 $ 40 fins: fast pull-down so the low side turns off early
Nl3bdndp leg3b_down leg3b_down_b vdd vdd pmos_rvt l=20n nfin=32 $ 32 fins: slower pull-up so the low side turns on late
Nl3bhi coil_b leg3b_up vdd vdd pmos_lvt l=20n nfin=448 $ 448 fins LVT: weight 8 of a 9 ohm (tt) high side at full code
Nl3blo coil_b leg3b_down vss vss nmos_lvt l=20n nfin=320 $ 320 fins LVT: weight 8 of a 10 ohm (tt) low side at full code


* wire loads
Cw_data_b data_b vss {cwire}
Cw_fire_a_b fire_a_b vss {cwire}
Cw_gate_a_x gate_a_x vss {cwire}
Cw_fire_b_b fire_b_b vss {cwire}
Cw_gate_b_x gate_b_x vss {cwire}
Cw_fire_a fire_a vss {cwire}
Cw_fire_a_bb fire_a_bb vss {cwire}
Cw_fire_b fire_b vss {cwire}
Cw_fire_b_bb fire_b_bb vss {cwire}
Cw_i0_b i0_b vss {cwire}
Cw_i1_b i1_b vss {cwire}
Cw_i2_b i2_b vss {cwire}
Cw_i3_b i3_b vss {cwire}
Cw_leg0a_up_b leg0a_up_b vss {cwire}
Cw_l0aup_x l0aup_x vss {cwire}
Cw_leg0a_up leg0a_up vss {cwire}
Cw_leg0a_down_b leg0a_down_b vss {cwire}
Cw_l0adn_x l0adn_x vss {cwire}
Cw_leg0a_down leg0a_down vss {cwire}
Cw_coil_a coil_a vss {cwire}
Cw_leg0b_up_b leg0b_up_b vss {cwire}
Cw_l0bup_x l0bup_x vss {cwire}
Cw_leg0b_up leg0b_up vss {cwire}
Cw_leg0b_down_b leg0b_down_b vss {cwire}
Cw_l0bdn_x l0bdn_x vss {cwire}
Cw_leg0b_down leg0b_down vss {cwire}
Cw_coil_b coil_b vss {cwire}
Cw_leg1a_up_b leg1a_up_b vss {cwire}
Cw_l1aup_x l1aup_x vss {cwire}
Cw_leg1a_up leg1a_up vss {cwire}
Cw_leg1a_down_b leg1a_down_b vss {cwire}
Cw_l1adn_x l1adn_x vss {cwire}
Cw_leg1a_down leg1a_down vss {cwire}
Cw_leg1b_up_b leg1b_up_b vss {cwire}
Cw_l1bup_x l1bup_x vss {cwire}
Cw_leg1b_up leg1b_up vss {cwire}
Cw_leg1b_down_b leg1b_down_b vss {cwire}
Cw_l1bdn_x l1bdn_x vss {cwire}
Cw_leg1b_down leg1b_down vss {cwire}
Cw_leg2a_up_b leg2a_up_b vss {cwire}
Cw_l2aup_x l2aup_x vss {cwire}
Cw_leg2a_up leg2a_up vss {cwire}
Cw_leg2a_down_b leg2a_down_b vss {cwire}
Cw_l2adn_x l2adn_x vss {cwire}
Cw_leg2a_down leg2a_down vss {cwire}
Cw_leg2b_up_b leg2b_up_b vss {cwire}
Cw_l2bup_x l2bup_x vss {cwire}
Cw_leg2b_up leg2b_up vss {cwire}
Cw_leg2b_down_b leg2b_down_b vss {cwire}
Cw_l2bdn_x l2bdn_x vss {cwire}
Cw_leg2b_down leg2b_down vss {cwire}
Cw_leg3a_up_b leg3a_up_b vss {cwire}
Cw_l3aup_x l3aup_x vss {cwire}
Cw_leg3a_up leg3a_up vss {cwire}
Cw_leg3a_down_b leg3a_down_b vss {cwire}
Cw_l3adn_x l3adn_x vss {cwire}
Cw_leg3a_down leg3a_down vss {cwire}
Cw_leg3b_up_b leg3b_up_b vss {cwire}
Cw_l3bup_x l3bup_x vss {cwire}
Cw_leg3b_up leg3b_up vss {cwire}
Cw_leg3b_down_b leg3b_down_b vss {cwire}
Cw_l3bdn_x l3bdn_x vss {cwire}
Cw_leg3b_down leg3b_down vss {cwire}
.ends coil_driver
