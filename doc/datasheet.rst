Gelic datasheet
===============

Gelic is one transmit and receive slice of an inductive-coupling link between
stacked dies, on ASAP7 at 0.7 V. Each of nine coil pairs (eight data lanes and
a forwarded clock) carries 10 Gb/s as one bipolar current pulse a bit. This
sheet gives the figures of the first-cut transistor blocks. Every figure
names the bench and corner that made it, and all of them are schematic
(transistor) simulations with ideal passives and 0.15 fF on every local net.
Nothing here is from a layout.

The lane figures of the release are in the README's results table and come
from the signoff benches ``lane`` and ``pulse``. The figures below come from
the design decks in ``benches/blocks/`` and were run once each while the
blocks were sized. Some receive decks ran on the stand-in channel in
``tests/standins/`` (0.9 nH, 35 ohm, k = 0.03) before the coil script wrote
its own; those rows say so.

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
each bit and the H-bridge drives the coil while it is high. Width code 0 is
swallowed by the predriver's break-before-make skew and is not used.

.. list-table:: Long-stack codes (drive 15, width 1), ``tx_lane_prbs``, 40 PRBS7 bits
   :header-rows: 1

   * - corner
     - peak coil current
     - pulse width at half height
     - bridge resistance
     - TX energy
   * - tt
     - 10.4 mA
     - 30.4 ps
     - 18.4 ohm
     - 0.269 pJ/bit
   * - ss
     - 8.47 mA
     - 42.1 ps
     - 27.7 ohm
     - 0.313 pJ/bit
   * - ff
     - 10.2 mA
     - 22.0 ps
     - not measured
     - 0.224 pJ/bit

.. list-table:: Strobe width and peak current by width code, full drive, ``tx_pulse_gen``
   :header-rows: 1

   * - code (w1 w0)
     - tt
     - ss
     - ff
   * - 00
     - 21.8 ps, 1.2 mA
     - 39.5 ps, 8.2 mA
     - 8.9 ps, 0 mA
   * - 01
     - 32.0 ps, 10.4 mA
     - 50.8 ps, 8.5 mA
     - 20.8 ps, 10.2 mA
   * - 10
     - 41.0 ps, 11.1 mA
     - 62.3 ps, 8.5 mA
     - 29.8 ps, 13.2 mA
   * - 11
     - 50.6 ps, 11.4 mA
     - 76.8 ps, 8.5 mA
     - 39.2 ps, 14.4 mA

Receiver front end
------------------

The preamp is a pair of self-biased 28-fin SLVT inverters with a resistive
load across the outputs and 500 ohm across the inputs to damp the coil. It
inverts, so a one gives a positive trailing lobe at the slicer input.

.. list-table:: Preamp and coupling into both slicers, ``rx_preamp_ac``
   :header-rows: 1

   * - corner
     - gain, with coupling
     - coupling loss
     - -3 dB from the coil
     - current
   * - tt
     - 7.26
     - 4.4 %
     - 27.2 GHz
     - 0.545 mA
   * - ss
     - 5.61
     - 3.9 %
     - 19.8 GHz
     - 0.40 mA
   * - ff
     - 8.05
     - 5.6 %
     - 37.8 GHz
     - 0.80 mA

.. list-table:: Slicer trim, ``rx_slicer_trim`` (code 0 to +1 and to -1, range at +-31)
   :header-rows: 1

   * - corner
     - first steps
     - range
   * - tt
     - 3.27 / 3.60 mV
     - -81.3 / +81.4 mV
   * - ss
     - 3.09 / 3.42 mV
     - -80.4 / +79.6 mV
   * - ff
     - 3.59 / 3.92 mV
     - -84.0 / +83.2 mV

.. list-table:: Slicer clock to q, rising / falling, ``rx_slicer_delay``
   :header-rows: 1

   * - corner
     - 2 mV input
     - 300 mV input
   * - tt
     - 40.7 / 33.7 ps
     - 31.2 / 23.8 ps
   * - ss
     - 56.9 / 46.6 ps
     - 42.8 / 31.9 ps
   * - ff
     - 30.4 / 25.5 ps
     - 23.7 / 18.5 ps

With cal asserted at ff and the pulse train running on the stand-in channel
(``rx_front_cal``), the largest data-signed residue at the slicer inputs is
0.27 mV. The slicers' own clock kickback adds a 3.1 mV spike 20 ps after each
edge, which does not depend on the data.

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
