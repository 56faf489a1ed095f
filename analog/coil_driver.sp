* H-bridge coil driver with binary legs, a data latch and interlocked sides
.subckt coil_driver data strobe i0 i1 i2 i3 coil_a coil_b vdd vss

* data latch
* The pass gate opens one to two gate delays after the strobe falls, so the gating NANDs are
* off before the held bit moves. It closes one to two delays after the strobe rises.
Nck1n strobe_d1 strobe vss vss nmos_rvt l=20n nfin=2 $ 2 fins: NMOS pass gate and the next inverter
Nck1p strobe_d1 strobe vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: NMOS pass gate and the next inverter
Nck2n strobe_d2 strobe_d1 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: PMOS pass gate
Nck2p strobe_d2 strobe_d1 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: PMOS pass gate
Npassn data strobe_d1 held vss nmos_rvt l=20n nfin=4 $ 4 fins: flips held well inside a UI at ss
Npassp data strobe_d2 held vdd pmos_rvt l=20n nfin=4 $ 4 fins: flips held well inside a UI at ss
Nheldn held_b held vss vss nmos_rvt l=20n nfin=2 $ 2 fins: one NAND2 input and the keeper
Nheldp held_b held vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: one NAND2 input and the keeper
Nkeepn held held_b vss vss nmos_rvt l=20n nfin=1 $ keeper, 1 fin so the pass gate wins
Nkeepp held held_b vdd vdd pmos_rvt l=20n nfin=1 $ keeper, 1 fin so the pass gate wins

* strobe gating
Ngate_an1 fire_a_b strobe gate_a_x vss nmos_rvt l=20n nfin=4 $ 4 fins: drives the side A buffer
Ngate_an2 gate_a_x held vss vss nmos_rvt l=20n nfin=4 $ series pair
Ngate_ap1 fire_a_b strobe vdd vdd pmos_rvt l=20n nfin=4 $ parallel pull-up
Ngate_ap2 fire_a_b held vdd vdd pmos_rvt l=20n nfin=4 $ parallel pull-up
Ngate_bn1 fire_b_b strobe gate_b_x vss nmos_rvt l=20n nfin=4 $ 4 fins: drives the side B buffer
Ngate_bn2 gate_b_x held_b vss vss nmos_rvt l=20n nfin=4 $ series pair
Ngate_bp1 fire_b_b strobe vdd vdd pmos_rvt l=20n nfin=4 $ parallel pull-up
Ngate_bp2 fire_b_b held_b vdd vdd pmos_rvt l=20n nfin=4 $ parallel pull-up

* fan-out buffers
* The high sides take their fire line two stages after the low sides, which matches the time
* the interlock spends turning the low side off, so the bridge pulse keeps the strobe's width.
Nbuf_a1n fire_a fire_a_b vss vss nmos_rvt l=20n nfin=12 $ 12 fins: taper
Nbuf_a1p fire_a fire_a_b vdd vdd pmos_rvt l=20n nfin=12 $ 12 fins: taper
Nbuf_a2n fire_a_bb fire_a vss vss nmos_rvt l=20n nfin=32 $ 32 fins: low-side NAND2 inputs, 15 units
Nbuf_a2p fire_a_bb fire_a vdd vdd pmos_rvt l=20n nfin=32 $ 32 fins: low-side NAND2 inputs, 15 units
Nbuf_a3n fire_a_d fire_a_bb vss vss nmos_rvt l=20n nfin=8 $ 8 fins: taper
Nbuf_a3p fire_a_d fire_a_bb vdd vdd pmos_rvt l=20n nfin=8 $ 8 fins: taper
Nbuf_a4n fire_a_dd fire_a_d vss vss nmos_rvt l=20n nfin=24 $ 24 fins: high-side NOR3 inputs, 15 units
Nbuf_a4p fire_a_dd fire_a_d vdd vdd pmos_rvt l=20n nfin=24 $ 24 fins: high-side NOR3 inputs, 15 units
Nbuf_b1n fire_b fire_b_b vss vss nmos_rvt l=20n nfin=12 $ 12 fins: taper
Nbuf_b1p fire_b fire_b_b vdd vdd pmos_rvt l=20n nfin=12 $ 12 fins: taper
Nbuf_b2n fire_b_bb fire_b vss vss nmos_rvt l=20n nfin=32 $ 32 fins: low-side NAND2 inputs, 15 units
Nbuf_b2p fire_b_bb fire_b vdd vdd pmos_rvt l=20n nfin=32 $ 32 fins: low-side NAND2 inputs, 15 units
Nbuf_b3n fire_b_d fire_b_bb vss vss nmos_rvt l=20n nfin=8 $ 8 fins: taper
Nbuf_b3p fire_b_d fire_b_bb vdd vdd pmos_rvt l=20n nfin=8 $ 8 fins: taper
Nbuf_b4n fire_b_dd fire_b_d vss vss nmos_rvt l=20n nfin=24 $ 24 fins: high-side NOR3 inputs, 15 units
Nbuf_b4p fire_b_dd fire_b_d vdd vdd pmos_rvt l=20n nfin=24 $ 24 fins: high-side NOR3 inputs, 15 units

* leg enables
Nen0n i0_b i0 vss vss nmos_rvt l=20n nfin=1 $ static, minimum
Nen0p i0_b i0 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum
Nen1n i1_b i1 vss vss nmos_rvt l=20n nfin=1 $ static, minimum
Nen1p i1_b i1 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum
Nen2n i2_b i2 vss vss nmos_rvt l=20n nfin=1 $ static, minimum
Nen2p i2_b i2 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum
Nen3n i3_b i3 vss vss nmos_rvt l=20n nfin=1 $ static, minimum
Nen3p i3_b i3 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum

* Each high side turns on only once the low side of its own leg and side is below threshold,
* and each low side only once the high side's gate is back near vdd, so no leg conducts
* from supply to ground. The gate that closes the interlock sits next to the output.
* Only the high sides take the leg enable. Every low side holds the coil between pulses at
* any drive code, because one small leg alone left it under-damped and its ring reached the
* clock receiver at the short stack.
* The low-side stacks are sized for the trailing lobe, not by binary weight. A stronger
* stack turns the low side on sooner after the pulse and takes about 3 % off the lobe area.
* leg 0 side A
Nleg0au1 l0aup_x1 fire_a_dd vdd vdd pmos_rvt l=20n nfin=8 $ 8 fins: three in series, weight 1
Nleg0au2 l0aup_x2 i0_b l0aup_x1 vdd pmos_rvt l=20n nfin=8 $ series stack
Nleg0au3 leg0a_up_b leg0a_down l0aup_x2 vdd pmos_rvt l=20n nfin=8 $ series stack, interlock
Nleg0au4 leg0a_up_b fire_a_dd vss vss nmos_rvt l=20n nfin=3 $ parallel pull-down
Nleg0au5 leg0a_up_b i0_b vss vss nmos_rvt l=20n nfin=1 $ static, minimum
Nleg0au6 leg0a_up_b leg0a_down vss vss nmos_slvt l=20n nfin=3 $ SLVT: holds until the low side is off
Nleg0au7 leg0a_up leg0a_up_b vss vss nmos_rvt l=20n nfin=5 $ 5 fins: turns the high side on
Nleg0au8 leg0a_up leg0a_up_b vdd vdd pmos_rvt l=20n nfin=8 $ 8 fins: turns the high side off
Nleg0ad1 l0adn_x1 fire_a_bb vss vss nmos_rvt l=20n nfin=3 $ 3 fins: two in series, weight 1, sets the trailing edge
Nleg0ad2 leg0a_down_b leg0a_up l0adn_x1 vss nmos_rvt l=20n nfin=3 $ series stack, interlock
Nleg0ad3 leg0a_down_b fire_a_bb vdd vdd pmos_rvt l=20n nfin=3 $ parallel pull-up
Nleg0ad4 leg0a_down_b leg0a_up vdd vdd pmos_slvt l=20n nfin=3 $ SLVT: holds until the high side is off
Nleg0ad5 leg0a_down leg0a_down_b vss vss nmos_rvt l=20n nfin=8 $ 8 fins: turns the low side off
Nleg0ad6 leg0a_down leg0a_down_b vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: turns the low side on
Nleg0ahi coil_a leg0a_up vdd vdd pmos_lvt l=20n nfin=60 $ 60 fins LVT: weight 1 of the high side
Nleg0alo coil_a leg0a_down vss vss nmos_lvt l=20n nfin=44 $ 44 fins LVT: weight 1 of the low side
* leg 0 side B
Nleg0bu1 l0bup_x1 fire_b_dd vdd vdd pmos_rvt l=20n nfin=8 $ 8 fins: three in series, weight 1
Nleg0bu2 l0bup_x2 i0_b l0bup_x1 vdd pmos_rvt l=20n nfin=8 $ series stack
Nleg0bu3 leg0b_up_b leg0b_down l0bup_x2 vdd pmos_rvt l=20n nfin=8 $ series stack, interlock
Nleg0bu4 leg0b_up_b fire_b_dd vss vss nmos_rvt l=20n nfin=3 $ parallel pull-down
Nleg0bu5 leg0b_up_b i0_b vss vss nmos_rvt l=20n nfin=1 $ static, minimum
Nleg0bu6 leg0b_up_b leg0b_down vss vss nmos_slvt l=20n nfin=3 $ SLVT: holds until the low side is off
Nleg0bu7 leg0b_up leg0b_up_b vss vss nmos_rvt l=20n nfin=5 $ 5 fins: turns the high side on
Nleg0bu8 leg0b_up leg0b_up_b vdd vdd pmos_rvt l=20n nfin=8 $ 8 fins: turns the high side off
Nleg0bd1 l0bdn_x1 fire_b_bb vss vss nmos_rvt l=20n nfin=3 $ 3 fins: two in series, weight 1, sets the trailing edge
Nleg0bd2 leg0b_down_b leg0b_up l0bdn_x1 vss nmos_rvt l=20n nfin=3 $ series stack, interlock
Nleg0bd3 leg0b_down_b fire_b_bb vdd vdd pmos_rvt l=20n nfin=3 $ parallel pull-up
Nleg0bd4 leg0b_down_b leg0b_up vdd vdd pmos_slvt l=20n nfin=3 $ SLVT: holds until the high side is off
Nleg0bd5 leg0b_down leg0b_down_b vss vss nmos_rvt l=20n nfin=8 $ 8 fins: turns the low side off
Nleg0bd6 leg0b_down leg0b_down_b vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: turns the low side on
Nleg0bhi coil_b leg0b_up vdd vdd pmos_lvt l=20n nfin=60 $ 60 fins LVT: weight 1 of the high side
Nleg0blo coil_b leg0b_down vss vss nmos_lvt l=20n nfin=44 $ 44 fins LVT: weight 1 of the low side

* leg 1 side A
Nleg1au1 l1aup_x1 fire_a_dd vdd vdd pmos_rvt l=20n nfin=16 $ 16 fins: three in series, weight 2
Nleg1au2 l1aup_x2 i1_b l1aup_x1 vdd pmos_rvt l=20n nfin=16 $ series stack
Nleg1au3 leg1a_up_b leg1a_down l1aup_x2 vdd pmos_rvt l=20n nfin=16 $ series stack, interlock
Nleg1au4 leg1a_up_b fire_a_dd vss vss nmos_rvt l=20n nfin=6 $ parallel pull-down
Nleg1au5 leg1a_up_b i1_b vss vss nmos_rvt l=20n nfin=1 $ static, minimum
Nleg1au6 leg1a_up_b leg1a_down vss vss nmos_slvt l=20n nfin=6 $ SLVT: holds until the low side is off
Nleg1au7 leg1a_up leg1a_up_b vss vss nmos_rvt l=20n nfin=10 $ 10 fins: turns the high side on
Nleg1au8 leg1a_up leg1a_up_b vdd vdd pmos_rvt l=20n nfin=16 $ 16 fins: turns the high side off
Nleg1ad1 l1adn_x1 fire_a_bb vss vss nmos_rvt l=20n nfin=5 $ 5 fins: two in series, weight 2, sets the trailing edge
Nleg1ad2 leg1a_down_b leg1a_up l1adn_x1 vss nmos_rvt l=20n nfin=5 $ series stack, interlock
Nleg1ad3 leg1a_down_b fire_a_bb vdd vdd pmos_rvt l=20n nfin=6 $ parallel pull-up
Nleg1ad4 leg1a_down_b leg1a_up vdd vdd pmos_slvt l=20n nfin=6 $ SLVT: holds until the high side is off
Nleg1ad5 leg1a_down leg1a_down_b vss vss nmos_rvt l=20n nfin=16 $ 16 fins: turns the low side off
Nleg1ad6 leg1a_down leg1a_down_b vdd vdd pmos_rvt l=20n nfin=8 $ 8 fins: turns the low side on
Nleg1ahi coil_a leg1a_up vdd vdd pmos_lvt l=20n nfin=120 $ 120 fins LVT: weight 2 of the high side
Nleg1alo coil_a leg1a_down vss vss nmos_lvt l=20n nfin=88 $ 88 fins LVT: weight 2 of the low side
* leg 1 side B
Nleg1bu1 l1bup_x1 fire_b_dd vdd vdd pmos_rvt l=20n nfin=16 $ 16 fins: three in series, weight 2
Nleg1bu2 l1bup_x2 i1_b l1bup_x1 vdd pmos_rvt l=20n nfin=16 $ series stack
Nleg1bu3 leg1b_up_b leg1b_down l1bup_x2 vdd pmos_rvt l=20n nfin=16 $ series stack, interlock
Nleg1bu4 leg1b_up_b fire_b_dd vss vss nmos_rvt l=20n nfin=6 $ parallel pull-down
Nleg1bu5 leg1b_up_b i1_b vss vss nmos_rvt l=20n nfin=1 $ static, minimum
Nleg1bu6 leg1b_up_b leg1b_down vss vss nmos_slvt l=20n nfin=6 $ SLVT: holds until the low side is off
Nleg1bu7 leg1b_up leg1b_up_b vss vss nmos_rvt l=20n nfin=10 $ 10 fins: turns the high side on
Nleg1bu8 leg1b_up leg1b_up_b vdd vdd pmos_rvt l=20n nfin=16 $ 16 fins: turns the high side off
Nleg1bd1 l1bdn_x1 fire_b_bb vss vss nmos_rvt l=20n nfin=5 $ 5 fins: two in series, weight 2, sets the trailing edge
Nleg1bd2 leg1b_down_b leg1b_up l1bdn_x1 vss nmos_rvt l=20n nfin=5 $ series stack, interlock
Nleg1bd3 leg1b_down_b fire_b_bb vdd vdd pmos_rvt l=20n nfin=6 $ parallel pull-up
Nleg1bd4 leg1b_down_b leg1b_up vdd vdd pmos_slvt l=20n nfin=6 $ SLVT: holds until the high side is off
Nleg1bd5 leg1b_down leg1b_down_b vss vss nmos_rvt l=20n nfin=16 $ 16 fins: turns the low side off
Nleg1bd6 leg1b_down leg1b_down_b vdd vdd pmos_rvt l=20n nfin=8 $ 8 fins: turns the low side on
Nleg1bhi coil_b leg1b_up vdd vdd pmos_lvt l=20n nfin=120 $ 120 fins LVT: weight 2 of the high side
Nleg1blo coil_b leg1b_down vss vss nmos_lvt l=20n nfin=88 $ 88 fins LVT: weight 2 of the low side

* leg 2 side A
Nleg2au1 l2aup_x1 fire_a_dd vdd vdd pmos_rvt l=20n nfin=32 $ 32 fins: three in series, weight 4
Nleg2au2 l2aup_x2 i2_b l2aup_x1 vdd pmos_rvt l=20n nfin=32 $ series stack
Nleg2au3 leg2a_up_b leg2a_down l2aup_x2 vdd pmos_rvt l=20n nfin=32 $ series stack, interlock
Nleg2au4 leg2a_up_b fire_a_dd vss vss nmos_rvt l=20n nfin=12 $ parallel pull-down
Nleg2au5 leg2a_up_b i2_b vss vss nmos_rvt l=20n nfin=1 $ static, minimum
Nleg2au6 leg2a_up_b leg2a_down vss vss nmos_slvt l=20n nfin=12 $ SLVT: holds until the low side is off
Nleg2au7 leg2a_up leg2a_up_b vss vss nmos_rvt l=20n nfin=20 $ 20 fins: turns the high side on
Nleg2au8 leg2a_up leg2a_up_b vdd vdd pmos_rvt l=20n nfin=32 $ 32 fins: turns the high side off
Nleg2ad1 l2adn_x1 fire_a_bb vss vss nmos_rvt l=20n nfin=11 $ 11 fins: two in series, weight 4, sets the trailing edge
Nleg2ad2 leg2a_down_b leg2a_up l2adn_x1 vss nmos_rvt l=20n nfin=11 $ series stack, interlock
Nleg2ad3 leg2a_down_b fire_a_bb vdd vdd pmos_rvt l=20n nfin=12 $ parallel pull-up
Nleg2ad4 leg2a_down_b leg2a_up vdd vdd pmos_slvt l=20n nfin=12 $ SLVT: holds until the high side is off
Nleg2ad5 leg2a_down leg2a_down_b vss vss nmos_rvt l=20n nfin=32 $ 32 fins: turns the low side off
Nleg2ad6 leg2a_down leg2a_down_b vdd vdd pmos_rvt l=20n nfin=16 $ 16 fins: turns the low side on
Nleg2ahi coil_a leg2a_up vdd vdd pmos_lvt l=20n nfin=240 $ 240 fins LVT: weight 4 of the high side
Nleg2alo coil_a leg2a_down vss vss nmos_lvt l=20n nfin=176 $ 176 fins LVT: weight 4 of the low side
* leg 2 side B
Nleg2bu1 l2bup_x1 fire_b_dd vdd vdd pmos_rvt l=20n nfin=32 $ 32 fins: three in series, weight 4
Nleg2bu2 l2bup_x2 i2_b l2bup_x1 vdd pmos_rvt l=20n nfin=32 $ series stack
Nleg2bu3 leg2b_up_b leg2b_down l2bup_x2 vdd pmos_rvt l=20n nfin=32 $ series stack, interlock
Nleg2bu4 leg2b_up_b fire_b_dd vss vss nmos_rvt l=20n nfin=12 $ parallel pull-down
Nleg2bu5 leg2b_up_b i2_b vss vss nmos_rvt l=20n nfin=1 $ static, minimum
Nleg2bu6 leg2b_up_b leg2b_down vss vss nmos_slvt l=20n nfin=12 $ SLVT: holds until the low side is off
Nleg2bu7 leg2b_up leg2b_up_b vss vss nmos_rvt l=20n nfin=20 $ 20 fins: turns the high side on
Nleg2bu8 leg2b_up leg2b_up_b vdd vdd pmos_rvt l=20n nfin=32 $ 32 fins: turns the high side off
Nleg2bd1 l2bdn_x1 fire_b_bb vss vss nmos_rvt l=20n nfin=11 $ 11 fins: two in series, weight 4, sets the trailing edge
Nleg2bd2 leg2b_down_b leg2b_up l2bdn_x1 vss nmos_rvt l=20n nfin=11 $ series stack, interlock
Nleg2bd3 leg2b_down_b fire_b_bb vdd vdd pmos_rvt l=20n nfin=12 $ parallel pull-up
Nleg2bd4 leg2b_down_b leg2b_up vdd vdd pmos_slvt l=20n nfin=12 $ SLVT: holds until the high side is off
Nleg2bd5 leg2b_down leg2b_down_b vss vss nmos_rvt l=20n nfin=32 $ 32 fins: turns the low side off
Nleg2bd6 leg2b_down leg2b_down_b vdd vdd pmos_rvt l=20n nfin=16 $ 16 fins: turns the low side on
Nleg2bhi coil_b leg2b_up vdd vdd pmos_lvt l=20n nfin=240 $ 240 fins LVT: weight 4 of the high side
Nleg2blo coil_b leg2b_down vss vss nmos_lvt l=20n nfin=176 $ 176 fins LVT: weight 4 of the low side

* leg 3 side A
Nleg3au1 l3aup_x1 fire_a_dd vdd vdd pmos_rvt l=20n nfin=64 $ 64 fins: three in series, weight 8
Nleg3au2 l3aup_x2 i3_b l3aup_x1 vdd pmos_rvt l=20n nfin=64 $ series stack
Nleg3au3 leg3a_up_b leg3a_down l3aup_x2 vdd pmos_rvt l=20n nfin=64 $ series stack, interlock
Nleg3au4 leg3a_up_b fire_a_dd vss vss nmos_rvt l=20n nfin=24 $ parallel pull-down
Nleg3au5 leg3a_up_b i3_b vss vss nmos_rvt l=20n nfin=1 $ static, minimum
Nleg3au6 leg3a_up_b leg3a_down vss vss nmos_slvt l=20n nfin=24 $ SLVT: holds until the low side is off
Nleg3au7 leg3a_up leg3a_up_b vss vss nmos_rvt l=20n nfin=40 $ 40 fins: turns the high side on
Nleg3au8 leg3a_up leg3a_up_b vdd vdd pmos_rvt l=20n nfin=64 $ 64 fins: turns the high side off
Nleg3ad1 l3adn_x1 fire_a_bb vss vss nmos_rvt l=20n nfin=21 $ 21 fins: two in series, weight 8, sets the trailing edge
Nleg3ad2 leg3a_down_b leg3a_up l3adn_x1 vss nmos_rvt l=20n nfin=21 $ series stack, interlock
Nleg3ad3 leg3a_down_b fire_a_bb vdd vdd pmos_rvt l=20n nfin=24 $ parallel pull-up
Nleg3ad4 leg3a_down_b leg3a_up vdd vdd pmos_slvt l=20n nfin=24 $ SLVT: holds until the high side is off
Nleg3ad5 leg3a_down leg3a_down_b vss vss nmos_rvt l=20n nfin=64 $ 64 fins: turns the low side off
Nleg3ad6 leg3a_down leg3a_down_b vdd vdd pmos_rvt l=20n nfin=32 $ 32 fins: turns the low side on
Nleg3ahi coil_a leg3a_up vdd vdd pmos_lvt l=20n nfin=480 $ 480 fins LVT: weight 8 of the high side
Nleg3alo coil_a leg3a_down vss vss nmos_lvt l=20n nfin=352 $ 352 fins LVT: weight 8 of the low side
* leg 3 side B
Nleg3bu1 l3bup_x1 fire_b_dd vdd vdd pmos_rvt l=20n nfin=64 $ 64 fins: three in series, weight 8
Nleg3bu2 l3bup_x2 i3_b l3bup_x1 vdd pmos_rvt l=20n nfin=64 $ series stack
Nleg3bu3 leg3b_up_b leg3b_down l3bup_x2 vdd pmos_rvt l=20n nfin=64 $ series stack, interlock
Nleg3bu4 leg3b_up_b fire_b_dd vss vss nmos_rvt l=20n nfin=24 $ parallel pull-down
Nleg3bu5 leg3b_up_b i3_b vss vss nmos_rvt l=20n nfin=1 $ static, minimum
Nleg3bu6 leg3b_up_b leg3b_down vss vss nmos_slvt l=20n nfin=24 $ SLVT: holds until the low side is off
Nleg3bu7 leg3b_up leg3b_up_b vss vss nmos_rvt l=20n nfin=40 $ 40 fins: turns the high side on
Nleg3bu8 leg3b_up leg3b_up_b vdd vdd pmos_rvt l=20n nfin=64 $ 64 fins: turns the high side off
Nleg3bd1 l3bdn_x1 fire_b_bb vss vss nmos_rvt l=20n nfin=21 $ 21 fins: two in series, weight 8, sets the trailing edge
Nleg3bd2 leg3b_down_b leg3b_up l3bdn_x1 vss nmos_rvt l=20n nfin=21 $ series stack, interlock
Nleg3bd3 leg3b_down_b fire_b_bb vdd vdd pmos_rvt l=20n nfin=24 $ parallel pull-up
Nleg3bd4 leg3b_down_b leg3b_up vdd vdd pmos_slvt l=20n nfin=24 $ SLVT: holds until the high side is off
Nleg3bd5 leg3b_down leg3b_down_b vss vss nmos_rvt l=20n nfin=64 $ 64 fins: turns the low side off
Nleg3bd6 leg3b_down leg3b_down_b vdd vdd pmos_rvt l=20n nfin=32 $ 32 fins: turns the low side on
Nleg3bhi coil_b leg3b_up vdd vdd pmos_lvt l=20n nfin=480 $ 480 fins LVT: weight 8 of the high side
Nleg3blo coil_b leg3b_down vss vss nmos_lvt l=20n nfin=352 $ 352 fins LVT: weight 8 of the low side

* kick cancellers
* The low-side gates keep falling after the low sides let go, and their overlap charge (about
* 7 fF of gate) pulled the floating terminal down until the high side conducted, which put
* 0.25 to 0.46 mA the wrong way into the coil ahead of each pulse. A PMOS with source and
* drain on the terminal takes the opposite charge from a gate that rises as leg 3's low-side
* gate falls. Its pull-down pair lets go on the fire line two stages earlier, so the pull-up
* meets no fight, and pulls the gate back down once the low side is on again.
Ncancelap cancel_a leg3a_down vdd vdd pmos_slvt l=20n nfin=128 $ 128 fins SLVT: rises with the tail of the low-side gate's fall
Ncancelan1 cancel_a fire_a_bb cancel_a_x vss nmos_slvt l=20n nfin=16 $ 16 fins: resets within a UI at ss
Ncancelan2 cancel_a_x leg3a_down vss vss nmos_slvt l=20n nfin=16 $ series pair
Ndummya coil_a cancel_a coil_a vdd pmos_lvt l=20n nfin=288 $ 288 fins: overlap charge of the low sides' swing after they let go
Ncancelbp cancel_b leg3b_down vdd vdd pmos_slvt l=20n nfin=128 $ 128 fins SLVT: rises with the tail of the low-side gate's fall
Ncancelbn1 cancel_b fire_b_bb cancel_b_x vss nmos_slvt l=20n nfin=16 $ 16 fins: resets within a UI at ss
Ncancelbn2 cancel_b_x leg3b_down vss vss nmos_slvt l=20n nfin=16 $ series pair
Ndummyb coil_b cancel_b coil_b vdd pmos_lvt l=20n nfin=288 $ 288 fins: overlap charge of the low sides' swing after they let go

* wire loads
Cw_strobe_d1 strobe_d1 vss {cwire}
Cw_strobe_d2 strobe_d2 vss {cwire}
Cw_held held vss {cwire}
Cw_held_b held_b vss {cwire}
Cw_fire_a_b fire_a_b vss {cwire}
Cw_gate_a_x gate_a_x vss {cwire}
Cw_fire_b_b fire_b_b vss {cwire}
Cw_gate_b_x gate_b_x vss {cwire}
Cw_fire_a fire_a vss {cwire}
Cw_fire_a_bb fire_a_bb vss {cwire}
Cw_fire_a_d fire_a_d vss {cwire}
Cw_fire_a_dd fire_a_dd vss {cwire}
Cw_fire_b fire_b vss {cwire}
Cw_fire_b_bb fire_b_bb vss {cwire}
Cw_fire_b_d fire_b_d vss {cwire}
Cw_fire_b_dd fire_b_dd vss {cwire}
Cw_i0_b i0_b vss {cwire}
Cw_i1_b i1_b vss {cwire}
Cw_i2_b i2_b vss {cwire}
Cw_i3_b i3_b vss {cwire}
Cw_l0aup_x1 l0aup_x1 vss {cwire}
Cw_l0aup_x2 l0aup_x2 vss {cwire}
Cw_leg0a_up_b leg0a_up_b vss {cwire}
Cw_leg0a_up leg0a_up vss {cwire}
Cw_l0adn_x1 l0adn_x1 vss {cwire}
Cw_leg0a_down_b leg0a_down_b vss {cwire}
Cw_leg0a_down leg0a_down vss {cwire}
Cw_l0bup_x1 l0bup_x1 vss {cwire}
Cw_l0bup_x2 l0bup_x2 vss {cwire}
Cw_leg0b_up_b leg0b_up_b vss {cwire}
Cw_leg0b_up leg0b_up vss {cwire}
Cw_l0bdn_x1 l0bdn_x1 vss {cwire}
Cw_leg0b_down_b leg0b_down_b vss {cwire}
Cw_leg0b_down leg0b_down vss {cwire}
Cw_l1aup_x1 l1aup_x1 vss {cwire}
Cw_l1aup_x2 l1aup_x2 vss {cwire}
Cw_leg1a_up_b leg1a_up_b vss {cwire}
Cw_leg1a_up leg1a_up vss {cwire}
Cw_l1adn_x1 l1adn_x1 vss {cwire}
Cw_leg1a_down_b leg1a_down_b vss {cwire}
Cw_leg1a_down leg1a_down vss {cwire}
Cw_l1bup_x1 l1bup_x1 vss {cwire}
Cw_l1bup_x2 l1bup_x2 vss {cwire}
Cw_leg1b_up_b leg1b_up_b vss {cwire}
Cw_leg1b_up leg1b_up vss {cwire}
Cw_l1bdn_x1 l1bdn_x1 vss {cwire}
Cw_leg1b_down_b leg1b_down_b vss {cwire}
Cw_leg1b_down leg1b_down vss {cwire}
Cw_l2aup_x1 l2aup_x1 vss {cwire}
Cw_l2aup_x2 l2aup_x2 vss {cwire}
Cw_leg2a_up_b leg2a_up_b vss {cwire}
Cw_leg2a_up leg2a_up vss {cwire}
Cw_l2adn_x1 l2adn_x1 vss {cwire}
Cw_leg2a_down_b leg2a_down_b vss {cwire}
Cw_leg2a_down leg2a_down vss {cwire}
Cw_l2bup_x1 l2bup_x1 vss {cwire}
Cw_l2bup_x2 l2bup_x2 vss {cwire}
Cw_leg2b_up_b leg2b_up_b vss {cwire}
Cw_leg2b_up leg2b_up vss {cwire}
Cw_l2bdn_x1 l2bdn_x1 vss {cwire}
Cw_leg2b_down_b leg2b_down_b vss {cwire}
Cw_leg2b_down leg2b_down vss {cwire}
Cw_l3aup_x1 l3aup_x1 vss {cwire}
Cw_l3aup_x2 l3aup_x2 vss {cwire}
Cw_leg3a_up_b leg3a_up_b vss {cwire}
Cw_leg3a_up leg3a_up vss {cwire}
Cw_l3adn_x1 l3adn_x1 vss {cwire}
Cw_leg3a_down_b leg3a_down_b vss {cwire}
Cw_leg3a_down leg3a_down vss {cwire}
Cw_l3bup_x1 l3bup_x1 vss {cwire}
Cw_l3bup_x2 l3bup_x2 vss {cwire}
Cw_leg3b_up_b leg3b_up_b vss {cwire}
Cw_leg3b_up leg3b_up vss {cwire}
Cw_l3bdn_x1 l3bdn_x1 vss {cwire}
Cw_leg3b_down_b leg3b_down_b vss {cwire}
Cw_leg3b_down leg3b_down vss {cwire}
Cw_cancel_a cancel_a vss {cwire}
Cw_cancel_b cancel_b vss {cwire}
Cw_cancel_a_x cancel_a_x vss {cwire}
Cw_cancel_b_x cancel_b_x vss {cwire}
Cw_coil_a coil_a vss {cwire}
Cw_coil_b coil_b vss {cwire}
.ends coil_driver
