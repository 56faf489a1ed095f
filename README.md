# Gelic

Gelic is an inductive-coupling die-to-die transmit and receive slice for stacked logic dies, on the ASAP7 predictive FinFET kit at 0.7 V. Eight data lanes and one forwarded-clock lane each own a coil pair and carry 10 Gb/s. One die serves a short stack (15 um between the coils) and a long stack (30 um). Each bit is one bipolar current pulse in the transmit coil, the receive coil sees it as a doublet, and the slicers sample the trailing lobe at its peak on the forwarded clock. Every block is hand-written transistor SPICE.

This release holds the whole lane on first-cut transistors: a PRBS7 stream crosses the long-stack coils with both neighbouring coils switching and comes back through the slicers and demultiplexers. The training logic, the real-number model and the remaining block benches are not built yet, and `signoff/pending` lists each of them.

## Block diagram

```
 TX die, one lane (bench words at 1.25 GHz in place of the RTL 16:8 stage)
   d0..d7 -> ser8to4 -> q0..q3 (2.5 Gb/s) -> ser4to1 -> data (10 Gb/s) ---------+
   ph0..ph3 (2.5 GHz) -> pulse_gen -> strobe --------------------------> coil_driver (H-bridge)
                                                                            | TX coil
                  channel_long / channel_short: victim pair and two aggressor TX coils
 RX die                                                                     | RX coil
   preamp -> ac_couple (cal mute) -> slicer even (ck)  -> demux1to4 -> e0..e3 (1.25 Gb/s)
                                  -> slicer odd  (ckb) -> demux1to4 -> o0..o3
 clock lane: TX sending 1010 -> coils -> preamp -> limiter (hysteresis) -> clock_buffer
   -> centre-fed wire, two 160 um halves -> delay_line (7-bit, one a lane) -> ck, ckb
   -> rx_divider -> ck4 to the demuxes
```

## Results

RESULTS_TABLE

## Setting up and running

Two commands do everything on a fresh machine with the tools below installed:

| command | what it does |
|---|---|
| `make lane` | builds the Python environment, the corner headers and the coil channels, then runs the transistor lane at tt and prints errors, bits, energy and margin |
| `make test` | the same build, then the script tests (pytest) and the whole `signoff run signoff/gelic.toml` |

`.ci/run` installs the Debian packages it uses, prints `signoff/pending` and calls `make test`. `make pulse` runs the pulse bench at ss, and `CORNER=ss make lane` runs the lane at another corner.

The project needs these tools on the machine:

| tool | use |
|---|---|
| `signoff` | the project's sign-off. It runs every bench at tt, ss and ff and holds each figure to the specification's limits. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. |
| ngspice 45 with OSDI | every circuit simulation |
| the ASAP7 kit under `$PDK_ROOT` | BSIM-CMG models (`models/osdi/bsimcmg.osdi`, `models/ngspice/7nm_*.pm`) |
| Python 3.11 | the coil script and the bench scripts (numpy, scipy, matplotlib and pytest are pinned in `requirements.txt` and installed into `build/venv`) |

## Lane bench

LANE_SECTION

## Repository

| folder | holds |
|---|---|
| `analog/` | one block a file, and the levels `tx_lane`, `rx_lane` and `rx_clock` in `analog/levels/` |
| `coil/` | the coil script, which writes `build/channel_long.sp` and `build/channel_short.sp` |
| `benches/` | the command benches (`lane.py`, `pulse.py`), their measurement code, and design decks for each block in `benches/blocks/` |
| `signoff/` | `gelic.toml`, the copy of the locked limits and `pending` |
| `tests/` | tests of the scripts, with `cases/`, `fixtures/` and `standins/` |
| `doc/` | datasheet, design review, failure notes and plots |
