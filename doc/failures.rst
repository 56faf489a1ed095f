Design failures
===============

Each note gives the run that showed the failure, its cause and the fix. Runs
are schematic (transistor) simulations unless a note says otherwise.

Coils
-----

Series resistance above the 35 ohm target
   The coil script gives 41.2 ohm for the starting geometry (square, 30 um,
   four 2 um turns, two on M9/M8 above two on M7/M6). M6 and M7 traces are
   capped at 0.544 um wide, so a 2 um trace is three strips, and every sheet
   resistance is a minimum-width value. Not fixed: the driver was sized for
   41 ohm instead (8.47 mA at ss). A wider lower pair made of more strips
   is the geometry change to try next.

Self-resonance at 25.7 GHz, below the 30 GHz target
   Turn 4 sits under turn 1 with three quarters of the coil voltage across
   an 80 nm gap, and that overlap is most of the 47.6 fF across the coil.
   Not fixed. Winding the lower pair in the upper pair's order, or dropping
   M7 from the lower pair, would cut it. The dielectric and via height are
   assumptions, so the figure is uncertain by about 20 %.

Neumann closed form with a reversed segment
   Coaxial-loop mutuals came out 2 to 15 % above the elliptic-integral
   result. The closed form for opposed parallel segments swapped the second
   segment's end points. With the swap removed the three spacings agree
   within 0.1 %.

Polygon self inductance grew with the side count
   A 128-sided loop came out 16 % above the round-loop formula because
   neighbouring segments shorter than the GMD were coupled as bare
   filaments. The self term is now the mutual inductance between the loop
   and a copy moved by the GMD, within 0.1 % at 64 to 256 sides.

Transmitter
-----------

Strobe width alternated between slots
   Building the strobe from two AOI22 gates sent each phase edge through a
   different series device, so one slot in four was 6 ps narrower and its
   coil pulse fell to 5.4 mA (tx_lane_prbs at tt). Every phase now has its
   own inverter chain and each slot's pulse runs from ph_k at a lead tap to
   ph_k+2 at a trail tap, so the widths agree within 1 ps.

Floating MOS-cap loads stopped the operating point
   Width loads built as a switch in series with a gate capacitor left the
   capacitor node floating. The loads now switch by their channel, with
   the gate on the delay node and source and drain on the code line.

Width code moved the width by 3 ps instead of 30
   An NMOS gate load slows only a falling edge through mid-supply, and the
   first trail loads sat where the pulse-ending edge rose. Moving the loads
   to nodes whose relevant edge falls gives 22, 32, 41 and 51 ps at tt.

Shortest strobe swallowed by the predriver
   The predriver's skew absorbed a 22 ps strobe, so width code 0 gave
   1.2 mA at tt and nothing at ff, while codes 10 and 11 overlapped the next
   bit at ss. The strobe now runs from ph_k at a lead tap to the same edge a
   few stages later, and the width loads sit on one 1-fin stage. Every code
   is usable at every corner in ``pulse`` (29 to 41 ps at tt, 42 to 56 ps at
   ss, 21 to 32 ps at ff).

Strobe fall reached the next bit's data at ss
   At ss the strobe's fall came 2.2 ps after the next data edge. The driver
   now holds its data in a latch that is transparent while the strobe is
   low. A first latch with a 2-fin pass gate reached only mid-supply before
   the strobe rose at ss and was kicked to the wrong value; a 4-fin pass
   gate on a faster clock fixed it. ``pulse`` gives 28.7 ps of hold at the
   latch at ss.

Predriver conducted from supply to ground
   Both devices of a side carried 3.4 mA at turn-on and 7.1 mA at turn-off,
   though the comments said the predriver broke before it made. Each side is
   now interlocked by an SLVT sense device on the other gate (an RVT sense
   still let 3.0 mA through at tt). The first interlock put the low side's
   turn-off into the high side's turn-on path and swallowed a 32 ps strobe
   (0.27 mA at tt). The high sides now fire two stages after the low sides.
   The worst leg carries 0.07 mA through both devices at once.

Strobe ahead of the data at ss
   With an unloaded lead tap the strobe rose 38 ps after ph_k at ss, before
   the data at 45 ps, so the latch held the previous bit. A fixed 32-fin
   MOS load on a centring stage keeps the strobe 42 to 49 ps behind the data.

Coil flyback in the bridge's dead time at ff
   The interlock's dead time leaves the coil current no path for a few
   picoseconds, which drives coil_a to -0.45 V at ff. At a 2 ps step this
   stopped the pulse bench with "timestep too small", so the benches that
   hold the driver take a 1 ps step at ff.

Bridge above 30 ohm at ss
   Unit legs of 44 and 32 fins measured 36.4 ohm at ss and gave 7.66 mA
   into the 41 ohm coil. Legs of 56 and 40 fins give 27.7 ohm and 8.47 mA
   at ss.

Operating point failed at ff
   Clock-gated keepers in the flip-flops left stack nodes without a DC path
   at -40 C. The keepers became plain feedback inverters, and every deck
   that holds these blocks sets ``rshunt=1e9`` (1 Gohm from each node to
   ground).

Coil-terminal current showed false dips
   A sense source at coil_a also carries the coil's terminal capacitors,
   which rang with the bridge and made a 4 ps pulse width. The TX benches
   measure the inductor's own current.

TX operating point not unique at ss
   The victim-timing run of the TX at ss found no operating point once the
   driver kept every low side on between pulses. The 8:4 serialiser's eight
   slave latches hold while ck is low at the first point, so the operating
   point has many solutions. A DC sweep of the TX supply showed all eight
   flipping at 0.25 V, where source stepping failed. The timing deck now
   starts the word register on ones with ``.ic``, and every deck that holds
   a TX lets its supply rise from zero over 100 ps. The register must start
   on ones: started on zeros, the marker's first bit was the first side-A
   pulse since power-up, which at ff comes about 12 ps late at 7.9 mA.

Slots landed at different times
   The strobe merged the four slot pulses in a NAND4, and the end of each
   pulse came through a different position of its four-high stack. The
   pulse bench's slot run put the coil-pulse centres 147.1, 149.4, 150.8
   and 151.3 ps after their slot starts at tt (4.2 ps apart, in stack
   order). The merge is now a tree of two-input gates, and each series pair
   is built twice with its inputs in opposite order, so every slot passes
   the same positions, and the spread is now 0.031 ps at tt, 0.029 ps at ss
   and 0.022 ps at ff. The tree added two stages, so the centring load went
   from 32 to 24 fins, which keeps the setup at the latch at tt (24.0 ps,
   23.7 ps before). The 4:1 serialiser's own NAND4 makes its data edges
   depend on the slot too (37 to 46 ps after the slot start at ss), but the
   data settles at the latch at least 15 ps before the strobe rises at
   every corner, and the pulse centres show no trace of it, so the
   serialiser was left as it was.

Driver kicked the coil ahead of each pulse
   When a side fires, its low-side gates keep falling after the low sides
   have let go, and their overlap charge pulls the floating terminal down
   until the high side conducts. On isolated strobes the coil carried 0.33
   mA (tt), 0.25 mA (ss) and 0.46 mA (ff) the wrong way ahead of each
   pulse, the same at drive 15, 7 and 1. Each terminal now has a PMOS whose
   source and drain sit on the terminal and whose gate rises as leg 3's
   low-side gate falls. A first version driven by an LVT inverter on that
   gate landed its charge about 3 ps late and left 0.11 mA at tt and 0.12
   mA at ff (isolated strobes, 2 ps steps). An SLVT pull-up with a 1-fin
   pull-down met the limit on isolated strobes, but in the slot run at ss
   its gate still sat at 0.4 V 80 ps after the low side came back on, so
   the same side firing again two UI later would have had under half the
   swing. A pull-down pair of 8-fin RVT devices on the fire line and the
   low-side gate, which lets go before the gate falls, took 70 ps. With
   16-fin SLVT devices it resets within 35 ps at ss. The pulse bench now
   gives 0.072 mA (tt), 0.058 mA (ss) and 0.079 mA (ff), the largest of
   drive 15 on the long stack and drive 7 on the short one. What is left is
   a dip of the first 3 to 5 ps, before the PMOS's charge lands.

Receiver front end
------------------

Slicer hysteresis from the output latch load
   A NAND SR latch straight on the StrongARM nodes loaded the node that
   repeated the last decision more, and the trim bench found +-17.6 mV of
   hysteresis at tt. An inverter on each latch node and a NOR latch behind
   them brought it under the 1 mV resolution of the ramp.

Trim steps differed between the two signs
   A weakly driven sign switch was kicked by the integration edge, so
   negative codes stepped 4.6 to 6.2 mV against 3.4 mV. Both switch gates
   are now driven by inverters and held by 5 fF, and the signs agree within
   0.5 mV.

Trim pair made the offset larger than its range
   With the trim pair twice the input pair, 12 mV a device gave about 38 mV
   of untrimmed sigma against +-80 mV of range. A trim pair half the input
   pair on the shared tail then gave 1.1 mV steps and +-35 mV, because the
   tail precharges above the trim gates and the pair conducted only late in
   each decision. Raising the gates to 0.45 to 0.68 V gave +-212 mV but
   steps of up to 9 mV. The trim pair now has its own clocked 4-fin tail
   (2 fins saturated the range at 76 mV) and the gate tops out at 0.675 of
   the supply (0.70 gave a 3.92 mV step). ``offset`` gives an untrimmed
   sigma of 18.8 to 20.8 mV and at least 89 mV of range.

Offset residual at ff read 12.4 mV at a 3 ps step
   The first ``offset`` run at ff took a 3 ps step, because 4 ps stopped
   during a slicer's regeneration, and its worst seed left 12.4 mV after
   calibration. At 2 and 1.5 ps the same seed's untrimmed offset agreed
   within 0.1 mV and 12 mV lower, so the step was at fault. Holding the
   slicer inputs at the common mode in cal (three versions) only moved the
   residual to 9.4 mV at 3 ps. ff now runs at 2 ps and gives 6.2 mV.

Preamp multiplied its own mismatch
   The coil ties the two inverter gates together at DC, so in the
   front-end noise runs at ss the old preamp left 141 mV across its outputs
   on one of 8 seeds, and a die with 3 sigma of mismatch kept 75 % of its
   gain with 222 mV of output offset. Each gate is now fed through its own
   100 fF cap and biased from its own output through 100 kOhm, so the
   smallest seed keeps 98.4 % and the 3 sigma die 99.5 %. The caps left the
   coil with no DC level, so the 500 ohm damping became two 250 ohm halves to
   ground. Their Miller load costs 5 to 7 % of the gain.

Front-end noise above the plan's figure
   On the script's coil from 0.1 to 100 GHz the front end gives 5.1 mV rms at
   the slicer input at ss (3.5 mV in the plan's figure, which came from the
   stand-in coil). The ac_couple isolation gates give about 45 % of the noise
   power, as much as the preamp, mostly above 30 GHz. Not fixed: wider gates
   would lower it and load the slicer inputs more.

Receive coil rang through the UI
   Without input damping the receive coil and its capacitance formed a tank
   near 55 GHz, and rx_front_pulse at tt saw +-340 mV of ringing and 130
   errors in 130 bits. 500 ohm across the preamp inputs and 1 fF across its
   outputs damp it.

Calibration mute left 39 mV of data on the slicers
   Shorting gates alone are no short against 20 fF at 25 GHz, and the pulse
   bench at ff with cal asserted still showed 39 mV. Series isolation gates
   that open in cal were added between the caps and the slicer inputs, with
   the 50 kOhm bias on the cap side. The residue is now 0.27 mV at most.

Coupling loss with the bias behind the isolation gates
   With the 50 kOhm bias on the slicer side the gates formed a divider with
   it, for 10 % loss at ss. The bias moved to the cap side and a 500 kOhm
   hold went on the slicer side, for 3.9 % loss.

Receive clocking
----------------

Switched unit load left a floating node
   A series switch into a gate capacitor floated when off. Each unit load is
   now a 6-fin NMOS with its gate on the stage node and its source and drain
   driven by its own decoder inverter.

Delay steps of up to 6 ps at the row changes
   A sweep of all 128 codes at ss gave 5.4 and 6.3 ps steps at codes 16 and
   32 and a -0.39 ps step at code 112, because the drive holding the off
   loads changed with the row lines. Each load now has its own gate and
   inverter, so every off load sees the same drive. Steps at codes 16 and 32
   fell to 1.08 and 1.23 ps at ss. The whole sweep has not been repeated on
   this decoder.

Demux capture edge too close to the even lane's data
   With a ripple divider ck4 rose 70 ps after ck and left 16 ps before the
   even lane's taps changed. The divide by 4 is now a Johnson counter
   clocked by ck, and the smallest window in dl_demux is 40 ps at tt, 32 ps
   at ss and 30 ps at ff.

Coupling caps starved the limiter's gain stages
   20 fF coupling caps between small self-biased stages gave a gain near 1
   at 10 GHz. The caps are 4 fF against 4+4-fin SLVT stages.

Limiter hysteresis twice the design value
   ck and ckb kick both summing nodes, so the differential threshold was
   twice the single-ended estimate and the limiter missed trailing lobes at
   ss. The feedback capacitor went from 0.048 to 0.018 fF.

Capacitive hysteresis decayed between edges
   The kick on the AC-coupled first stage decayed with its 1 ns self-bias, so
   the threshold fell to +-1.5 mV after an idle period. A 40 Mohm resistor
   beside each feedback capacitor and a DC-coupled second stage keep +-4 mV
   after 3 ns idle at ss.

Clock buffer too weak for the wire
   A 48-fin final stage gave a 52 ps far-end rise at ss. The final stage is
   now 168 and 128 fins, for 17.7 ps at ss in clk_chain.

Limiter outputs stuck high
   With the hysteresis fed back from ck and ckb, the common-mode loop of the
   self-biased stages was positive as well as the differential one, and
   with only noise at the input both outputs stuck high. The feedback now
   comes from the latch nodes, crossed over, so the common-mode loop is
   negative.

Limiter hysteresis fell with idle time
   At ss the hysteresis read 2.75 mV and fell to 1.75 mV after 20 ns idle.
   The feedback capacitor went from 0.018 to 0.026 fF and its resistor from
   40 to 28 Mohm, for +-3.9 mV at tt and +-4.1 mV at ss and ff 3 ns after the
   last edge. It still decays with about 45 ns at ss.

Short-stack ring flipped the limiter
   On the short stack with long-stack driver codes the preamp output rings
   to about 45 % of the trailing lobe 20 ps after it (17 % on the long
   stack), and ``clockrx`` counted extra edges. A 28 ps filter ahead of the
   squaring stage removed them but added +-20 ps of jitter, and a 5 fF input
   cap fixed tt but let the long stack's 50 mV lobes jitter at ss. The
   distance mode's short-stack codes lower the drive, and with drive 1 one
   leg alone held the coil between pulses, which left it under-damped.

Clock receiver found no operating point with mismatch at ss
   With the limiter's mismatch the seeded ``clockrx`` runs produced NaN at
   every node. The word-clock dividers' TSPC nodes are set only by leakage
   once mismatch moves the clock levels. The bench holds those nodes with
   ``.ic`` and sets the other receiver nodes from a seedless run.

Demux lost its operating point without keepers
   The demux flops are dynamic, and with the clocks stopped their nodes
   float, so the demux bench found no operating point at ss. The demux and
   overload benches ramp the digital supply from zero, and the whole lane
   runs with 100 Mohm node shunts instead of 1 Gohm.

Demux capture edge too early
   The first demux without keepers captured 10 ps after ck4, for a 21.9 ps
   window at tt. A chain of alternating 1-fin and 8-fin SLVT inverters puts
   the capture about 64 ps after ck4 and slows only 1.31 times from tt to
   ss, so it tracks the data. ``demux`` gives at least 36.3 ps at every
   corner.

Dummy input stages ran away at ss
   The lane hangs seven delay-line input stages on each half of the clock
   wire. With only their wire load the outputs ran to 1e44 V at ss and the
   operating point failed. Each now drives 3 fF, about the first node of its
   own line.

Coil ringing toggled the limiter at ff
   The receive coil rang near 70 GHz after each current edge and the
   limiter switched on every ring (40 edges in ten periods). A 1.5 kOhm and
   3 fF low-pass ahead of each coupling capacitor removes the ring.

No operating point for the clock chain
   Self-biased nodes and TSPC toggle nodes have no firm DC solution. The
   block benches ramp the supplies with the slow nodes set to mid-supply,
   and the lane sets ``rshunt=1e9``, with which ngspice's gmin stepping
   finds the operating point.

Even demux lost one bit in eight at the first delay code
   The first whole lane at tt (delay code 26, ``lane``) gave 32 errors in 256
   bits, all on the even slicer's outputs, while the odd demux matched the
   slicer inputs bit for bit. A scan of the sampling phase on the same run
   showed why: the even slicer's clock sat 8 ps later on its lobe than the
   odd one's, because ckb rises 94 ps after ck and the forwarded clock's
   periods alternate 196 and 204 ps (the TX slots differ by up to 4.5 ps).
   At code 26 the even samples were 0 to 4 ps from the lobe's falling edge.
   The bench code moved earlier by about 10 ps, between the two slicers'
   peaks. The skew itself is not fixed and eats into the margin of every
   lane.

Sampling point walks off the lobe when the receive supply moves
   ``drift_supply`` at tt trained the sampling point at 0.735 V and then
   ran the receivers at 0.665 V. The clock-only path grew by 64.6 ps, most
   of it in the delay line (369 ps at code 40, 16 % slower), and the slicer
   ended up on the next bit's leading lobe. Not fixed. The plan counted 100
   to 200 ps for the whole clock-only path, and the delay line's insertion
   delay must come down before a mission-mode margin check can hold the
   lane between checks.

Replica ring lost its operating point at 125 C
   A divide-by-8 of three TSPC toggles has dynamic nodes that float while
   the ring is held, and ``drift`` found no operating point at 125 C. The
   ring divides by 4 with two toggles.

Drift bench timed the limiter from a fresh state
   One lobe from the operating point gave a limiter delay 14 ps short,
   because the hysteresis had no state yet. The bench sets the limiter's
   state with ``.ic`` (``.nodeset`` did not hold it at 0.735 V) and times
   the second of two lobes.

Extra clock edges at ff on the short stack
   ``clockrx`` at ff counted 12 extra edges, all on the short stack (seeds
   13, 14 and 16). At ff the driver terminal that is about to fire dips by
   about 40 mV for 15 ps just ahead of every pulse. On the short stack this
   put a 35 to 40 mV lobe at the preamp output in the gap between two
   same-sign lobes, with the sign of the coming decision, and it beat the
   +-4 mV hysteresis while the preamp's baseline was still settling. With
   the dip removed from the replayed drive, seed 13 ran clean. The limiter's
   input resistors went from 1.5 kOhm to 500 Ohm, the hysteresis from 4 to
   11 mV (Cf 0.065 fF, Rf 11.2 MOhm, the same time constant) and the clock
   lane's short-stack drive code from 3 to 7. The three corners then showed
   no extra edge over 32 seeds. The window is narrow: at 8.7 mV seed 13 at
   ff fails again, and at 12.8 mV the long stack at ss misses lobes. The
   dip belongs to the coil driver and is not fixed there yet.

Duty-cycle error of 22 ps at ss
   At drive code 3 the short stack's trailing lobes at ss reached only
   42 mV at the preamp output (26 mV after the limiter's input filter),
   beside leading lobes of -75 and +44 mV. The limiter resolved them late
   or switched on the next lobe, 60 to 70 ps on. Code 7 brought the short
   stack to 6 ps or less, but the larger hysteresis now makes the long
   stack at ss switch late in some half periods (26.6 ps, seed 20). No
   limiter setting was found that helps both stacks.

Skew trim short of +12 ps, and over 2 ps a step at ss
   The trim's NMOS halves were 3, 7, 14 and 28 fins, so the carry steps were
   uneven, and the unit was small. The units are now exactly binary, 9 PMOS
   and 4 NMOS fins, and the trim spans at least -15 and +12.6 ps at every
   corner. Its largest step at ss is still 2.21 ps, because the PMOS half's
   step falls by about 20 % across the trim at ss. Eleven splits of PMOS and
   NMOS fins and two threshold flavours were tried in short decks: every
   split that keeps +12 ps at ff steps more than 2 ps at ss (8/4: 2.10 ps,
   9/4: 2.21 ps, lvt: 2.00 ps but 10.8 ps at ff). Not fixed.

Skew trim lost its binary weights on the register outputs
   When the unit loads' hold inverters were removed, so that the active-low
   enables drive the loads' source and drain directly, the trim's buffers
   were removed the same way at first, with k0 to k3 driving the pmos halves
   of bits 0 to 2 and the nmos half of bit 3. ``delay`` at ss then gave skew
   steps from 0.29 to 2.46 ps (1.69 to 2.21 ps before) and +14.3 ps at +7.
   Each bit's buffer has fins in proportion to its loads, so it holds the
   node under each half in proportion to the weight. The 1 kOhm register
   output holds every bit alike, and the small bits gained most. Every trim
   bit keeps its inverter and buffer, and ``delay`` gives 1.69 to 2.20 ps at
   ss again.

Replica ring off by 16 % at code 0
   The clock-only path's supply sensitivity falls with the code (8.4 % at
   code 0, 6.3 % at code 127 for 0.735 to 0.665 V), because the switched
   loads are less supply-sensitive than the stages. The tracking rule scales
   K plus the code by one ratio, so no ring can be within 10 % at both ends.
   The ring with four of eight loads on sat near the code-127 end (-16 %
   at code 0). With three loads on at odd stages and four at even ones it
   sits midway (-13.9 % and +13.6 %), and ``drift_tracked_ps`` fell from 3.83
   to 3.02 ps. Reaching 10 % needs the rule to scale K and the code apart.

Capacitive hysteresis replaced by a ratio
   The hysteresis of the first trained lane came from a 65 aF capacitor
   and an 11.2 Mohm resistor, decayed after each edge and worked only
   between about 10 and 12 mV. The limiter now has four AC-coupled
   self-biased gain stages (a 6-fin LVT inverter on a 2-fin diode load,
   2 Mohm biases) ahead of a DC-coupled latch comparator whose latch
   against its input inverters sets the hysteresis. The threshold code
   switches RVT channels across stage 4's outputs, which lower its gain.
   The same threshold then reads within 1 mV at 100 ps, 3 ns and 100 ns
   after an edge in every seed of ``clockrx``.

Clock ring toggled the limiter at ff with the neighbours switching
   With both neighbouring data lanes switching on the clock coil,
   ``clockrx`` counted 359 extra edges over 28 seeds at ff on the ratio-set
   limiter (4/4 latch, 20.3 mV at ff) and 6 at tt, and the model's long
   stack at ff lost clock detect: its limiter toggled about 30 ps after
   trailing lobes, and with the neighbours' coupling set to zero it kept
   the clock and trained. The
   receive coil rings at its 26 GHz self-resonance, and the ring's first
   swing after a trailing lobe (53 mV at the preamp output at ff, 26 % of
   the lobe) and the neighbours' share of it cleared the threshold after
   the limiter's band. A threshold that clears that swing at ff is more
   than the lobes allow at ss, where they are 2.6 times smaller, so the
   clock lane has its own coil termination (``clock_term``). Over 10 seeds
   at ff, 600 ohm left 2 extra edges and 400 ohm none, but 400 ohm took the
   ss lobes' margin over the threshold from 13.2 to 8.3 mV. With the latch
   ratio at 4/5 (13.2 mV of hysteresis at ss instead of 17.7 mV) 400 ohm
   left 2 extra edges at ff over 10 seeds. 350 ohm gave none over 10 seeds,
   but over all 32 it left 10 at ff and 2 at tt (seed 4 on the long stack),
   with 11.7 mV of lobe over the threshold at ss; 300 ohm still left seed 4
   at tt with 2. 250 ohm left one glitch at ff (seed 12, in the first
   period after the replayed drive starts) with 9.6 mV at ss. The
   termination is 200 ohm, which gave no extra edge over 32 seeds at ff in
   a trial and 8.0 mV of lobe over the threshold at ss (``clockrx``,
   transistors), so the lobe margin at ss stays open.

Hold-off latch without an operating point at ss
   A hold-off was tried as the third way to keep the ring off: for a delay
   after each decision, a series pair on each side of the latch reinforced
   the new state, timed by an inverter chain or a resistor into an
   inverter's gate. In a deck of opposite lobes 20 to 100 ps apart it
   ignored a 100 mV lobe for 45 ps at ff and 60 ps at tt with a 30 kOhm
   resistor, but ngspice found no operating point at ss for any version
   with the resistor (gmin and source stepping failed, with or without
   KLU and node sets inside the block), and with an inverter chain the
   hold-off spread from 25 ps at ff to 85 ps at ss, past the next trailing
   lobe. It is not in the design.

Tracked drift over 6 ps with the ratio-set limiter
   ``drift`` gives 6.55 ps of tracked move at code 0 when the receive supply
   rises from 0.665 to 0.735 V, against 3.0 ps with the earlier limiter. The
   clock-only path at code 0 moves 23.0 ps (8.7 %) there while the replica
   ring moves 6.7 %, so the rule corrects about three quarters of the move.
   The likely cause is the limiter's LVT gain stages, whose delay the ring's
   SLVT stages do not copy, but the path has not been timed stage by stage
   to show it. The limiter's latch at 4/4 instead of 4/5 gave the same
   6.55 ps. Not repaired yet.

Bench numerics
--------------

Demux bench stopped at ff on the line without hold inverters
   With the delay line's loads driven straight from the register outputs,
   ``demux`` at ff stopped 40 ps into the first clock edge with "timestep
   too small" at stage 11 of the line, at its 2.5 ps print step. It runs at
   2 ps at ff (73 CPU-seconds) and keeps 2.5 ps at tt and ss.

Limiter threshold run stopped at ff
   ``clockrx`` at ff stopped 10 ps into the threshold run of seed 25 under
   KLU and under the default solver alike. The same deck runs through with
   the gear rule, which is the threshold runs' last fallback; a seed that
   fails all three stops the bench.

Clock-lane run lost its operating point at tt
   With the clock coil's termination and the 4/5 latch ratio, the
   characterisation's clock-lane deck stopped at tt with source stepping
   alone ("trouble with node xclk.xlimiter.zp"). Gmin stepping, or the
   default solver, found the point, so the deck tries those in turn.

An instance line past its 100th word lost its supply
   ngspice turns a word that is also a parameter name (``vdd``) into that
   parameter once an instance line passes its 100th word, and the net is
   left unconnected. The delay line's 127 enables push its supply past that
   point, so the receive level names its supply ``vdd_rx``.

Lane stopped at ff with "timestep too small"
   With a 2 ps print step (which also caps ngspice's internal step) the
   lane at ff stopped between 0.6 and 2.6 ns, with the trapezoidal and the
   gear method and with or without the KLU solver. The coil driver's dead
   time drives a coil terminal to -0.45 V at the fast process, and at a 2 ps
   cap the step that meets that edge cannot recover. Decks that hold the
   driver run at a 1.5 ps cap at the fast process.

Lane and victim timing at ff with the kick cancellers
   Once the coil driver had its kick cancellers, the victim timing deck
   found no operating point at ff (source stepping failed), and the lane
   itself stopped with "timestep too small" at 2.9 ns at the 1.5 ps cap,
   both at the word source ``txd_d0``. The timing deck now lets its TX
   supply rise from zero as the other TX decks do (at tt it gives the same
   phase within 0.05 ps and the same latency), and the lane takes a 1 ps
   cap at ff, about 35 CPU-minutes. A 1.5 ps cap with 100 Mohm node shunts
   in the run ran through a 6 ns piece, but the whole lane stopped with it
   at 2.3 ns in the serialiser, so the 1 ps cap stays.

Margin below zero with no bit in error
   The first lane at ss read the slicer input where the slicer's clock
   crosses mid-supply and found -44 mV of margin while every bit came
   through the demultiplexers right. A StrongARM takes its sample a few
   picoseconds after that crossing. The lane now measures the aperture at
   each corner (6 ps at tt, 8 ps at ss and 3 ps at ff in the first runs) and
   reads the slicer input there.

Lane over its CPU cap
   The lane cost about 48 CPU-minutes at tt and 58 at ff. Nine tenths of
   that is device evaluation, about 20 ms a Newton iteration for 1960
   devices, at about 4 iterations a point. Every corner of the bench's PWL
   sources was a breakpoint, after which ngspice cuts the next step to a
   tenth, so the step averaged 1.49 ps under the 2 ps cap. Three attempts:
   behavioural ``pwl(time, ...)`` sources with the same corners and only the
   measured vectors saved, which hold the step at the cap (31.9 CPU-minutes
   at tt, 41.1 at ff, sampling instants within 0.4 ps and the slicer input
   within 2.7 mV of the old deck); a 3 or 4 ps cap at tt, which stopped with
   "timestep too small" at 0.4 to 0.6 ns; looser ``vntol`` and ``abstol``,
   which saved 5 % and were left out. The clock lane's TX without its
   ser8to4 (static 1010 words) saved 2 % and found no operating point at ff.
   At a 2 ps cap over 29 ns the run needs at least 14,500 points. In the
   whole signoff run on a less loaded machine the main run took 19.4
   CPU-minutes at tt, 17.9 at ss and 26.7 at ff (1.5 ps cap), so the
   15-minute cap is out of reach without a larger step or cheaper device
   evaluation. Removing the delay line's 254 hold-inverter devices (1706
   left) cut the first 3 ns at tt from 111 to 97 CPU-seconds, run side by
   side with the old deck, with the same 6,920 Newton iterations. The whole
   main run then took 19.0 CPU-minutes at tt by hand, still over the cap.

Lane found no operating point at ss
   Node sets from a 1 Mohm first solve were far from the real operating
   point in the resistively biased receive stages (limiter inputs at 5 mV
   against 315 mV, slicer common mode at 246 mV against 409 mV, ck and ckb
   both low), and with the transmitters powered neither solver found a
   1 Gohm solution even from close node sets. With 100 Mohm shunts the
   limiter's 120 Mohm bias left stage 2 at 263 mV against its 315 mV trip
   point, which is why the delay line lost the edge. The first solve now
   runs at 1 Gohm itself (default solver, then KLU, then firmer shunts), the
   TX supplies rise from zero and the slicers' output latches start in a
   stated state. Stating the limiter's latch as well stopped the clock for
   45 ns while its bias recovered, so it is left to its own bias.

Extrapolated ss delay code sampled past the lobe
   The ss code 92 was the tt code moved by the tt-to-ff shift the other
   way. At 92 the lane made 120 errors in 248 bits with the lobe passed by
   about 23 ps. The phase scan at ss gives code 71.

Lane compared 248 bits at ss
   The demux words were kept only where a ck4 edge plus half a word fell
   before a fixed window end. At ss the first edge falls late in its word,
   so the 32nd was dropped. The lane now takes the first 32 ck4 edges after
   the window start and only asks that each sample lies inside the run.

Pulse bench stopped at ff and at two crossed corners
   The width run stopped with "timestep too small" at 0.99 ns at ff (the
   coil's flyback at a 2 ps step) and found no operating point at ss
   devices at -40 C and at ss with passives x0.8. It now runs at the fast
   step at ff and its supplies rise from zero, and all four crossed corners
   run through.

Overload check read the previous bit at tt
   The overload bench checked the driver's bits on the coil 9.6 ps after
   the strobe centre, but the coil pulse comes 30 to 75 ps after it, so at
   tt it read the previous bit's tail and reported 137 wrong bits. Each bit
   is now read at the largest coil value within the UI after its strobe.

Behavioural sources ran past their last point
   A B-source ``pwl()`` keeps the last segment's slope after its last
   point. The first breakpoint-free lane deck let its data inputs ramp away
   after the last word, so the TX sent ones and then zeros, and at ff the
   run stopped at ``txd_d0``. Every behavioural source now ends on a flat
   point 1 us after its last corner, and a test checks it.

Kick run stopped at ff
   The pulse bench's run of both drivers on isolated strobes stopped at ff
   with "timestep too small" as a high side turned on, at some strobe
   widths and not at others, with or without the kick cancellers and with
   or without KLU. Gear runs through. At 2 ps gear read the pre-pulse
   current 15 % low at tt, so the run takes 1 ps, which reads 0.071 mA
   where 0.5 ps steps of either method read 0.075 mA.

Pre-pulse current in the data stream read the previous pulse
   At ss the previous pulse's trailing flyback swings the coil current to
   -1.7 mA, and its ring fills most of the gap to the next pulse, so the
   current between two pulses of a stream says more about the previous
   pulse than about the kick. The pulse bench therefore takes the kick on
   strobes three UI apart, from the UI before the firing side's high sides
   start to conduct.

Delay sweep stopped at ff once its breakpoints were gone
   Without breakpoints nothing restarted the trapezoidal rule, and the
   1 kOhm register-output nodes and ``ck_in`` rang from step to step until
   ff stopped with "timestep too small" at ``e14``. The delay decks drive
   ``ck_in`` directly and give each register output 3 fF of wire (delays
   move under 0.01 ps), and a 100 MOhm shunt on every node clears the
   singular hold and trim nodes. Looser tolerances also stopped the ff
   sweep and were taken back.

Delay and drift benches over their CPU cap
   The delay sweep holds each of its 128 codes for a whole clock period, so
   both sampling edges see it, and sits at the 2.5 ps step cap (11,968
   points against a floor of 11,880), with device evaluation 91 % of the
   time. Breakpoint-free sources cut iterations by 20 % (delay) and 15 %
   (drift). A 4 ps cap moved the code-0 delay by 1.7 ps and a 5 ps cap
   failed, gear was 1.2 ps off, and parallel copies of the line cost as
   much as they save. The 3-minute cap needs fewer devices in the sweep or
   another measurement. Once the line lost its 254 hold-inverter devices,
   the sweep took 145 (tt), 136 (ss) and 160 (ff, at 2 ps) CPU-seconds in
   runs by hand, within the cap. The whole signoff run has not repeated it.

Delay sweep stopped at ff on the register-driven loads
   With the unit loads on the register outputs, the ``delay`` sweep at ff
   stopped at its 2.5 ps step with "timestep too small" at 6.9 ns on
   ``eb12``, while stage 12 rose under its enabled loads. The node did not
   ring (its last points moved smoothly by a few mV), and the same deck ran
   through at 2 ps, so the sweep takes the 2 ps house step at ff.

Overload bench over its CPU cap
   The overload bench took 334 CPU-seconds at ff in the whole signoff run
   against 180. Breakpoint-free data and clocks, saved vectors only and a
   pipeline wait cut from 2.4 to 1.2 ns took 8 % of its iterations out.
   Three further attempts failed at ff with "timestep too small": a
   behavioural strobe (at 0.63 ns, also with a 3 ps step, smoother edges or
   a looser ``vntol``), a behavioural supply ramp (at 0.43 ns) and a 4 ps
   step (at 0.78 ns). Without the demuxes and the divider a 6 ns piece ran
   in 55 % less time, but the bench must hold them. Not fixed.

Training logic
--------------

Search over its time-out
   With the real lane receive logic a check dwell took about 54 ns (34 ref
   cycles) where the plan assumed 34 ns, and the search spent 225 dwells and
   12.2 us of its 14 us time-out, because every code got all five probe
   steps (RX die unit bench, behavioural slicers). A probe now stops as soon
   as a failed step shows that its code cannot beat the best height, the
   coarse sweep starts at the marker's code and the fine sweep reuses the
   coarse heights. Whole training fell from 14.6 to 9.6 us.

Ring window one cycle long
   The tracker counted the ring over 1025 ref cycles, which its unit bench
   caught against the known answers. It now counts exactly 1024.

Margin check walked two codes
   The margin check took its neighbouring codes from the live DELAY
   register, which its own probes change, so a lane moved two codes for a
   one-code shift of the peak. The centre code is now latched at the start.

Lane FIFO delivered a word twice
   After an overflow the first lane FIFO jumped to the newest visible word,
   so a word already read came out again. It now jumps to the next word
   written, and its unit bench holds a burst that overflows it.

Stale alignment flags
   ``aligned`` and ``deskewed`` still showed the previous result for a few
   cycles after their enable rose. ``aligned`` now reads 0 while its enable
   is low, and ``deskewed`` clears when its enable rises.

Delay enables could glitch
   The thermometer decode is combinational, so a carry (63 to 64) could
   glitch the enables and move a lane clock's edge while tracking steps the
   code under live data. The enables are now registered on ref.

Fine sweep cut the clipped plateau
   At ff with positive calibrated codes the probe works on the zeros' side,
   where the lobe (176 to 203 mV) clips the trim range. The fine window
   (coarse centre +-8) cut off the plateau's lower edge, so the phase went
   one code off the centre (logic cases ``cal_code_p16``, ``p25``,
   ``p31``). The fine sweep now reaches 7 codes past each end of the coarse
   run, and codes inside a clipped run count as clipped without a probe.

Search kept the code far from 64
   With 52 ps of extra clock path, the runs at codes 112 to 120 (cut by the
   end of the range) and 8 to 16 tied, and the first found won, so a lane
   trained at 117 where 16 reaches the same peak (logic case
   ``tracking_low_end``). Runs are now compared by their edge nearer code
   64, and a tie is settled by a fine sweep of both lobes.

Coarse sweep split a run at its first code
   The coarse sweep started at the marker's code and wrapped round, so a
   clipped plateau with coarse codes on both sides of that start (56 and 64)
   came out as two runs, and the fine sweep, which reaches 7 codes past the
   best run, missed the plateau's lower part. At 0.735 V lane 0 trained at 60
   on a plateau of 57 to 64, where the whole plateau ran from 52 to 64
   (logic bench, model on the tt parameters). The coarse sweep now probes the
   marker's code first, for the height that cuts the other probes short, and
   then runs from code 0 up with that height reused, so no run is split and
   no dwell is added. The unit bench holds a plateau across the first code.

Tracking end cases trained off their target
   ``tracking_low_end`` and ``tracking_high_end`` move the lobe by the
   table's delay from a base code to a target. The low end's base was the
   code of the split run above, two codes off the plateau's centre, so the
   lobe landed at 16, where the plateau a UI away (106 to 119) reached as
   near 64 as its own (10 to 22), and the lane trained at 112. The high
   end's base was the tracked code at 0.665 V (40), which carries the
   tracker's own error against the code trained there (35), so the lane
   trained at 105 for 111. The high end now trains at 0.665 V for its base.
   The target was 64 less or more half a UI of mean steps; it is now the
   first code from each end whose lobe a UI away lies at least two codes
   further from 64 in the even clock's delay table (17 and 111 at tt). A
   wider margin would not do at the low end, because the supply range moves
   a code there by about 17 and only a code of 16 or less clips at 0.
   On the parameters of the 200 ohm clock termination the lanes trained at
   16 to 18 for 17, and only the three at 16 clipped (``TRACK_CLIPPED``
   91). The case now holds every lane to the rule with its own f0: a lane
   whose rule passes the end by half a step must sit at the end with its
   clipped bit set, every other lane must sit on the rule's code with the
   bit clear, and at least one lane must clip.

Ring move case read a later count than the lane's reference
   With the split run fixed, lane 0 trains at 58 at 0.735 V, and the case
   ``tracking_ring_move`` expected 38 from (252 + 58) 1354 / 1445 - 252 =
   38.48, where the tracker set 39 (logic bench, model on the tt
   parameters). Lane 0's tracker had taken f0 = 1444 from the window that
   ended just before ``train_done``, and the rule gives 38.68 from that, so
   39 is right. The case read the ring count more than 2 us after
   training, when the next window (1445) had already replaced the
   reference, and one ring edge moves the rule by 0.21 codes. Run on its
   own, lane 0 took 1445 and the case passed. The case now takes each
   lane's own f0 from the tracker, so the check stays exact.

Probe misses the other polarity's peak
   The driver's one pulse leads its zero pulse by 1.6 ps (characterisation
   at tt and ff), so the ones' and zeros' lobes peak 1.6 to 1.8 ps apart.
   Where the zeros' lobe is the smaller and the probe works on the ones'
   side, the phase lands 0.9 to 1.9 ps from the eye's peak at ff, against
   one step of about 0.9 ps (logic cases ``cal_code_0``, ``cal_code_m16``,
   ``cal_code_m25`` and ``cal_code_m31``). With one merge path for every
   TX slot and the kick cancellers in the driver, a one now leads a zero by
   0.6 to 0.8 ps (``pulse``, every corner), and on the parameters that the
   characterisation gives for that transmitter all seven calibrated-code
   cases pass at ff (``logic``). The probe itself is unchanged.

Characterisation
----------------

Driver current taken at the coil terminal
   The terminal current also charges the coil's capacitances, about 4 mA at
   the edges, and the composed slicer pulse came out at 101 mV against
   158 mV on transistors (tt). The driver tables now take the current in the
   TX coil's inductance, and the composition lands within 2.3 % (tt), 0.8 %
   (ss) and 4.2 % (ff) of the transistor pulse, at the same peak time.

Path decks at ss took about 100 s each
   The operating point failed both gmin-stepping methods before source
   stepping found it. Going straight to source stepping gives the same edges
   within 0.01 ps in 26 s. The delay bench's 100 Mohm shunts were tried too,
   but they halved the limiter's 100 Mohm bias and moved its edges by 40 ps.

Trim thresholds off a straight line
   At ss one straight line missed the trim thresholds by 1.15 mV, and at ff
   codes +0 and -0 sit 1.47 mV apart. Each half of the trim is now
   interpolated from its own zero between codes 0, 1, 4, 8, 16, 24 and 31,
   and the table is refused where the curvature could hide more than 0.5 mV.

Pulse search caught the pulse two slots earlier
   At ss the TX latency of 190 ps let the tail of an earlier pulse of the
   same sign reach into the search window. The search now starts where the
   current is quiet.

Limiter delay measured on a small lobe
   ``limiter_delay_ps`` came from the drift deck's 40 mV lobe, where the
   latch regenerates more slowly than on the clock lane's 110 mV lobes, and
   the model's far-end clock came 6.7 ps late at tt. The delay and the clock
   path are now measured in the end-to-end clock lane run.

Clock front end weak by 18 %
   The clock front end's impulse response came from an AC analysis with the
   limiter's latch balanced, where its feedback capacitor loads the preamp.
   It now comes from a transient with the latch held.

Delay table interpolated across eight codes
   Neighbouring codes load stages whose edges go opposite ways, so the steps
   alternate light and heavy (0.64 and 1.44 ps at tt, 0.57 and 1.73 ps at
   ss on the line without hold inverters), and a straight line across eight
   codes missed the odd codes by 0.55 to 0.75 ps. Each parity is now a smooth curve of its own, measured at
   codes 0, 1, 32, 33, 64, 65, 96, 97, 126 and 127 and taken through the
   nearest four codes of its parity. On the ``delay`` bench's full sweeps
   the cubic leaves at most 0.03 ps between the measured codes, where a
   straight line every 32 codes would bow by 0.4 ps at ff.

Sweep delays moved by whatever switched before them
   Three effects of the sweep itself showed against static runs of the same
   line. The lane divider loads ck by its state, so one even edge in four
   comes 0.28 ps late at tt; code 0 is now held for a whole divider cycle
   and every even delay is put on the cycle's mean. A unit load that turns
   on 65 ps ahead of an edge has not reached its full capacitance at ss, so
   after a jump of 31 codes the odd clock came up to 0.9 ps early; and the
   skew trim's loads settled as slowly, which put skew codes +3 and +6 about
   1 and 2 ps low. Every code and skew code is now held for two slots and
   measured in the second. The trim's bits are binary in both its halves,
   so its delay is a smooth curve of the code: it is measured at -8, -4, 0,
   4 and 7 and taken through the nearest four (0.09 ps at most from every
   code of the ``delay`` bench's sweeps). The sweep is 31 slots against 20.

Sweep clock up to 4.3 ps short of the lane's line at ss
   The sweep drives the line from an ideal 15 ps clock at a 3 ps step. At
   ss the same line at code 64 on the clock wire's far tap, at the lane's
   2 ps step, took 2.8 ps (even clock) and 4.3 ps (odd clock) longer, 1.0
   and 1.2 ps at tt, mostly from the real edge at the tap (a static run at
   2 ps moved it by only 0.3 ps at ss). The clock
   lane run now carries the lane's own line with its loads on the far tap,
   and both delay tables are moved onto it at code 64. Its first edges after
   the clock starts still carry the start-up runt through the line, 3 ps
   late at ss, so the run is read from 800 ps on.

Real-number model
-----------------

Model build took 205 CPU-seconds
   Verilator expands every function call in place, and string-keyed table
   lookups and an unrolled 127-step thermometer check made 18 MB of C++.
   Tables are now read once at load, each heavy function has one call site,
   and the build runs at -O1 with a loop unroll count of 4 (44 to 65 s).

Clock lane toggled on noise
   The first model limiter was an ideal comparator with hysteresis, so the
   short dips between the clock's lobes, the neighbours' crosstalk and
   3.1 mV of noise gave extra edge pairs, and every long-stack case ended in
   ``clock_timeout``. The transistor limiter rejects short excursions. Its
   band is now measured by the smallest 20 ps pulse that switches it, and
   the model passes the clock input and its noise through two equal poles
   of that band. One pole alone was too slow on the wider lobes at ss and
   let the falling edges jump between lobes (19 ps rms). Two poles predict
   the threshold of a 40 ps pulse within 5 % and bring the spread to 1.3 ps.

Long stack at ss with limiter noise
   At ss the long stack's clock lobes clear the limiter's thresholds (about
   17 mV, 100 ps after an edge) by only 4 to 6 mV after the limiter's band,
   and the model's 1.5 mV of band-limited noise moves an occasional edge to
   the next lobe. Lane codes then fail their final check and the search
   times out (model bench, ss). Without the limiter noise the same case
   trains in 7.8 us with no error in 1.024 million bits. The transistor
   ``clockrx`` bench sees the same weakness as a 26.6 ps duty-cycle error at
   ss. The fix is the limiter's hysteresis window, which the coil driver's
   kick ahead of each pulse holds up (see the clock receiver notes). Open.

Model's sampling instants off the transistors'
   The first trained model placed the slicers' instants 1 to 3.4 ps away
   from the transistors' at ss and ff, so the margins agreed only at tt (by
   cancellation). The model's even slicer fired on the forwarded clock's
   rising edge, where the 19 inversions of the line put it on the falling
   one, so it took the other half period's duty-cycle error and no odd-clock
   offset at skew 0 (0.6 to 5.9 ps). The clock path was one mean of both
   edges from a deck without the lane's loads, and every TX phase took the
   ph1 one's and the ph2 zero's timing, while the four phases' pulses sat up
   to 4.2 ps apart at tt. Now the even clock rises ``delay_ps`` after the
   forwarded clock falls and the odd one ``delay_odd_ps`` plus the skew
   after it rises, each edge direction has its own buffer and wire delay,
   and each bit's pulse sits where its phase and polarity put it. The
   buffer and wire delay of each direction is what is left of the clock
   lane's far-end arrival after the model limiter's own decision on the
   composed clock input, so the model's far-end edges land on the clock
   lane run's (within 0.17 ps at every corner in the lane's training runs).

Lane timing check over 1 ps at ss
   The first lane at ss on the new timing (trained delay 69, skew -3, the
   transmitter and delay line before their repairs) put the model's even
   slicer 1.06 ps after the transistors' against its lobe and the odd one
   0.78 ps before, with 62.5 mV of margin against the model's 63.6 mV. The
   centred EMF, the slicers' loading and the model limiter's own decision
   (see the notes on each) were then taken in; against the same run's
   waveforms at the same codes the model was 0.30 and 0.55 ps early.

Model's EMF half a picosecond late
   The model took the coil EMF as the backward difference of the driver's
   current on the 1 ps grid, which belongs half a sample earlier than the
   sample it was given to, so every lobe came 0.5 ps late. The difference is
   now centred.

Slicers' own loading moved the lobe
   The front end's impulse response comes from an AC analysis with the
   slicers held in reset. Clocked as in the lane, the slicers load their
   inputs more and every lobe reached them 0.6 ps later at tt and ss, as a
   second TX run with clocked slicers showed on every phase. The pulse run
   now has a third copy of the front end whose slicers are clocked at the
   lobe, and the impulse response is moved by the lobe's shift there
   (+0.61 ps at tt, +0.75 ps at ss).

Lobe peak bent by the slicer's kickback
   The lane's timing check first took each slicer's instant against the
   peak of the lobe it samples. A clocked StrongARM kicks its input just
   before its sample, which bends the lobe's top, and the apparent peaks
   moved by up to 3 ps between a TX run with clocked slicers and one with
   held slicers. The check now takes the lobe's rising zero crossing,
   15 to 20 ps ahead of the instant, in the lane run and in the model alike.

Planted faults
--------------

Circuit fault for the model's rows
   A circuit slip that the characterisation carries into the model and that
   a model row then catches was first tried four ways on the earlier
   limiter, each with the model bench at one corner. The weight-8 leg of one
   bridge side left out takes about a fifth off that polarity's current, and
   the margins at tt and ff stay far from an error. The limiter's feedback
   caps at a tenth gave 6.3 mV of hysteresis (tt), and the model still
   trained. The high-side fire line of one bridge side left unconnected, or
   its buffer at a quarter of its fins, and the AC coupling's bias at 50 ohm
   stopped the characterisation with its own error before the model ran.
   On the ratio-set limiter, a latch of one fin a device also stopped the
   characterisation (the model limiter's decisions on the composed clock
   input did not keep one place in their slots). A latch of two fins
   (``limiter_latch_small``) gives 5.6 mV of hysteresis at tt, and with the
   200 ohm clock termination the model's payload then fails (10730 errors
   at tt, 100700 at ff, ``model``), so ``model_prbs`` catches it. With the
   250 ohm termination the long stack still trained within 20 us at tt
   (13.6 us), so ``train_long`` alone did not catch it.

