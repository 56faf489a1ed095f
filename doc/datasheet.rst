Gelic datasheet
===============

Gelic is one transmit and receive slice of an inductive-coupling link between
stacked dies, on ASAP7 at 0.7 V. Each of nine coil pairs (eight data lanes and
a forwarded clock) carries 10 Gb/s as one bipolar current pulse a bit. This
sheet gives the figures of the transistor blocks. Every figure names the bench
and corner that made it, and all of them are schematic (transistor)
simulations with ideal passives and 0.15 fF on every local net. Nothing here
is from a layout.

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
loads one weak stage. The H-bridge drives the coil while the strobe is high.
Its data is held in a latch that is transparent while the strobe is low, so
the bit cannot change under a pulse. Each side of each leg is interlocked: a
high side turns on only once the gate of its low side is below the threshold
of an SLVT sense device, and a low side only once its high side's gate is
back near vdd. The high sides take their fire line two stages after the low
sides, so the coil pulse keeps the strobe's width. Both low sides are on
between pulses.

.. list-table:: Long-stack codes (drive 15, width 01), ``pulse``, transistors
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
     - 150.9 mV
     - 2394 mV ps, 16.8 ps
     - 11.92 mA, 17.5 ohm
     - 67 ps
     - 42.3 ps
     - 0.042 mA
     - 0.241 pJ/bit
   * - ss
     - 71.1 mV
     - 1479 mV ps, 21.1 ps
     - 8.75 mA, 26.6 ohm
     - 89 ps
     - 28.7 ps
     - 0.065 mA
     - 0.247 pJ/bit
   * - ff
     - 186.9 mV
     - 2842 mV ps, 15.5 ps
     - 16.16 mA, 12.5 ohm
     - 53 ps
     - 54.8 ps
     - 0.033 mA
     - 0.237 pJ/bit

.. list-table:: Strobe width and peak coil current by width code, full drive, ``pulse``
   :header-rows: 1

   * - code (w1 w0)
     - tt
     - ss
     - ff
   * - 00
     - 29.2 ps, 8.46 mA
     - 42.0 ps, 7.43 mA
     - 21.1 ps, 8.32 mA
   * - 01
     - 33.1 ps, 9.85 mA
     - 46.7 ps, 8.13 mA
     - 25.1 ps, 10.97 mA
   * - 10
     - 36.8 ps, 10.51 mA
     - 50.9 ps, 8.38 mA
     - 28.4 ps, 12.23 mA
   * - 11
     - 40.5 ps, 10.91 mA
     - 56.0 ps, 8.52 mA
     - 32.0 ps, 13.11 mA

Every code is usable at every corner: each bit arrives right, the peak current
is at least half the bridge's settled current, and the latched bit settles at
least 5 ps before the strobe rises. The thinnest cases are code 00 at ff
(51.5 % of the settled current) and code 11 at ss (8.4 ps of setup). The
distance mode uses drive 15 with width 01 on the long stack and drive 2 with
width 00 on the short stack.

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

The limiter switches on the trailing lobes with about +-4 mV of hysteresis
(+-3.5 to 4.5 mV at ss in ``clk_hysteresis``). The clock buffer drives the
centre of the wire, and each half is a four-section RC ladder of 160 um.

.. list-table:: Clock chain on the stand-in channel, ``clk_chain``
   :header-rows: 1

   * - corner
     - far-end 20-80 % rise
     - duty-cycle error
     - TX pulse to far-end edge
     - receiver current
   * - tt
     - 10.6 ps
     - 0.11 ps
     - 61 ps
     - 1.12 mA
   * - ss
     - 17.7 ps
     - 0.76 ps
     - 92 ps
     - 1.00 mA
   * - ff
     - 6.6 ps
     - 0.16 ps
     - 48 ps
     - 1.41 mA

The delay line has 32 inverter stages with 127 switched MOS-gate loads and a
row and column thermometer decoder. At tt its insertion delay is 351 ps at
code 0 and it steps about 1.1 ps a code (``dl_delay``, codes 0, 16 and 24).
Its range at ff is 130.5 ps. The sweep of all 128 codes on the present
decoder has not been run, so the step and monotonic rows stay open.

The demultiplexer retimes each slicer on the opposite phase and captures four
bits on a delayed ck4 edge. In ``dl_demux`` every data change stayed at least
40.2 ps (tt), 31.6 ps (ss) and 29.8 ps (ff) from its capturing edge, for
slicer delays of 18 and 60 ps.
