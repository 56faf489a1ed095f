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

Every figure is from transistors (schematic, ideal passives, 0.15 fF on each local net, no layout) unless the run column says otherwise. The lane and pulse rows come from the whole `signoff run` of the release; the state column says how `signoff` judged the row.

| row | figure | limit | run | state |
|---|---|---|---|---|
| `prbs_typical` | 0 errors in 256 PRBS7 bits | 0 errors | `lane`, tt, transistors, delay code 17 | met |
| `prbs_bits` at tt | 256 bits | at least 254 | `lane`, tt, transistors | met at tt |
| `prbs_corners`, `prbs_bits` at ss | 0 errors in 264 bits; 23.0 mV margin (aperture 8 ps); 0.404 pJ/bit; far-end rise 17.1 ps | 0 errors, 254 bits | `lane`, ss, transistors, delay code 33 | met at ss (the row stays open for ff) |
| `prbs_corners`, `prbs_bits` at ff | no figure: the run stops with "timestep too small" | 0 errors, 254 bits | `lane`, ff | open |
| `energy_typical` | 0.370 pJ/bit (data lane 0.326, clock lane 0.348 / 8) | at most 1.2 pJ/bit | `lane`, tt, transistors | met |
| `pulse_peak_slow` | 52.9 mV smallest trailing-lobe peak over 63 pulses (lobe 1238 mV ps, 23.2 ps wide) | at least 20 mV | `pulse`, ss, transistors | met |
| `margin_agreement` | the model is not built | within 20 % | | open |
| sampling margin | 52.2 mV smallest data-signed slicer input at the sampling instant (aperture 6 ps) | | `lane`, tt, transistors | printed |
| far-end clock | 0 missing or extra edges in 127 periods of 200 ps; 10.2 ps rise (20-80 %) | one rising and one falling edge a period | `lane`, tt, transistors | printed |
| trailing lobe at the slicer | 2100 mV ps median area (1835 smallest), 19.6 ps wide at half height | | `lane`, tt, transistors | printed |
| coils | k 0.136 (15 um), 0.0386 (30 um); 0.718 nH; 41.2 ohm; self-resonance 25.7 GHz | | `coils`, coil script (Neumann integral) | printed |

Every other row of the specification (overload, offset, clock receiver, demux, delay line, model, training, logic, flow and doubled wires) has no bench yet and stands in `signoff/pending` with its reason. The block figures from the design decks are in `doc/datasheet.rst`, the design review in `doc/design_review.rst` and the design failures in `doc/failures.rst`.

The whole CI run (`.ci/run` on a clean clone with an empty HOME, on this 8-core machine) took 34 minutes after the Debian packages were installed: `make test` reported 2057 s, of which the `signoff run` spec check took 2033 s. The benches run side by side, so the lane at tt (34 minutes with its aperture run) sets the time. The lane at ss took 32 minutes, the pulse bench at ss and the coil bench about a minute each, and the lane at ff stopped after 2 minutes.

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

`benches/lane.py` is the signoff bench `lane`. It builds one deck at the corner from signoff's header and leaf cells, with the levels in `analog/levels`:

- the data lane's `tx_lane` sending PRBS7 (x^7 + x^6 + 1, `d0` first) and the clock lane's `tx_lane` sending 1010, each on its own supply, with bench clocks and data words through 100 ohm and 15 ps edges,
- two `channel_long` instances from the coil script; the data channel's two aggressor coils are driven by bench sources with their own PRBS7 phases, as a bridge would drive them (15 ohm a side, 40 ps pulses in step with the victim's),
- `rx_clock` (preamp, limiter, clock buffer, both wire halves, word-clock dividers) on its own supply, and `rx_lane` on the far tap of the right half, with seven `delay_input` stages hung on each half of the wire for the other lanes.

Before the lane it measures the slicer's aperture at the corner (`benches/aperture.py`): steps through `ac_couple` at known offsets from the slicer's clock show how long after its clock crosses mid-supply the slicer takes its sample. The sampling instant of every bit is that clock edge plus the aperture. The bench then compares the demultiplexer outputs with PRBS7 over the ck4 words that fall in a 33-word window (256 bits at tt) after 8 words of start-up, at the best of every bit offset and of the two even/odd word orders, which stand in for the RX word alignment. It also reads the slicer input at each sampling instant, signed by the bit it should give, for the margin, and integrates the four supply currents over the compared window for the energy (data lane plus one eighth of the clock lane).

The lane runs on codes set by the bench, because the training logic is not built yet:

| code | value | why |
|---|---|---|
| driver current `i3..i0` | 1111 | all four legs, 8.47 mA at ss into the 41 ohm coil |
| strobe width `w1..w0` | 01 | 32 ps at tt; code 00 is swallowed by the predriver |
| slicer trims | 0 and 0 | the lane has no mismatch |
| delay code | tt 17, ss 33, ff 29 | from a scan of the sampling phase of an earlier lane run at each corner, between the even and odd slicers' lobe peaks |

The delay codes are set by hand from lane runs and stand in for the pulse-peak search. The codes that the logic finds on the model replace them when the logic lands, and `margin_agreement` stays open until then.

## Repository

| folder | holds |
|---|---|
| `analog/` | one block a file, and the levels `tx_lane`, `rx_lane` and `rx_clock` in `analog/levels/` |
| `coil/` | the coil script, which writes `build/channel_long.sp` and `build/channel_short.sp` |
| `benches/` | the command benches (`lane.py`, `pulse.py`), their measurement code, and design decks for each block in `benches/blocks/` |
| `signoff/` | `gelic.toml`, the copy of the locked limits and `pending` |
| `tests/` | tests of the scripts, with `cases/`, `fixtures/` and `standins/` |
| `doc/` | datasheet, design review, failure notes and plots |
