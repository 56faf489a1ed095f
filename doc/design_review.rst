Design review
=============

The plan was reviewed before any design work by reading and arithmetic, with no
circuit simulation. Each finding below keeps its failing case, how severe it is,
the fix that the design carries and the test or run that covers it. The state
column says what has been run so far.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 22 15

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - R1
     - Long stack at ss, 5 mA through about 130 ohm: a 5 to 7 ps lobe behind a
       15 GHz preamp keeps only its area (80 to 110 mV ps), so the slicer sees
       11 to 16 mV against the 20 mV row.
     - blocking
     - Sized by the area rule: coil R near 35 ohm, bridge at most 30 ohm, at
       least 7 mA at ss, preamp gain of 4 or more at 15 GHz.
     - ``pulse`` at ss (``peak_mv``, lobe area and width); lobe area in ``lane``
       at tt; model check of area against M times I (planned, model bench).
     - ``pulse`` at ss: 71.3 mV smallest peak, lobe 1477 mV ps and 21.1 ps
       wide; ``lane`` at tt: 2579 mV ps median lobe area, 17.2 ps wide.
       Met. The coil is 41.2 ohm, so the bridge was sized for it.
   * - R2
     - The forwarded 1010 gives lobes +, -, -, + and the gap between the two
       same-sign lobes is under 1 mV, so a plain limiter makes runt edges and
       an open clock coil lets noise toggle it.
     - blocking
     - Limiter with hysteresis that switches on the trailing lobes (about
       4 mV planned, 11 mV built, see C1); the data slicers sample trailing
       lobes too.
     - Far-end edge count in ``lane`` (every 200 ps must hold one rising and
       one falling edge); ``clockrx`` with 32 seeds and noise; logic case
       ``open_clock_coil_noise``; model bench ``open_clock_coil_flagged``.
     - ``clockrx`` over 32 seeds and both stacks: no missing or extra edge at
       tt, ss and ff, nor at the four crossed corners. ``lane``: no far-end
       edge fault at any corner. Logic case passes; the model flags the open
       clock coil on both stacks at tt, ss and ff. With the ratio-set limiter
       the model's long stack trains at ss with noise on (C6, T3).
   * - R3
     - A synchroniser samples a 625 MHz word clock once per 625 MHz ref
       cycle and sees the same level every time, so every good link flags
       clock_timeout.
     - blocking
     - Gray counter on word_rx synchronised into ref, which must advance at
       625 MHz within 1 %.
     - Logic cases ``word_rx_phase_0``, ``_400``, ``_800``, ``_1200``,
       ``word_rx_plus_200ppm``, ``word_rx_minus_200ppm`` and
       ``word_rx_stopped``; the clock-detect unit bench also at 600 and
       650 MHz and with noise.
     - All pass (``logic``).
   * - R4
     - Retraining in mission mode has no training frame, and an RX write
       that lands first trains on old pulses with nothing flagged.
     - blocking
     - ``train_start`` instead of reset, a TX mode write returns the frame,
       the search waits for the marker, a written order, lane valid low
       while training.
     - Logic cases ``mode_change_tx_first``, ``mode_change_rx_first`` (at
       once and 20 us apart), ``rx_reset_mission``, ``reset_mid_search``.
     - All pass (``logic``). In the RX-first case 20 us apart the first
       training finds no frame and software retrains once.
   * - R5
     - A 40 to 45 mV offset calibrates to code 16 to 18 and the threshold
       probe runs off the trim range, so the phase lands up to 35 % down the
       lobe.
     - major
     - Probe on the side with more room, signed saturating arithmetic,
       height_clipped, phase at the centre of a clipped plateau.
     - Logic cases ``cal_code_0``, ``_p16``, ``_m16``, ``_p25``, ``_m25``,
       ``_p31`` and ``_m31`` on the ff parameters.
     - Every calibrated-code case passes on the ff parameters of this
       release (C8).
   * - R6
     - A cal switch behind the 20 fF caps leaves 8 to 25 mV of data on the
       slicers, so the SAR follows the data.
     - major
     - Cal mutes both the preamp outputs and the slicer inputs.
     - ``offset`` bench with the frame on the coil, 32 seeds (planned);
       cal leakage from the ac_couple design bench.
     - ``offset`` with the frame on the long coils during the SAR, 32 seeds:
       largest residual 6.2 mV (tt), 4.7 mV (ss), 6.2 mV (ff). Met.
   * - R7
     - The divider switches 10 to 20 ps after the edge on which the even
       slicer fires, and a small input resolves 18 to 60 ps late, so the
       captured bit depends on amplitude.
     - major
     - Each demux retimes its slicer on the opposite phase.
     - Demux retiming carries every bit of ``lane`` at tt; ``demux`` bench
       over 2 to 300 mV (planned).
     - ``demux`` on the delay line, 2 to 300 mV: 40.0, 37.8 and 38.0 ps at
       tt, ss and ff. Met. The planted fault (retime on the slicer's own
       phase) falls to 0.008, 0.61 and 0.061 ps.
   * - R8
     - 63 steps cannot give 4 ps at ss and 110 ps at ff when the loads are
       ideal capacitors.
     - major
     - 7-bit code, MOS-gate unit loads, at least 16 stages.
     - ``delay`` bench at every corner (planned); design bench figures in the
       datasheet.
     - ``delay`` over all 128 codes: largest step 1.81 ps at ss, range
       121.1 ps at ff, smallest step 0.14 ps (ff). Met.
   * - R9
     - An end-fed 360 um wire gives 25 to 33 ps edges and wire_scale did not
       reach the ladder.
     - major
     - Wire fed at its centre, wire_scale on the ladder's capacitors,
       far-end edge at most 20 ps at ss.
     - Far-end rise time in ``lane``; ``clockrx`` (``dcd_ps``) and
       ``lane2x`` (planned).
     - ``clockrx``: largest duty-cycle error 3.4 ps (tt), 26.6 ps (ss),
       1.8 ps (ff) over 32 seeds. lane2x is not built.
   * - R10
     - The CPU budget left out the fault reruns.
     - minor
     - Circuit faults go on block benches; about 190 CPU-minutes in all.
     - The CI run records its wall time.
     - The whole CI run took 1872 s (31 minutes) on 8 cores, about
       130 CPU-minutes, set by the lane at ff.

Noted without a count: the clock-only path moves the
sampling point when the supply moves after training, and an all-zero stream
passes a self-synchronising PRBS7 check, so the checker also counts ones.

Second review of the plan
-------------------------

The second review read the plan and the specification again, with no
simulation. Each case was then run where a built part could show it.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 22 15

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - S1
     - Training at 0.735 V and running at 0.665 V slows the clock-only path
       (limiter, buffer, wire and delay line) more than the data path, so
       the sampling instant walks down the trailing lobe. The margin monitor
       only measures in training, so the drift goes unseen.
     - major
     - A scheduled margin check in mission mode: the TX sends frames while
       the RX probes around its current code and recentres. The drift
       allowed between checks is stated with it, and a model case trains
       at one supply and temperature and runs at another.
     - ``drift_supply`` (tt, 25 C, schematic, TX at 0.70 V): with the
       receive supply moved from 0.735 to 0.665 V the clock-only path grows
       from 399 to 464 ps, so the sampling point moves 64.6 ps late against
       a lobe 20 ps wide at half height. The bit's own lobe is gone there
       (0.2 mV on average, the wrong sign in 12 of 27 bits). The delay line
       alone is 369 ps of that path at code 40, against the plan's 100 to
       200 ps for the whole of it.
     - The tracker and the margin check are built: logic cases
       ``margin_check_tracking`` and ``mode_change_tracking`` pass, and the
       model's drift case (trained at 0.735 V, run at 0.665 V) has no error
       in 80000 bits at tt, ss and ff with tracking on (all lost with it
       off).
   * - S2
     - Short stack, open TX coil between two data lanes that send the same
       frame: the cross-die neighbours couple about 4.4 pH each (coil
       script, k = -0.0061 at 15 um with a 40 um offset), the search finds
       the lobe of the right polarity and the dead lane reports trained.
     - major
     - Alternate data lanes send the reciprocal PRBS7 (x^7 + x + 1) with
       matching checkers, and the open-coil case runs on both stacks with
       cross-die neighbour coupling in the model.
     - Logic case ``open_coil_neighbour_short``; model bench open data coil
       on both stacks.
     - The logic case passes, and the model flags each open data coil on
       its own lane only at tt, ss and ff.
   * - S3
     - With a large limiter offset one polarity stops switching and clock
       edges go missing, but a count of edges beyond one per 200 ps reads
       zero, and a missing edge can cancel an extra one.
     - major
     - Every 200 ps period must hold exactly one rising and one falling
       edge, and each missing or extra edge counts, with no cancelling.
     - The per-period count is the lane's far-end clock check (tested with
       a missing and an extra edge); ``clockrx`` over 32 seeds (planned).
     - fixed in the measurement and used by ``clockrx`` (32 seeds, both
       stacks): 0 at tt and ss, 12 at ff (open)
   * - S4
     - A lane reset to a default delay code that samples between the lobes
       never sees the eight-ones marker, so the search never starts and a
       healthy lane ends in lane_timeout.
     - major
     - Step the delay code through its range while hunting for the marker,
       ignore lock loss caused by the search's own probes, and repeat the
       search only when lock is absent at the chosen code and threshold.
     - Logic case ``marker_hunt``.
     - Passes.

Review of the first lane
------------------------

Four reviewers read the first transistor lane (netlists, benches, measurement
code and the waveforms of a CI run) and ran short single-block decks at one
corner each. A final reviewer read the revised plan and worked its cases by
arithmetic (L15 to L19).

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 22 15

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - L1
     - Trained at 0.735 V and run at 0.665 V, the sampling point moved 63 ps
       (58 ps from -40 to 125 C), 95 % of it in the 32-stage delay line,
       against a lobe 20 ps wide.
     - blocking
     - At most 16 stages; a replica ring of the line's own stage cell counted
       against ``ref``; the tracking rule moves the code in mission mode.
     - ``drift`` (project row ``drift_tracked``, at most 6 ps); the rule's
       known answers in ``tests/cases/tracking_cases.json``.
     - ``drift`` (tt devices, transistors): 27.6 ps untracked and 3.1 ps
       tracked, worst of codes 0, 64 and 127 over the supply step and a
       100 C move. Met. The ring tracks the path's supply move within about
       14 % at codes 0 and 127, which one ring cannot improve.
   * - L2
     - At ff the unloaded ``outb`` of the clock buffer ran away and the lane
       stopped with "timestep too small".
     - blocking
     - ``outb`` clocks the word-clock divider, whose clock gates are its
       load.
     - ``lane`` at ff (``prbs_corners``).
     - ``lane`` on the repaired blocks: 0 errors in 256 bits at tt, ss and
       ff (whole signoff run; ff at a 1.5 ps step because of the driver's
       dead-time flyback). Met.
   * - L3
     - The delay line's decoder was 844 of its 1299 devices; the lane deck
       had 2906 devices and took 25 to 45 CPU-minutes a corner.
     - major
     - Thermometer enables from the RTL, no decoder in the block, at most
       16 stages; each bench's time limit from a measured run.
     - Device count and CPU time of ``lane`` in the README.
     - The delay line had 453 devices and the lane deck 1960. With
       breakpoint-free sources the lane holds its 2 ps step cap, and its
       main run takes 17.9 (ss), 19.4 (tt) and 26.7 (ff) CPU-minutes in the
       whole signoff run, still over the 15-minute cap
       (open, in the pending list, with the attempts in the failure notes).
       Once the register outputs drove the unit loads directly, the line
       has 199 devices and the lane deck 1706, and a run by hand at tt took
       19.0 CPU-minutes in its main run. In a whole CI run with the 8 cores
       to itself the main run took 11.2 (tt), 10.1 (ss) and 19.6 (ff, 1 ps
       step) CPU-minutes, so only ff is over the cap.
   * - L4
     - The even and odd slicers sat 8 ps apart on their lobes, and a 3 sigma
       offset in the limiter's DC-coupled stage moved the duty cycle by 8 to
       11 ps.
     - major
     - Skew trim on the odd slicer's clock (4-bit signed); every limiter
       stage self-biased.
     - ``delay`` prints the skew range and step; ``clockrx`` prints
       ``dcd_ps`` over 32 seeds.
     - ``clockrx``: 3.4 ps (tt), 26.6 ps (ss), 1.8 ps (ff) largest duty-cycle
       error. ``delay``: skew trim at least -15 to +12.6 ps at every corner,
       largest step 2.21 ps at ss (open). The ss duty-cycle error is more
       than the trim can take out (open).
   * - L5
     - With the trim pair twice the input pair, 12 mV a device gave about
       38 mV of untrimmed sigma against +-80 mV of range.
     - blocking
     - Trim pair half the input pair on its own clocked tail, range from a
       wider gate swing.
     - ``offset``, 32 seeds at every corner.
     - ``offset``: untrimmed sigma 18.8 to 20.8 mV, range at least 89 mV,
       largest residual 6.2 mV (tt), 4.7 mV (ss), 6.2 mV (ff).
   * - L6
     - The coil ties the preamp's inputs together at DC, so 12 mV on one
       device put 45 mV across the outputs and a 3 sigma die lost 36 % of its
       gain.
     - major
     - Each side self-biased through its own series cap.
     - ``pulse`` prints the smallest gain ratio and peak over 8 seeds.
     - Smallest gain ratio over 8 seeds 0.984 (ss); a 3 sigma die keeps
       99.5 % of its gain.
   * - L7
     - The preamp's noise was 8 times the budget.
     - major
     - ``.noise`` of the front end at every corner, in the model and the
       budgets.
     - ``pulse`` prints ``noise_mv``.
     - 4.8 mV (tt), 5.1 mV (ss), 4.4 mV (ff) rms at the slicer input on the
       script's coil. The model adds it at every slicer decision, and the
       clock limiter's own through its band.
   * - L8
     - At ss the strobe's fall came 2.2 ps after the next data edge.
     - major
     - Data latch in the driver, transparent while the strobe is low.
     - ``pulse`` prints the smallest hold at the latch.
     - 42.3 ps (tt), 28.7 ps (ss), 54.8 ps (ff).
   * - L9
     - Only width code 01 worked at every corner.
     - major
     - Distinct usable widths at every corner, listed in the datasheet.
     - ``pulse`` prints the width and current of every code.
     - All four codes usable at tt, ss and ff (29 to 41 ps at tt).
   * - L10
     - The predriver made before it broke, up to 7.1 mA through a side.
     - minor
     - Both sides of each leg interlocked.
     - ``pulse`` prints the shoot-through current.
     - At most 0.065 mA (ss).
   * - L11
     - The aggressors' PRBS7 states XOR to the victim's, so the worst
       crosstalk never occurred, and their pulses sat at a fixed 90 ps.
     - major
     - Seeded random aggressor data; aggressor pulses on the victim's
       measured coil pulse at the corner.
     - ``tests/test_txbench.py`` (all eight polarity combinations land, the
       old seeds fail); ``pulse`` and ``lane`` fail unless all eight land.
     - Met in ``pulse`` at every corner.
   * - L12
     - The aperture was measured with a 9 ps clock edge against the lane's
       13 ps, and the edge-fault window started on falling edges.
     - major
     - Aperture with the lane's own slicer clock on a 0.5 ps grid; margin at
       the aperture and +-1 ps; window half a UI before the first rising
       edge.
     - ``tests/test_aperture.py``, ``tests/test_lane.py``.
     - Done; both tests pass.
   * - L13
     - The functions that decide the figures had no tests.
     - major
     - Known-answer tests, both orders, garbled input failing with the
       project's own error.
     - pytest.
     - Done (``tests/test_lane.py``, ``test_aperture.py``, ``test_pulse.py``).
   * - L14
     - Documents claimed more than the runs showed.
     - minor
     - Rerun on the script's coil, mark stand-ins, say how each code was
       chosen.
     - Datasheet and README.
     - Preamp table rerun on the script's coil; bench codes and their scan
       in the README.
   * - L15
     - At ff codes 2 and 117 both reach the peak; tracking from code 2 asks
       for -13.
     - blocking
     - The rule saturates at 0 and 127 and flags it; the search keeps the
       code nearer 64.
     - ``tests/test_tracking.py``; logic cases ``tracking_low_end`` and
       ``tracking_high_end``; the RTL tracker's unit bench on the shared
       known answers.
     - All pass. The search first kept code 117 over 16 where both reach
       the peak; runs are now compared by their edge nearer code 64.
   * - L16
     - The drift row did not fit a 15 % ring budget or one step per 2 us.
     - major
     - Ring within 10 %; move when half a step off, by the whole
       difference.
     - ``drift`` at codes 0, 64 and 127; model drift case.
     - ``drift`` met (3.1 ps). The ring misses 10 % at codes 0 and 127
       (about 14 %).
   * - L17
     - The next update undid a recentre or a mode change.
     - major
     - Every delay-code write takes f0 again with the new c0.
     - Logic cases ``margin_check_tracking``, ``mode_change_tracking`` and
       ``tracking_known_answers``.
     - All pass.
   * - L18
     - Sixteen stages do not give a 200 ps path.
     - major
     - Budget 250 ps; droop sensitivity 0.6 ps per mV.
     - ``delay`` prints the insertion delay; ``drift``.
     - ``drift``: 251 ps at code 0, 313 ps at code 64 and 377 ps at code 127
       (tt), so the path at code 64 is 63 ps over the 250 ps budget and K is
       252 steps, not 120. Each line stage takes about 8.8 ps, not 5 to 7.
   * - L19
     - The CPU budget summed to 340 CPU-minutes.
     - major
     - Caps: lane 15, block benches 3, 32-seed benches 8 CPU-minutes a
       corner.
     - Every bench's CPU time in the README.
     - Over the caps: see the README's CPU table and the pending list.

Findings of the corner runs
---------------------------

The runs that brought every block bench and the lane to all three corners,
the crossed corners, and the first runs of the model with the training logic
showed these faults in the design and its benches.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 22 15

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - C1
     - At ff the coil driver kicks the terminal that is about to fire by
       about 40 mV, the other sign, just ahead of each pulse. On the short
       stack its lobe flipped a limiter with 4 mV of hysteresis: 12 extra
       clock edges over seeds 13, 14 and 16.
     - major
     - Limiter input filter 500 Ohm, hysteresis 11 mV, short-stack clock
       drive 7. The kick itself is not removed from the driver, so the
       hysteresis window is only about 10 to 12 mV wide.
     - ``clockrx`` at every corner and at the crossed corners.
     - Superseded: the kick is cancelled in the driver (T2) and the
       limiter's threshold is set by a ratio (T4); see T3 and T5.
   * - C2
     - The TX's operating point is not unique: the serialiser's slave
       latches hold at the first point, and at ss neither gmin nor source
       stepping found a solution (victim-timing run, pulse bench at ss
       devices and -40 C).
     - blocking
     - The word register starts on ones by ``.ic``; every TX supply rises
       from zero over 100 ps.
     - ``tests/test_txbench.py``; ``lane`` and ``pulse`` at ss;
       ``make crossed``.
     - The lane and the pulse bench run at every corner and crossing.
   * - C3
     - At ss the lane compared 248 bits, because the demux words were cut at
       a fixed window end while ck4's first edge fell late in its word.
     - major
     - The first 32 ck4 edges after the window start are compared.
     - ``tests/test_lane.py`` (a window starting just past an edge).
     - Done.
   * - C4
     - The overload bench read the driver's bits 9.6 ps after the strobe
       centre, before the coil pulse, and failed at tt with 137 wrong bits.
     - major
     - Each bit is read at the largest coil value within the UI after its
       strobe.
     - ``tests/test_overload.py``; ``overload`` at tt and ff.
     - Done.
   * - C5
     - ``offset`` at ff devices with passives x1.2 stops at seed 19 without
       an operating point (preamp gate node).
     - major
     - None yet.
     - ``make crossed``.
     - Open (pending list, ``crossed_corners``).
   * - C6
     - The model with the RTL on the long stack at ss: the clock lobes clear
       the limiter's thresholds by 4 to 6 mV after its band, and its noise
       moves an occasional edge to the next lobe, so lane 0's search times
       out and the payload fails.
     - major
     - The kick is cancelled in the driver (T2) and the limiter's threshold
       is a ratio (T4).
     - ``model`` at ss (``train_long_us``, ``errors``).
     - Done with T3 and T4: the long stack trains at ss with noise on and
       the payload has no error in 1.024 million bits.
   * - C7
     - The model against the transistor lane at the trained codes: 5.5 % at
       tt, 47.5 % at ss and 21.1 % at ff on the sampling margin. At ss the
       model samples about 3 ps late on a lobe that falls 5 mV a ps.
     - major
     - The model's timing repairs T6 to T9 and T19.
     - ``lane`` (``margin_error_pct``).
     - Met, see T9.
   * - C8
     - The driver's one pulse leads its zero pulse by 1.6 ps, so the ones'
       and zeros' lobes peak apart and a probe on one side misses the
       other's peak by up to 1.9 ps at ff.
     - minor
     - One merge path for every TX slot (T1) and the kick cancellers (T2)
       leave a one 0.6 to 0.8 ps ahead of a zero.
     - ``logic`` cases ``cal_code_0``, ``_m16``, ``_m25`` and ``_m31``.
     - Every calibrated-code case passes on the ff parameters of this
       release.

Review of the trained lane
--------------------------

The trained lane (netlists, model, logic, documents and the waveforms of a
whole CI run on a clean clone) was read again, the model rerun on the
committed parameters, one TX deck run at ff, the training logic run in
scratch copies and the stock flow run on the TX logic. A second reading of
the revised plan added T17 to T20.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 22 15

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - T1
     - Pulse centres after slot start at ff: 115.4, 116.5, 117.5 and
       118.4 ps (3.0 ps spread), 6.8 ps at ss, in the order of the merge's
       four-high stack.
     - major
     - One merge path for every slot.
     - ``pulse`` at every corner (``phase_spread_ps``, project row
       ``tx_phase_spread``, at most 0.5 ps).
     - Met: ``phase_spread_ps`` 0.031, 0.029 and 0.022 ps (tt, ss, ff), ``pulse``, transistors.
   * - T2
     - -30 to -50 mV on the firing terminal and -0.3 to -0.5 mA in the coil
       8 to 22 ps before each pulse at tt and ff, at every code: the low-side
       gates' overlap charge lands on the floating terminal in the dead time.
     - major
     - A 288-fin PMOS with source and drain on each coil terminal takes the
       opposite charge from a gate that rises as leg 3's low-side gate falls;
       interlock and data latch kept (``coil_driver``).
     - ``pulse`` at every corner (``prepulse_ma``, project row
       ``tx_prepulse_current``, at most 0.1 mA).
     - Met: ``prepulse_ma`` 0.072, 0.058 and 0.079 mA (tt, ss, ff), ``pulse``, transistors.
   * - T3
     - At ss on the long stack the clock lobes cleared the limiter's
       thresholds by 4.2 and 5.8 mV after its band (2.7 sigma of 1.53 mV),
       so the model did not train there with noise on.
     - blocking
     - Ratio-set limiter (T4) with the long-stack threshold at code 0
       (13.2 mV at ss), and a clock-coil termination against the ring that
       the neighbours brought out at ff (``clock_term``).
     - ``clockrx`` (``lobe_margin_mv`` at ss, project row); ``model`` rows
       at ss.
     - Open: 8.0 mV of lobe over the threshold at ss over 32 seeds
       (pending list, ``clock_lobe_margin``); the model trains the long
       stack at ss with noise on (9.0 us).
   * - T4
     - The hysteresis was dynamic and rested on a 65 aF capacitor: 17 mV
       100 ps after an edge, 10.3 to 10.9 mV after 3 ns, still falling over
       45 ns, with a working window of +-6 aF.
     - major
     - Four AC-coupled self-biased gain stages ahead of a DC-coupled latch
       comparator whose latch-to-input ratio (4/5 fins) sets the hysteresis;
       h0 h1 switch RVT channels across stage 4 for the code, which the RX
       registers drive from the distance mode.
     - ``clockrx`` thresholds at 100 ps, 3 ns and 100 ns for every seed;
       one run at doubled wire loads.
     - The threshold moves by at most 2.2 mV between 100 ps and 100 ns
       after an edge in every seed at tt and ff, and at ss in every seed
       but seed 9 (3.6 mV at 100 ps, 9.9 mV at 3 ns; not traced yet). The
       doubled-wire run waits for the lane2x and model2x benches.
   * - T5
     - ``lane`` and ``clockrx`` terminated the clock coil's aggressors.
     - major
     - Both neighbouring data lanes switch on the clock coil in ``clockrx``.
     - ``clockrx``, 32 seeds, both stacks, every corner.
     - No missing or extra edge at tt, ss or ff over 32 seeds and both stacks with both neighbours switching (``clockrx``).
   * - T6
     - The model's delay line fired the even slicer on the forwarded
       clock's rising edge where the transistors' (19 inversions) fire it on
       the falling edge, and it dropped the odd clock's offset at skew 0 and
       the duty-cycle error; instants off by up to +3.4 ps at ss.
     - blocking
     - The model's even clock rises ``delay_ps`` after the forwarded clock
       falls and the odd one ``delay_odd_ps`` plus the skew after it rises.
     - ``lane`` (``timing_error_ps``, project row, at most 1 ps).
     - Met: the sampling instants differ by 0.14, 0.38, 0.01 ps (tt, ss, ff), ``lane``, model against transistors.
   * - T7
     - The clock path was the mean of rise and fall, on a deck without the
       lane's loads; arrival errors -1.40 and +1.25 ps at ss.
     - major
     - Each edge direction has its own buffer and wire delay, taken from the
       clock lane run with the lane's loads on the wire.
     - As T6.
     - As T6.
   * - T8
     - The model treated the four TX phases alike; at ff the odd slicer's
       bits came from pulses -2.4 to +4.0 ps off the model's.
     - major
     - Each bit's pulse sits where its phase and polarity put it
       (``tx_shift_long_ps``, ``tx_shift_short_ps``).
     - As T6.
     - As T6.
   * - T9
     - Model lane 0 has one neighbour where the transistor victim has two,
       and only the smaller slicer's margin was printed.
     - minor
     - Model lane 2, with a neighbour on either side, is compared; both
       benches print each slicer's margin at the aperture and 1 ps either
       side.
     - ``lane`` and ``model`` (even and odd margins at the aperture and
       1 ps either side; ``margin_error_pct``).
     - Met: margins agree within 2.5, 6.7, 13.8 % (tt, ss, ff), ``lane``.
   * - T10
     - A distance-mode write 10 ns into a margin check ends in lane_timeout
       with the old codes, because the search reads start only when idle.
     - major
     - A start aborts any phase of a search.
     - Logic case (not written yet).
     - Open. Not repaired yet.
   * - T11
     - A lane clock whose write edge moves 12 ps across the read edge and
       back makes one read repeat a word, and the lane stays a word late
       with lanes_valid high.
     - major
     - Read pointer fixed after alignment; a slip detector drops
       lanes_valid and counts the slip.
     - Unit sweep of +-50 ps through the read edge (not written yet).
     - Open. Not repaired yet.
   * - T12
     - A software delay write of 90 while the tracker steps the same lane
       ends at 72, and the reference takes 72.
     - moderate
     - A software write wins over the tracker's step.
     - Unit case (not written yet).
     - Open. Not repaired yet.
   * - T13
     - A lane held at zeros from alignment marks every lane invalid on a
       first training; a retrain ends with train_done, no flag and
       lanes_valid low.
     - moderate
     - Flag the lanes that deskew has not seen; lanes_valid needs a deskew
       in the current training.
     - Logic cases (not written yet).
     - Open. Not repaired yet.
   * - T14
     - The RX logic releases its asynchronous reset unsynchronised.
     - minor
     - Reset synchronised once per clock domain.
     - The flow's timing reports (flow not built yet).
     - Open. Not repaired yet.
   * - T15
     - A clean-clone ``.ci/run`` took 60.6 minutes and 253 CPU-minutes on
       8 cores, before the flow, lane2x, model2x and two more faults.
     - major
     - The lane's deck lost the delay line's hold inverters (1960 to 1706
       devices), and ``.ci/run`` prints its wall and CPU time. The ff lane
       keeps a 1 ps step, because 1.5 ps with firmer shunts still stopped
       in the whole run.
     - ``.ci/run`` prints its wall and CPU time; the README's CPU table.
     - A whole ``.ci/run`` on a clean clone with the 8 cores to itself took 30.1 minutes of wall time and 128.7 CPU-minutes; the faults ran after the spec checks in 5.5 minutes. Two earlier runs that shared the machine with each other took 63.2 and 59.8 minutes. The lane at ff and the overload bench are still over their CPU caps (pending).
   * - T16
     - The lane plots showed the hand-coded lane of the first landing, and
       eight figures differed between README, datasheet, review table and
       pending list.
     - minor
     - One table of record, plots from the release's run.
     - README and datasheet against the last whole run.
     - The README's table and the datasheet's figures come from the whole CI run of this release.
   * - T17
     - The caps summed to at least 235 CPU-minutes with the faults, beyond a
       220 CPU-minute budget.
     - blocking
     - Wall time of at most 90 minutes on 8 cores is the gate and CPU is
       printed; the timing check comes from the lane's own run.
     - ``.ci/run`` prints its wall and CPU time.
     - As T15.
   * - T18
     - A self-biased stage forgets a held trip shift with its bias time
       constant, and a DC-coupled hysteretic stage brings about 17 mV sigma
       of its own offset.
     - blocking
     - The hysteretic stage sits behind four stages of offset-free
       AC-coupled gain, so its offset reaches the pins divided by that
       gain; the threshold holds from 100 ps to 100 ns after an edge.
     - ``clockrx`` thresholds per seed and its idle case with the clock
       input quiet; the model's open clock coil case.
     - No toggle of the idle receiver over 32 seeds at every corner
       (``clockrx``), and the open clock coil flags ``clock_timeout`` at
       every corner (``model``).
   * - T19
     - A delay table at every eighth code is 0.55 to 0.75 ps off at the odd
       codes where training lands (steps alternate 0.4 and 1.5 ps at tt).
     - major
     - Both parities of the line are measured (codes 0, 1, 32, 33, 64, 65, 96,
       97, 126, 127), each code on the cubic through the nearest four of its
       parity.
     - ``lane`` timing difference per slicer at every corner.
     - As T6.
   * - T20
     - A hold device alone leaves 0.15 to 0.24 mA before the pulse, because
       it must let go before the high side conducts.
     - major
     - Charge cancellation (T2) rather than a hold device alone.
     - ``pulse`` pre-pulse current at every corner.
     - As T2.
   * - T21
     - The stock flow on the RX logic: 52,700 cells and 7,338 flops, setup
       273 ps short at the slow corner after CTS, still in global route
       after 75 minutes on 4 threads.
     - blocking
     - A register stage or a capture into ref on each failing path; a
       smaller RX logic.
     - A flow trial of both dies (not built yet).
     - Open. Not repaired yet.
