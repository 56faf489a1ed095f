Gelic datasheet
===============

Gelic is one transmit and receive slice of an inductive-coupling link between
stacked dies, on ASAP7 at 0.7 V. Each of nine coil pairs (eight data lanes and
a forwarded clock) carries 10 Gb/s as one bipolar current pulse a bit. This
sheet gives the figures of the transistor blocks, the training logic and the
real-number model. Every figure names the bench and corner that made it. The
block figures are schematic (transistor) simulations with ideal passives and
0.15 fF on every local net, and the training figures come from the model,
which says so where they appear. Nothing here is from a layout.

Most figures come from the signoff block benches (``pulse``, ``delay``,
``offset``, ``clockrx``, ``demux``, ``overload``, ``drift``) run by hand at
each corner. The lane figures of the release are in the README's results
table. A few older figures come from the design decks in ``benches/blocks/``,
some of which ran on the stand-in channel in ``tests/standins/`` (0.9 nH,
35 ohm, k = 0.03); those rows say so.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - resistors and capacitors
   * - tt
     - typical
     - 0.70 V
     - 25 C
     - x1.0
   * - ss
     - slow
     - 0.665 V
     - 125 C
     - x1.2
   * - ff
     - fast
     - 0.735 V
     - -40 C
     - x0.8

Coils
-----

One square coil, 30 um across with four 2 um turns (two on M9 over M8, two on
M7 over M6), serves both stacks. The coil script integrates Neumann's formula
over filament loops (``python -m coil bench``).

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - plan
   * - inductance
     - 0.718 nH
     - about 0.9 nH
   * - series resistance
     - 41.2 ohm
     - at most 35 ohm (missed, see the failure notes)
   * - self-resonance
     - 25.7 GHz
     - at least 30 GHz (missed)
   * - k at 15 um / 30 um / 35 um
     - 0.136 / 0.0386 / 0.0273
     - about 0.11 / 0.03
   * - mutual inductance, long stack
     - 27.7 pH
     - about 28 pH
   * - same-die neighbour at 40 um
     - k = -0.020
     - about -0.01

Transmitter
-----------

The serialiser takes eight bits at 1.25 GHz (``d0`` first) and sends them at
10 Gb/s on four quarter-rate phases. ``pulse_gen`` makes a strobe centred in
each bit. Each slot's strobe runs from ph_k at a lead tap to the same edge a
few stages later, so the four slots get the same width, and the width code
loads one weak stage. The four slot pulses meet in a tree of two-input gates
whose series pairs are each built twice with the inputs in opposite order,
so every slot passes the same stack positions and the four phases' coil
pulses land at the same time after their slot starts. The H-bridge drives
the coil while the strobe is high. Its data is held in a latch that is
transparent while the strobe is low, so the bit cannot change under a pulse.
Each side of each leg is interlocked: a high side turns on only once the gate
of its low side is below the threshold of an SLVT sense device, and a low side
only once its high side's gate is back near vdd. The high sides take their
fire line two stages after the low sides, so the coil pulse keeps the
strobe's width. Both low sides are on between pulses.

Clock inputs: ``ph0`` to ``ph3`` run at 2.5 GHz, each rising one UI after the
one before, and ``ck`` at 1.25 GHz must rise 50 ps after a rising edge of
``ph0``, with ``ckb`` its complement, as every bench that runs the serialiser
has it (all through 100 ohm with 15 ps edges). No other phase of ``ck`` has
been characterised, and transistor runs of ``tx_lane`` at tt sent wrong bits
with ``ck`` rising 150 ps after ``ph0`` and with ``ck`` rising 100 ps before
it.

In the dead time the firing terminal floats, and the low-side gates, still
falling after the low sides let go, would pull it down through their overlap
capacitance (about 7 fF) and drive a wrong-way current into the
coil ahead of the pulse (0.25 to 0.46 mA without it). A 288-fin PMOS with
source and drain on each terminal takes the opposite charge, because its gate
rises as leg 3's low-side gate falls. The gate's pull-down pair lets go on
the fire line before the low-side gate falls, and pulls the gate back down
once the low side is on again.

.. list-table:: Long-stack codes (drive 15, width 01), ``pulse`` (``--full`` at tt and ff), transistors
   :header-rows: 1

   * - corner
     - peak at the slicer input
     - lobe area, width
     - settled current, bridge
     - strobe to coil pulse
     - hold at the latch
     - shoot-through, worst leg
     - TX energy
   * - tt
     - 154.0 mV
     - 2361 mV ps, 16.1 ps
     - 11.92 mA, 17.5 ohm
     - 64 ps
     - 38.1 ps
     - 0.023 mA
     - 0.240 pJ/bit
   * - ss
     - 72.2 mV
     - 1472 mV ps, 20.6 ps
     - 8.75 mA, 26.6 ohm
     - 84 ps
     - 23.0 ps
     - 0.053 mA
     - 0.234 pJ/bit
   * - ff
     - 187.0 mV
     - 2793 mV ps, 15.3 ps
     - 16.16 mA, 12.5 ohm
     - 51 ps
     - 52.3 ps
     - 0.008 mA
     - 0.245 pJ/bit

The shoot-through is the largest current that both devices of one leg carry
at once, over the width run at drive 15 and the isolated strobes at drive 15,
7 and 1. At ss the serialiser's output moves 1.3 ps before the strobe's fall
at the driver's input, while the latch is still closed, so the hold that
matters is the one at the latch.

.. list-table:: Strobe width and peak coil current by width code, full drive, ``pulse``, transistors
   :header-rows: 1

   * - code (w1 w0)
     - tt
     - ss
     - ff
   * - 00
     - 30.3 ps, 8.89 mA
     - 42.2 ps, 7.66 mA
     - 22.0 ps, 9.15 mA
   * - 01
     - 33.9 ps, 9.86 mA
     - 46.2 ps, 8.11 mA
     - 25.5 ps, 11.06 mA
   * - 10
     - 37.2 ps, 10.43 mA
     - 49.6 ps, 8.33 mA
     - 28.9 ps, 12.17 mA
   * - 11
     - 40.7 ps, 10.82 mA
     - 53.8 ps, 8.49 mA
     - 32.4 ps, 12.99 mA

Every code is usable at every corner: each bit arrives right, the peak current
is at least half the bridge's settled current, and the latched bit settles at
least 5 ps before the strobe rises. The thinnest cases are code 00 at ff
(56.7 % of the settled current) and code 11 at ss (20.9 ps of setup). The
distance mode uses drive 15 with width 01 on the long stack and drive 7 with
width 01 on the short stack.

The pulse bench times the four phases in a run of the serialiser, strobe and
driver on a five-bit pattern (11000), which every phase sends in each of its
positions over twenty bits. A pulse's centre is midway between its
half-height crossings, taken after the mid-supply rise of the phase source
that selects its bit. The current ahead of a pulse comes from both drivers
alone on strobes three UI apart, so nothing of the previous pulse is left: it
is the largest coil current in the UI before the firing side's high sides
start to conduct (2 % of their peak current).

.. list-table:: Slot timing and the current ahead of a pulse, ``pulse``, transistors
   :header-rows: 1

   * - corner
     - pulse centre after the slot start, phases 0 to 3
     - spread, worst polarity
     - one against zero
     - ahead of a pulse: drive 15 long, 7 short, 1 long
   * - tt
     - 148.97, 148.97, 148.97, 148.96 ps
     - 0.031 ps
     - -0.78 ps
     - 0.071, 0.072, 0.072 mA
   * - ss
     - 199.16, 199.15, 199.16, 199.16 ps
     - 0.029 ps
     - -0.82 ps
     - 0.058, 0.058, 0.058 mA
   * - ff
     - 115.46, 115.44, 115.44, 115.45 ps
     - 0.022 ps
     - -0.61 ps
     - 0.078, 0.079, 0.078 mA

With the earlier four-high merge the centres were 147.1, 149.4, 150.8 and
151.3 ps at tt. What is left ahead of a pulse is a dip in the first few
picoseconds after the low side lets go, before the PMOS's charge lands; it is
the same at every drive code because every low side switches at every code.

Receiver front end
------------------

The preamp is two 28-fin SLVT inverters. Each gate is fed from the coil
through its own 100 fF cap and biased from its own output through 100 kOhm,
so each side sits at its own trip point and a device offset is not multiplied
by the open-loop gain. 10 kOhm and 1 fF across the outputs set the band, and
250 ohm from each input to ground damp the coil and give it a DC level. The
preamp inverts, so a one gives a positive trailing lobe at the slicer input.

.. list-table:: Front end on the script's coil into ac_couple and both slicers, ``pulse`` (front-end noise runs)
   :header-rows: 1

   * - corner
     - gain at 5 GHz from the coil terminals
     - coupling loss
     - -3 dB from the coil
     - peaking
     - current
     - noise at the slicer input
     - input noise at 5 GHz
     - smallest gain ratio, 8 seeds
   * - tt
     - 7.99
     - 4.2 %
     - 30.6 GHz
     - 1.7 dB
     - 0.545 mA
     - 4.77 mV rms
     - 3.16 nV/rtHz
     - 0.987
   * - ss
     - 6.13
     - 3.9 %
     - 26.2 GHz
     - 0.3 dB
     - 0.402 mA
     - 5.13 mV rms
     - 4.70 nV/rtHz
     - 0.984
   * - ff
     - 8.85
     - 5.0 %
     - 35.9 GHz
     - 2.9 dB
     - 0.800 mA
     - 4.43 mV rms
     - 2.35 nV/rtHz
     - 0.985

The noise is integrated from 0.1 to 100 GHz. The input noise is referred to
the voltage induced in the receive coil. A die shifted by 3 sigma along the
preamp's offset sensitivity keeps 99.5 % of its gain with about 32 mV across
the preamp outputs. The ac_couple isolation gates give about 45 % of the noise
power at ss, as much as the preamp, mostly above 30 GHz.

Each slicer has a 6-bit sign-magnitude offset trim (t5 is the sign, t0 the
LSB). A positive code raises the threshold. The trim pair is half the width of
the input pair and has its own clocked tail. The sign chooses which trim gate
the R-2R DAC drives, so codes +0 and -0 give the same threshold. Training sets
the code with the offset SAR from +0 with the cal mute on. The DAC draws about
27 uA per slicer.

.. list-table:: Slicer trim and offset, ``offset``, 32 seeds of 12 mV a device
   :header-rows: 1

   * - corner
     - first steps + / -
     - largest measured step
     - range (smaller side)
     - untrimmed sigma
     - largest residual
   * - tt
     - 2.67 / 2.67 mV
     - 2.91 mV
     - 91.5 mV
     - 18.8 mV
     - 6.2 mV
   * - ss
     - 2.31 / 2.30 mV
     - 3.06 mV
     - 89.0 mV
     - 18.9 mV
     - 4.7 mV
   * - ff
     - 3.03 / 2.66 mV
     - 2.90 mV
     - 93.9 mV
     - 18.8 mV
     - 6.2 mV

The range is measured at +-31 without mismatch. The largest step is taken next
to codes 0, 15/16 and 30/31 only; the full 63-code sweep has not been run.
With cal asserted the data left on the slicer inputs was at most 0.2 mV in the
offset runs.

Receive clocking
----------------

The clock lane's receive coil carries its own termination (``clock_term``,
200 ohm across the coil beside the preamp's 500 ohm): the coil rings at its
26 GHz self-resonance after every lobe, and at ff, with both neighbouring data
lanes switching on the clock coil, the ring's first swing cleared the
limiter's threshold. The limiter squares the forwarded clock after the clock
lane's preamp. Four AC-coupled gain stages, each a 6-fin LVT inverter on a
2-fin diode load biased at its own trip point through 2 MOhm, feed a
DC-coupled latch comparator. The ratio of its latch (4 fins) to its input
inverters (5 fins) sets the hysteresis, so the threshold is a ratio of device
sizes: it reads the same 100 ps, 3 ns and 100 ns after an edge, and an idle
receiver keeps it. The threshold code h0 h1 from the RX registers (from the
distance mode: code 0 on the long stack, code 1 on the short one) switches RVT
channels across stage 4's outputs, which lower its gain and raise the
threshold at the pins. The gain ahead of the comparator divides its offset at
the pins. The clock buffer drives the centre of the wire, and
each half is a four-section RC ladder of 160 um. Its complement output clocks
the word-clock dividers, whose clock gates are its load.

``clockrx`` runs the clock lane's TX (its own driver codes for each stack)
into both coil models, the termination, preamp, limiter, clock buffer and the
loaded wire, with both neighbouring data lanes switching their own seeded data
on the clock coil's aggressors. It covers 32 mismatch seeds of 12 mV a device
with seeded noise at the preamp input sized from a ``.noise`` run, and counts
every missing or extra edge in each 200 ps period at the far end of the wire,
from half a UI before the first rising edge. The seeds replay the TX coil
drive as a Fourier series at the bench's input, ahead of the coils. The long
stack runs on drive 15 and width 01, the short stack on drive 7 and width 01.
For every seed it also ramps two copies of the limiter across the long
stack's threshold 100 ps, 3 ns and 100 ns after an edge, and an idle receiver
with its clock coil quiet must never toggle.

.. list-table:: Forwarded clock at the far end of the wire, 32 seeds and both stacks, ``clockrx`` in the whole CI run, transistors
   :header-rows: 1

   * - corner
     - missing or extra edges
     - largest duty-cycle error
     - long-stack threshold 100 ps after an edge, over the seeds
     - long-stack lobe over the threshold
     - preamp output peak, long / short stack
   * - tt
     - 0
     - 5.6 ps
     - 10.3 to 19.1 mV
     - 33.0 mV
     - 95 / 215 mV
   * - ss
     - 0
     - 10.0 ps
     - 3.6 to 18.1 mV
     - 8.0 mV
     - 52 / 112 mV
   * - ff
     - 0
     - 2.5 ps
     - 10.2 to 19.6 mV
     - 53.3 mV
     - 111 / 309 mV

The threshold reads within 2.2 mV at 100 ps, 3 ns and 100 ns after an edge
in every seed at tt and ff, and at ss in every seed but one: seed 9's upper
threshold is 3.6 mV 100 ps after an edge and 9.9 mV 3 ns after it, which is
not traced yet. No seed's idle receiver toggled. The threshold is a
compromise between the corners. After each trailing lobe the coil rings at
its self-resonance, and at ff, where the lobes are 2.6 times those at ss, the
ring's first swing with the neighbours' share cleared the threshold until the
termination took it down. The termination also takes lobe off at ss, so the
long stack's lobes clear the threshold there by 8.0 mV in the worst seed
against the 12 mV asked for; the failure notes list the terminations and latch
ratios that were tried. The model still trains the long stack at ss with
noise on.

The delay line is sixteen SLVT inverter stages (2-fin nmos, 3-fin pmos), the
first of them the ``delay_input`` block that every lane also hangs on the
clock wire. 127 unit loads (7-fin SLVT nmos gates) sit on the stage nodes,
load k on stage (k - 1) mod 16 + 1, so neighbouring codes alternate between
rising and falling stages. Each load's source and drain are one register
output, the active-low thermometer enable ``eb_k``, which is low for every k
up to the code. The line ends in a buffer, a phase splitter and a two-stage
driver on each clock. The odd clock's 4-bit signed skew trim (v = -8 k3 + 4
k2 + 2 k1 + k0) puts binary-weighted loads on both of its driver nodes, a
pmos half on the node that rises with the sampling edge and an nmos half on
the node that falls, and the weight-8 load is on while k3 is low, so v = 0
sits mid-range. Each trim bit keeps its own inverter and buffer, sized with
its loads, because those keep the weights binary. The line has 199 devices.

Because the register outputs hold the loads' channels directly, the delays
depend on how firmly they do it. The benches drive every enable through 1 kOhm
with 3 fF of wire, which holds the loads firmer than the 1-fin hold inverters
of the earlier line did, and every delay came out about 4 % longer than on
that line (``delay`` at ss: range 145.7 ps against 139.6 ps, largest step 1.83
ps against 1.81 ps). With 10 kOhm in place of the 1 kOhm, static runs of the
``delay`` deck at codes 0 and 127 (transistors) give a range of 133.8 ps at ss
and 110.4 ps at ff, just over the 110 ps of ``delay_range_fast``, so the flops
that drive the enables must have an output resistance well under 10 kOhm.

.. list-table:: Delay line with the slicer, divider and demux clock loads, all 128 codes and 16 skew codes, ``delay``
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - largest step
     - 1.70 ps
     - 1.83 ps
     - 1.68 ps
   * - smallest step
     - 0.35 ps
     - 0.37 ps
     - 0.29 ps
   * - range
     - 131.7 ps
     - 145.7 ps
     - 127.8 ps
   * - ck_in to ck_out at codes 0 / 64 / 127
     - 206.9 / 273.2 / 338.5 ps
     - 271.6 / 345.4 / 417.3 ps
     - 161.7 / 225.7 / 289.4 ps
   * - skew trim at -8 / +7
     - -15.9 / +12.9 ps
     - -16.8 / +12.9 ps
     - -15.1 / +12.6 ps
   * - skew step, largest / smallest
     - 2.03 / 1.77 ps
     - 2.20 / 1.69 ps
     - 1.92 / 1.73 ps
   * - odd edge after the even edge at v = 0
     - 3.0 ps
     - 5.9 ps
     - 0.6 ps
   * - slowest tap edge (20-80 %)
     - 20.7 ps
     - 25.3 ps
     - 18.5 ps

Each sampling edge alternates light and heavy steps (0.7 and 1.4 ps on average
at tt), so two codes move the phase by about 2.1 ps. The skew trim's units are
exactly binary (9 pmos and 4 nmos fins a unit), and it reaches +-12 ps at every
corner. Its largest step at ss is 2.21 ps, over the plan's 2 ps, because the
pmos half's step falls by about 20 % across the trim at ss. No split of the
fins keeps +12 ps at ff with steps of at most 2 ps at ss. An off unit load
keeps most of its gate capacitance, so the loads that give 110 ps of range at
ff also add about 100 ps at code 0, and a stage takes about 8.8 ps at code 0
against the plan's 5 to 7 ps. This is why the clock-only path is longer than
the plan's 250 ps. At code 64 at tt the path splits as follows (from a
``drift`` deck before the limiter's hysteresis was raised, 308.9 ps in all):
limiter 28.7 ps from the lobe's half height, clock buffer 15.9 ps, one wire
half 1.8 ps, ``delay_input`` 9.0 ps, the other 15 line stages 195.5 ps
(alternating 10.6 and 15.2 ps), and the tail (fork, pass gate, predriver and
driver) 58.1 ps. The predriver's balance loads make its p-to-n step alone
22.9 ps.

The replica ring is eleven stages of the delay line's own cell (an enable
NAND and ten stage inverters), each stage node loaded by unit loads on the
rails, three on at odd stages and four at even ones. Two TSPC toggles divide
it by four for the ring counter. ``drift`` (tt devices, in the whole CI run)
gives these frequencies at ring_out.

.. list-table:: Replica ring, ``drift``, tt devices
   :header-rows: 1

   * - supply, temperature
     - ring_out
   * - 0.735 V, 25 C
     - 883.06 MHz
   * - 0.70 V, 25 C
     - 857.03 MHz
   * - 0.665 V, 25 C
     - 827.24 MHz
   * - 0.70 V, 125 C
     - 797.56 MHz

In mission mode the delay code follows c1 = (K + c0) f1/f0 - K with K = 242
steps, measured from the path at codes 0 and 127. ``drift`` times the
clock-only path (limiter input to the even slicer's clock, with the buffer,
one wire half and its dummy inputs, and three lanes at codes 0, 64 and 127 on
its far tap) at both ends of each move and applies the rule to the ring's
frequencies. The path at 0.70 V and 25 C is 251.7 ps at code 0, 318.3 ps at
code 64 and 384.0 ps at code 127, against the 250 ps that the plan budgeted
at code 64.

.. list-table:: Sampling-point move, ``drift``, tt devices (untracked / tracked, ps, code after tracking)
   :header-rows: 1

   * - move
     - code 0
     - code 64
     - code 127
   * - 0.735 to 0.665 V, 25 C
     - +23.02 / clipped
     - +24.33 / +4.34 (45)
     - +25.39 / +1.17 (104)
   * - 0.665 to 0.735 V, 25 C
     - -23.02 / -6.55 (16)
     - -24.33 / -2.61 (85)
     - -25.39 / clipped
   * - 25 to 125 C, 0.70 V
     - +20.08 / clipped
     - +24.49 / +1.18 (43)
     - +28.85 / -0.10 (101)
   * - 125 to 25 C, 0.70 V
     - -20.08 / -1.38 (18)
     - -24.49 / -0.52 (87)
     - -28.85 / clipped

The tracked move reaches 6.55 ps at code 0 when the supply rises, over the
6 ps row, against 28.8 ps untracked; the pending list carries it. The path at
code 0 moves 8.7 % over the 70 mV step and the ring 6.7 %. It was 3.0 ps
with the earlier limiter, so the likely cause is the new limiter's LVT gain
stages, whose delay the ring's SLVT stages do not copy; the path has not yet
been timed stage by stage to show it. A code at the end of the range saturates and sets
``track_clipped`` when the path moves away from it, which asks for a
retrain. The rule scales K plus the code by one ratio, so one ring can only
sit between the two ends of the line. A fast supply droop still moves the
sampling point by the path's sensitivity, about 0.35 ps per mV at code 64
(24.3 ps over 70 mV).

The demultiplexer retimes each slicer's output on the phase opposite its
clock, using local copies of ck and ckb delayed by about 40 ps at tt. It
shifts bits through a 5 GHz chain whose stages alternate phases and loads four
at a time into a word register on a capture edge about 64 ps after ck4. The
flops are dynamic, and no node floats for more than 400 ps.

.. list-table:: Demux window on the delay line, code 64, skew -8 and +7, inputs 2 to 300 mV, ``demux``
   :header-rows: 1

   * - corner
     - smallest window
     - where
     - slicer clock to q, 2 mV
     - slicer clock to q, 300 mV
   * - tt
     - 40.0 ps
     - setup, odd word register
     - 41.4 ps
     - 18.3 ps
   * - ss
     - 37.8 ps
     - hold, even word register
     - 59.0 ps
     - 25.7 ps
   * - ff
     - 38.0 ps
     - setup, odd word register
     - 29.6 ps
     - 13.6 ps

The retime flop itself has 55 to 93 ps of window. With the retime flop clocked
on its own slicer's phase (the planted fault) the window falls to 0.008 ps
(tt), 0.61 ps (ss) and 0.061 ps (ff) in the whole signoff run.

Training
--------

Training binds the receiver's codes to the stack it finds. There is no back
channel, so the two dies are ordered by software. A write of the TX die's CTRL
with mission at 0 returns its lanes to the training frame at the next frame
start. Software then writes the RX die's distance mode, sets ``train_start``,
waits for ``train_done`` and finally sets mission on the TX die. Training never
starts at reset, and ``rx_valid`` stays low while it runs.

The frame is 128 bits: one PRBS7 period and one extra one, placed right after
the period's run of seven ones. The run of eight ones that this makes occurs
nowhere else, so it marks the word boundary. Even lanes send x^7 + x^6 + 1 and
odd lanes its reciprocal x^7 + x + 1, each with its own checker, so a lane
whose coil is open cannot lock onto a neighbour's frame. The checker predicts
every bit from the seven before it, skips the predictions that touch the extra
bit, and takes a frame as good only when it also holds exactly 65 ones, because
an all-zero stream passes any self-synchronising PRBS7 check. Each failed
prediction is counted on the slicer that made the bit (even bits come from the
even slicer), so a single flipped bit counts once.

The sequencer runs on ``ref``, so a dead forwarded clock cannot stop its
time-outs. Each lane's receive logic answers the sequencer in dwells. A count
dwell takes 32 samples of each slicer (14 ref cycles), and a check dwell waits
a few words for new codes to pass the slicers, then checks one whole frame from
marker to marker (20 to 28 ref cycles, 32 to 45 ns, or 36 cycles when no
marker comes).

.. list-table:: Training steps
   :header-rows: 1
   :widths: 18 52 12 18

   * - step
     - what
     - time-out
     - flag
   * - clock detect
     - a Gray counter on word_rx, read from ref, must advance at 625 MHz within
       1 % over a window; it passes in 401 ref cycles at any phase and at
       +-200 ppm, and never when the clock is stopped or toggled by noise
     - 1 us
     - ``clock_timeout``
   * - offset calibration
     - cal mute on, all 16 slicers at once, a 6-bit SAR from code +0 with a
       majority of 32 samples a step, the same steps as the offset bench's SAR
     - 1 us
     - ``cal_fail`` per slicer
   * - pulse-peak search
     - the marker hunt at every eighth delay code over the whole range (the odd
       slicer's skew moves to +6, then -6, after a round without the marker);
       every eighth code from the marker's code; every code within +-8 of the
       best; at each code a 5-step threshold probe on the even slicer on the
       side of the trim range with more room, in signed saturating arithmetic;
       the phase at the centre of the highest run; then the odd slicer's skew
       by the same probe, every fourth code and then within +-3
     - 14 us
     - ``lane_timeout``, ``height_clipped``
   * - word alignment and deskew
     - bit slip until the marker sits at bits 8 to 15 of a word, then the lanes
       lined up on the same marker word
     - 2 us
     - ``lane_timeout``
   * - ring reference
     - the replica ring counted over exactly 1024 ref cycles; each lane keeps
       f0 with its code c0
     - 2 us
     - none

A probe stops early when a failed step shows that its code cannot beat the
best height found so far. The chosen code always gets all five steps, so its
HEIGHT register is exact. A height that reaches the end of the trim range sets
``height_clipped``. The phase then goes to the centre of the clipped plateau,
which on the long stack is the normal case at tt and ff, because the trailing
lobe there exceeds the trim range of about +-92 mV. Where two codes a UI apart
reach the same peak, the search keeps the one nearer code 64, so tracking has
room both ways.

In mission mode the tracker counts the ring every 2 us and moves each lane's
delay code by the rule c1 = (K + c0) f1/f0 - K once the code is half a step
off, by the whole difference, one step a ref cycle. Every write of a delay code
by training, the margin check, a distance-mode change or software restarts the
window and takes f0 again with the new c0, and the lane is held until then. A
code that would pass 0 or 127 stays there and sets ``track_clipped``, which asks
software for a retrain. The rule's K is a register (TRACK_K), which the
characterisation measures at each corner.

On the model (``model`` bench in the whole CI run of this release, noise on)
training takes 9.7 us on the long stack and 9.1 us on the short stack at tt,
9.0 and 10.1 us at ss, and 8.5 and 9.2 us at ff, against the 20 us limit.
Every open data coil flags its own lane only, on both stacks, and the open
clock coil with noise on flags ``clock_timeout``, at every corner.

.. figure:: plots/training_trace.png

   Lane 0 while training on the model at tt: the delay code and the probe's
   trim code against time. The delay code moves in steps of eight codes
   through the marker hunt and the coarse sweep and then in single codes,
   and each probed code shows as a burst of trim codes.

Software can ask for a margin check (CTRL bit 3). The RX probes the lane's own
code and the codes either side for one dwell each with the stored height and
keeps the code with the fewest errors. ``rx_valid`` is low while it runs. A
change of distance mode reruns the search and the alignment.

.. include:: registers.rst

Real-number model
-----------------

The model (``model/``) is SystemVerilog with ``real`` values, one module a
block, and wraps the RTL of both dies: eight data lanes, the clock lane, the
sequencer and the registers. It runs in Verilator. It does not step a time
grid. Each lane's serialiser places its bits on its coil as they leave the
RTL, and at each slicer clock edge the slicer input is computed as the sum of
the recent bits' pulse responses, from its own coil and the two neighbouring
coils, with the preamp's saturation on that sum:

   v = sat tanh((sum over bits of M h(t - t_bit)) / sat) + offset + noise

where h is the response at the slicer input to one bit's current pulse per
unit of mutual inductance, M = k L for the own coil pair (k at 15, 30 or
35 um) and the cross-die neighbour's k for the coils either side. The clock
lane sits in the middle of the array, so lanes 3 and 4 have it as a
neighbour. h is worked out once at load as the EMF of the driver's current
table, M dI/dt on a 1 ps grid (a centred difference), convolved with the
front end's impulse response. A bit leaves on phase k mod 4 for its place k
in the 8-bit group, as in the serialisers, and its pulse sits at its slot
start plus the shift that its phase and polarity have in the TX runs. The
slicer compares v with the threshold of its trim code at its aperture after
the clock edge, with Gaussian noise of the ``.noise`` rms from a fixed seed
when noise is on.

The clock lane uses the same sum at the limiter's input with the clock front
end's response. The limiter passes it, and its own noise, through two equal
poles of its measured band and switches at the offset plus or minus its
hysteresis. Its edges then take the limiter's delay and the buffer and wire
delay of their own direction to the delay lines. The delay line is 19
inversions long, so the even slicer's clock rises ``delay_ps`` after the
forwarded clock falls and the odd slicer's ``delay_odd_ps`` plus the skew
trim's delay after it rises, each at the count of the lane's thermometer
enables. The replica ring runs at its characterised frequency, or at the
frequency of the receive supply of the drift case.

The timing is built to place each slicer's sampling instant within 1 ps of
the transistor lane's at every corner. ``lane`` checks it on its own run: it
takes each slicer's instant less the rising zero crossing of the lobe it
samples, averaged over the compared bits, and model lane 2 (a neighbour on
either side, like the transistor victim) reports the same at the same codes.
The crossing is used rather than the lobe's peak because a clocked StrongARM
kicks its input just before its sample and bends the lobe's top.

.. list-table:: Sampling instants and margins, model lane 2 against the transistor lane (``lane`` in the whole CI run, long stack, noise off while training)
   :header-rows: 1

   * - corner
     - trained delay, skew
     - instant after the lobe's crossing, even and odd (transistors)
     - model less transistors
     - margin, transistors and model
   * - tt
     - 45, -1
     - 11.79, 12.12 ps
     - -0.08, -0.14 ps
     - 127.1 and 130.3 mV (2.5 %)
   * - ss
     - 50, -1
     - 17.47, 17.55 ps
     - -0.22, -0.38 ps
     - 62.3 and 66.5 mV (6.7 %)
   * - ff
     - 106, 1
     - 10.19, 12.10 ps
     - -0.00, -0.01 ps
     - 160.2 and 182.4 mV (13.8 %)

The lane runs at a 1 ps step at ff and at 2 ps at tt and ss.

Every parameter comes from small transistor runs at the corner, made by
``benches/characterise.py`` each time a model or lane bench starts (nothing
is cached between benches).

.. list-table:: Model parameters and the runs that measure them
   :header-rows: 1
   :widths: 35 65

   * - parameter
     - run
   * - driver current for a one and a zero at the long and short codes, and
       each phase's pulse time for both polarities
     - the TX alone into the long coils, a one and a zero on every phase
       each between two pulses of the other sign, the current in the coil's
       inductance
   * - coil L, R, C and k at 15, 30 and 35 um, cross-die neighbour k
     - the coil script with the corner's resistor and capacitor scale
   * - front-end impulse response, preamp gain, band and saturation
     - AC analysis from an EMF in series with the RX coil into the preamp,
       ac_couple and both slicers, a large pulse for the saturation, and a
       copy with clocked slicers whose lobe shift moves the response
   * - clock front-end response
     - a transient of the clock preamp with the limiter's latch held
   * - noise at the slicer and the limiter input
     - ``.noise`` of the same front ends, 0.1 to 100 GHz
   * - data left in cal, AC-coupling time constant
     - the same AC deck with cal asserted, and its low corner
   * - slicer threshold against trim code, aperture
     - slicer transients at codes 0, 1, 4, 8, 16, 24 and 31 of each sign,
       interpolated in each half; the aperture on the slicer's own clock edge
   * - limiter hysteresis, offset, band and delay
     - slow ramps both ways, the smallest 20 ps pulse that switches it, and
       the end-to-end clock lane run
   * - buffer and wire delay of each edge direction, duty-cycle error
     - the end-to-end clock lane run with the lane's loads on the wire: what
       is left of each direction's far-end arrival after the model
       limiter's decision on the composed clock input
   * - delay of each clock against code, and skew code
     - the loaded delay line at codes 0, 1, 32, 33, 64, 65, 96, 97, 126 and
       127, each parity through the nearest four of its codes, and every
       skew code, moved onto the lane's own line at code 64 on the clock
       lane's far tap
   * - ring frequency, and path and ring at 0.735 and 0.665 V
     - the replica ring and the clock-only path at codes 0, 64 and 127
   * - K of the tracking rule
     - the path at codes 0 and 127

``benches/composition.py`` checks the chain: a one and a zero on every TX
phase, composed from the driver tables, the phase shifts, M and the impulse
response, against the same pulses through the transistor driver, coils and
front end, whose slicers are clocked at the lobe as in the lane. Each lobe is
timed at its rising zero crossing, as the lane's timing check times it.

.. list-table:: Composition check (the eight lobes of ``composition``, long stack)
   :header-rows: 1

   * - corner
     - transistor zero crossings after the slot start
     - model less transistors, crossing
     - model less transistors, peak
   * - tt
     - 164.31 to 165.00 ps
     - -0.02 to +0.05 ps
     - +7.8 to +13.9 mV (at most +9.3 %)
   * - ss
     - 216.87 to 217.93 ps
     - -0.03 to +0.11 ps
     - +7.9 to +8.6 mV (at most +12.3 %)
   * - ff
     - 127.89 to 128.42 ps
     - +0.04 to +0.12 ps
     - +5.9 to +8.9 mV (at most +4.2 %)

The transistor peaks are the lower because each clocked slicer kicks its
input just before its sample. With the slicers held in reset, the
characterisation's own check of an isolated pulse puts the composed peak
within 3.7 % (tt), 1.6 % (ss) and 5.1 % (ff) of the transient's, at the same
1 ps sample.

The model leaves out the coupling between the TX coils of one die, which
changes the driver current by well under a percent, the slicers' kickback on
their inputs, the divider's pull on each even edge (it takes the four states'
mean), and any droop of the supply faster than the ring's 2 us window.

Overload
--------

With the driver at long-stack codes on the short-stack coils at ff the slicer
input swings to 496 mV, and ``overload`` compared 256 PRBS7 bits through both
demuxes with no error (bench clock at the trailing-lobe peak). The bench checks
the driver's bits on the coil current at the largest value within the UI after
each strobe, which is where the coil pulse falls at every corner.

Crossed corners
---------------

The locked corners pair slow devices with heat and low supply, and fast
devices with cold and high supply. ``make crossed`` runs each block bench once
at four crossings of the same ranges that they leave out, and holds each
figure to its bench's rows. The runs are outside CI, on transistors, with the
blocks of this release.

.. list-table:: Crossed corners
   :header-rows: 1

   * - name
     - devices
     - supply
     - temperature
     - resistors and capacitors
   * - ss_cold
     - ss
     - 0.665 V
     - -40 C
     - x1.2
   * - ff_hot_low
     - ff
     - 0.665 V
     - 125 C
     - x0.8
   * - ss_small_rc
     - ss
     - 0.665 V
     - 125 C
     - x0.8
   * - ff_large_rc
     - ff
     - 0.735 V
     - -40 C
     - x1.2

.. list-table:: Block benches at the crossed corners (``make crossed``, transistors)
   :header-rows: 1

   * - bench and figure
     - ss_cold
     - ff_hot_low
     - ss_small_rc
     - ff_large_rc
   * - ``pulse``, smallest trailing-lobe peak
     - 123.9 mV
     - 118.6 mV
     - 90.9 mV
     - 167.0 mV
   * - ``pulse``, noise at the slicer input
     - 4.4 mV
     - 5.1 mV
     - 5.2 mV
     - 4.4 mV
   * - ``pulse``, phase spread / current ahead of a pulse
     - 0.053 ps / 0.092 mA
     - 0.027 ps / 0.070 mA
     - 0.025 ps / 0.068 mA
     - 0.028 ps / 0.071 mA
   * - ``pulse``, shoot-through, worst leg
     - 0.002 mA
     - 0.203 mA
     - 0.351 mA
     - 0.000 mA
   * - ``delay``, largest / smallest step
     - 1.69 / 0.23 ps
     - 1.82 / 0.25 ps
     - 1.85 / 0.30 ps
     - 1.70 / 0.15 ps
   * - ``delay``, range
     - 124.1 ps
     - 135.9 ps
     - 140.1 ps
     - 121.1 ps
   * - ``delay``, skew trim at -8 / +7, largest step
     - -15.8 / +12.6 ps, 2.05 ps
     - -17.2 / +13.5 ps, 2.21 ps
     - -16.8 / +13.0 ps, 2.19 ps
     - -15.1 / +12.5 ps, 1.95 ps
   * - ``offset``, residual / untrimmed sigma, 32 seeds
     - 6.2 / 17.6 mV
     - 5.2 / 20.2 mV
     - 5.7 / 19.5 mV
     - stopped at seed 19
   * - ``clockrx``, missing or extra edges / duty-cycle error
     - 0 / 4.2 ps
     - 0 / 3.0 ps
     - 0 / 5.0 ps
     - 0 / 2.2 ps
   * - ``demux``, smallest window
     - 37.7 ps
     - 39.1 ps
     - 34.7 ps
     - 36.7 ps
   * - ``overload``, errors in 256 bits / slicer input
     - 0 / 352 mV
     - 0 / 341 mV
     - 0 / 242 mV
     - 0 / 464 mV

The ``pulse`` rows come from that bench run by hand at each crossing with the
slot merge and the kick cancellers in place. Its shoot-through at ff_hot_low
and ss_small_rc has no row, and the driver without the cancellers gave 0.29 and
0.50 mA there. Every row holds at every crossing but one. ``offset`` at
ff_large_rc stops at seed 19, whose operating point ngspice does not find
(trouble at the preamp's self-biased gate node), so that crossing has no offset
figure. It stays open. Two failures of the first crossed run were mended and
are not in the table: the pulse bench's TX found no operating point at ss_cold
and ss_small_rc until its supplies rise from zero, and the clock receiver found
none at ss_small_rc until each stack's deck took node sets on every node.
The ``delay`` and ``demux`` rows at the crossings ran on the delay line with
its hold inverters and have not been repeated since its loads moved onto the
register outputs.
