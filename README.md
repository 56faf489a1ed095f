# Gelic

Gelic is an inductive-coupling die-to-die transmit and receive slice for stacked logic dies, on the ASAP7 predictive FinFET kit at 0.7 V. Eight data lanes and one forwarded-clock lane each own a coil pair and carry 10 Gb/s. One die serves a short stack (15 um between the coils) and a long stack (30 um). Each bit is one bipolar current pulse in the transmit coil, the receive coil sees it as a doublet, and the slicers sample the trailing lobe at its peak on the forwarded clock. Every block is hand-written transistor SPICE.

This release holds every analog block on transistors, the SystemVerilog logic of both dies (PRBS7 frames, the 16:8 and 8:16 stages with bit slip and lane FIFOs, the registers, offset calibration, the pulse-peak search, the training sequencer and the tracker), and a real-number model of all eight lanes and the clock lane that wraps that logic. The lane trains itself: each lane bench characterises the blocks at its corner, trains the model with the RTL, and runs the transistor lane on the codes that training found. The logic's OpenROAD flow and the doubled-wire benches are not built yet, and `signoff/pending` lists them with every row that is still open.

## Block diagram

```
 TX die, one lane
   gelic_tx: frame or payload, 16 bits at 625 MHz -> 16:8 -> d0..d7 (1.25 GHz)
   d0..d7 -> ser8to4 -> q0..q3 (2.5 Gb/s) -> ser4to1 -> data (10 Gb/s) ---------+
   ph0..ph3 (2.5 GHz) -> pulse_gen -> strobe ----------------> coil_driver (latch, H-bridge)
                                                                            | TX coil
                  channel_long / channel_short: victim pair and two aggressor TX coils
 RX die                                                                     | RX coil
   preamp -> ac_couple (cal mute) -> slicer even (ck)  -> demux1to4 -> even0..3 (1.25 Gb/s)
                                  -> slicer odd  (ckb) -> demux1to4 -> odd0..3
 clock lane: TX sending 1010 -> coils -> clock_term -> preamp -> limiter (hysteresis) -> clock_buffer
   -> centre-fed wire, two 160 um halves -> delay_input -> delay_line (eb1..eb127, k0..k3)
   -> ck, ckb -> rx_divider -> ck4 to the demuxes
   clock_buffer outb -> rx_divider x2 -> word clock (625 MHz)
   replica_ring (delay-line stage cells) -> ring_out (912 MHz at tt) -> tracking counter
 RX logic (gelic_rx, on ref at 625 MHz): per lane 8:16 with bit slip, PRBS7 checker and
   lane FIFO into the word clock; deskew; registers; clock detect, offset SAR, pulse-peak
   search, word alignment; tracker; active-low thermometer enables eb1..eb127 to each delay line
```

## Results

Every figure comes from the whole `signoff run` of the CI run described below. The run column names the bench and corner and says whether the figure is from transistors (schematic, ideal passives, 0.15 fF on each local net, no layout) or from the real-number model. The pulse rows are judged at ss and the overload rows at ff, so those benches run at that corner only. The lane runs on the codes that training found on the model at its corner (lane 0, long stack, noise off while training).

| row | figure | limit | run | state |
|---|---|---|---|---|
| `prbs_typical`, `prbs_bits` at tt | 0 errors in 256 PRBS7 bits; 119.7 mV margin (118.1 mV 1 ps early, 110.7 mV 1 ps late); far-end clock 0 edge faults in 127 periods | 0 errors, at least 254 bits | `lane`, tt, transistors, trained delay 67, skew -2, trims 0 and 0 | met |
| `prbs_corners`, `prbs_bits` at ss | 0 errors in 256 PRBS7 bits; 43.6 mV margin (48.9 mV 1 ps early, 38.5 mV 1 ps late); 0.340 pJ/bit | 0 errors, at least 254 bits | `lane`, ss, transistors, trained delay 73, skew -2 | met |
| `prbs_corners`, `prbs_bits` at ff | 0 errors in 256 PRBS7 bits; 99.1 mV margin (78.0 mV 1 ps early, 125.1 mV 1 ps late); 0.379 pJ/bit | 0 errors, at least 254 bits | `lane`, ff, transistors, trained delay 22, skew -2 | met |
| `energy_typical` | 0.352 pJ/bit (data lane 0.310, clock lane 0.331 / 8) | at most 1.2 pJ/bit | `lane`, tt, transistors | met |
| `margin_agreement` | 5.5 % at tt (model 126.3 mV), 47.5 % at ss (64.3 mV), 63.7 % at ff (162.2 mV) | within 20 % | `lane`, each corner, model against transistors at the trained codes | open at ss and ff |
| `train_short` | 8.70 us (tt), 8.66 us (ss), 8.55 us (ff) | at most 20 us | `model`, each corner, model | met |
| `train_long` | 7.41 us (tt), 9.16 us (ff); not trained at ss with noise on (the bench prints its own 30 us limit) | at most 20 us | `model`, each corner, model | open at ss |
| `open_data_coil`, `open_clock_coil` | each open data coil flags its own lane only, on both stacks, and the open clock coil with noise flags `clock_timeout` (tt, ff); at ss the clock coil case is met and the data coil case is not | flagged | `model`, each corner, model | data coil open at ss |
| `model_prbs`, `model_bits` | 0 errors in 1.024 million PRBS7 bits of eight lanes (tt, ff); 103700 errors at ss | 0 errors, at least 1e6 bits | `model`, each corner, model, noise on | open at ss |
| `model_drift_tracked` (project row) | trained at 0.735 V and run at 0.665 V: 0 errors in 80000 bits with tracking on at tt and ff (79997 and 37067 with it off); 15658 errors at ss | 0 errors | `model`, each corner, model | open at ss |
| `margin_model` (stretch) | 109.1 mV (tt), 140.3 mV (ff) smallest data-signed slicer input over the payload of eight lanes, noise off | | `model`, each corner, model | printed |
| `timing_margin` (stretch) | 0.095 UI (tt), 0.08 UI (ff), 0 (ss) at an estimated 1e-12, with the `.noise` rms (4.8 mV at tt) and 1 ps rms of random jitter, on the worst pattern at each phase | 0.25 UI | `model`, each corner, model | printed |
| `prbs_35um` (stretch) | 0 errors at tt and ff; 80000 at ss | 0 errors | `model`, each corner, model | printed |
| `logic_bench`, `logic_cases` | 4 failures in 42 cases (`cal_code_0`, `_m16`, `_m25`, `_m31` at ff: trained 0.9 to 1.9 ps off the model's peak) | 0 failures, at least 14 cases | `logic`, model on the committed tt and ff parameters | 42 cases met; failures open |
| `reset_unknowns` | 0 unknown output bits after reset | 0 | `logic`, Icarus, RTL | met |
| `pulse_peak_slow` | 71.3 mV smallest trailing-lobe peak (lobe 1477 mV ps, 21.1 ps wide) | at least 20 mV | `pulse`, ss, transistors | met |
| `offset_residual` | 6.2 mV (tt), 4.7 mV (ss), 6.2 mV (ff) largest residual over 32 seeds and both slicers | at most 8 mV | `offset`, each corner, transistors | met |
| `offset_seeds`, `offset_untrimmed` | 32 seeds; untrimmed sigma 18.8 mV (tt), 18.9 mV (ss), 18.8 mV (ff) | at least 32; at least 6 mV | `offset`, each corner, transistors | met |
| `clock_extra_edges`, `clock_seeds` | 0 missing or extra edges at tt, ss and ff over 32 seeds and both stacks | 0 edges; 32 seeds | `clockrx`, each corner, transistors | met |
| `clock_duty_error` (printed) | 3.4 ps (tt), 26.6 ps (ss), 1.8 ps (ff) | | `clockrx`, each corner, transistors | printed |
| `demux_window` | 40.0 ps (tt), 37.8 ps (ss), 38.0 ps (ff) | at least 20 ps | `demux`, each corner, transistors | met |
| `delay_step_slow` | 1.81 ps largest step over 128 codes | at most 4 ps | `delay`, ss, transistors | met |
| `delay_range_fast` | 121.1 ps | at least 110 ps | `delay`, ff, transistors | met |
| `delay_monotonic` | smallest step 0.23 ps (tt), 0.31 ps (ss), 0.14 ps (ff) | at least 0 | `delay`, each corner, transistors | met |
| `overload_fast`, `overload_bits` | 0 errors in 256 bits, 496 mV at the slicer input | 0 errors, at least 254 bits | `overload`, ff, transistors | met |
| `drift_tracked` (project row) | 3.1 ps worst tracked move (27.6 ps untracked) | at most 6 ps | `drift`, tt devices at 0.665 to 0.735 V and 25 to 125 C, transistors | met |
| noise at the slicer input | 5.1 mV rms, 0.1 to 100 GHz | | `pulse`, ss, transistors | printed |
| hold at the driver's latch | 28.7 ps | | `pulse`, ss, transistors | printed |
| coils | k 0.136 (15 um), 0.0386 (30 um); 0.718 nH; 41.2 ohm; self-resonance 25.7 GHz | | `coils`, coil script (Neumann integral) | printed |

The logic's flow and the doubled-wire rows have no bench yet and stand in `signoff/pending` with their reasons.

The block figures in more detail are in `doc/datasheet.rst`, the design review in `doc/design_review.rst` and the design failures in `doc/failures.rst`.

### CPU time of each bench

The architecture caps each block bench at 3 CPU-minutes a corner, the two 32-seed benches at 8, the lane at 15, the model bench with its characterisation at 5, and the logic bench and the flow at 20 together. These are the CPU times of the first of the two whole CI runs below (the lane's main run from the second), on this 8-core machine with up to eleven benches side by side, which made every bench about 1.3 to 1.5 times slower than when run alone (the block benches print their ngspice time, the model and logic benches the time of each part; the lane's main run was read from the process table). Each bench's `minutes` in `signoff/gelic.toml` is at least twice its largest measured time.

| bench | tt | ss | ff | cap | `minutes` |
|---|---|---|---|---|---|
| `lane` (main run only; characterisation and training add about 4 min) | 24.5 min | 22.5 min | 31.8 min (1.5 ps step) | 15 min | 120 |
| `model` (characterisation, build and cases) | 303 s | 355 s | 402 s | 300 s | 30 |
| `logic` (one run: build 116 s, testbench 328 s, reset test 7 s) | 451 s | | | 20 min with the flow | 30 |
| `pulse` (with the front-end noise and seed runs; rows at ss only) | | 128 s | | 180 s | 20 |
| `delay` | 305 s | 240 s | 320 s | 180 s | 18 |
| `offset` (32 seeds) | 341 s | 344 s | 378 s | 480 s | 20 |
| `clockrx` (32 seeds, both stacks) | 398 s | 331 s | 361 s | 480 s | 25 |
| `demux` | 115 s | 116 s | 107 s | 180 s | 6 |
| `overload` (rows at ff only) | | | 498 s | 180 s | 30 |
| `drift` (one run, tt devices) | 157 s | | | 180 s | 10 |

The lane, model, delay and overload benches are over their caps, and the pending list says so. The lane's deck holds 1706 devices against the cap of 2000 (1960 in the CI runs above, before the delay line's unit loads moved onto the register outputs). Its sources are breakpoint-free, so it runs at its 2 ps step cap (1.5 ps at ff) over 30 ns, and nine tenths of its time is device evaluation at about 20 ms a Newton iteration. A larger step stopped the run, so the 15-minute cap is out of reach on this deck (failure notes, "Lane over its CPU cap"). The model bench spends about half its time in the characterisation's small transistor runs, a fifth in building the model, and the rest in its cases. The delay bench holds each of its 128 codes for a whole clock period so that both sampling edges see every code. The overload bench's demuxes and divider are about half of its time. The whole CI run (`.ci/run` on a clean clone with an empty HOME) took 52 minutes the first time and 49 minutes (2957 s) the second, on this 8-core machine and ended SIGNOFF FAIL the first time, only because the logic fault was not yet listed, and SIGNOFF OPEN the second: every failing row, and the logic fault, which cannot be told apart while the logic bench fails on the clean design, are on the pending list, and the planted demux fault was caught.

## Setting up and running

Two commands do everything on a fresh machine with the tools below installed:

| command | what it does |
|---|---|
| `make lane` | builds the Python environment, the corner headers and the coil channels, then characterises the blocks at tt, trains the model with the RTL and runs the transistor lane on the trained codes, and prints errors, bits, energy, the margin and the model's margin |
| `make test` | the same build, then the script tests (pytest) and the whole `signoff run signoff/gelic.toml` |

`.ci/run` installs the Debian packages it uses, prints `signoff/pending` and calls `make test`. `make model` runs the model bench (and redraws the training trace), `make logic` the logic bench, `make pulse` the pulse bench at ss, `CORNER=ss make lane` runs the lane at another corner, and `make crossed` runs the block benches at the crossed corners (below).

The project needs these tools on the machine:

| tool | use |
|---|---|
| `signoff` | the project's sign-off. It runs every bench at tt, ss and ff and holds each figure to the specification's limits. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. |
| ngspice 45 with OSDI | every circuit simulation |
| the ASAP7 kit under `$PDK_ROOT` | BSIM-CMG models (`models/osdi/bsimcmg.osdi`, `models/ngspice/7nm_*.pm`) |
| Python 3.11 | the coil script and the bench scripts (numpy, scipy, matplotlib and pytest are pinned in `requirements.txt` and installed into `build/venv`) |
| Verilator 5 | the real-number model with the RTL, and the logic testbench |
| Icarus Verilog 13 | the RTL unit testbenches and the reset test |

## Lane bench

`benches/lane.py` is the signoff bench `lane`. It builds one deck at the corner from signoff's header and leaf cells, with the levels in `analog/levels`:

- the data lane's `tx_lane` sending PRBS7 (x^7 + x^6 + 1, `d0` first) and the clock lane's `tx_lane` sending 1010, each on its own supply rising from zero over 100 ps, with bench clocks and data words through 100 ohm and 15 ps edges. The clocks, words and aggressor drives are behavioural sources of the same shape as PULSE and PWL sources, because every PULSE or PWL corner is a breakpoint after which ngspice cuts its step to a tenth,
- two `channel_long` instances from the coil script. The data channel's two aggressor coils carry seeded random data, independent of the victim's, as a bridge would drive them (15 ohm a side, 40 ps pulses). Their pulses are centred on the victim's own coil-current pulses, whose phase a short run of the victim TX measures at the corner, and the bench fails unless all eight polarity combinations of victim and aggressors land on compared bits,
- `rx_clock` (preamp, limiter, clock buffer, both wire halves, word-clock dividers) on its own supply, and `rx_lane` with its delay line on the far tap of the right half, with seven `delay_input` stages hung on each half of the wire for the other lanes (each loaded as the first node of its own line). The delay line's active-low thermometer enables, its skew trim and the slicer trims are static levels through 1 kOhm, standing for the register outputs.

Before the lane it measures each slicer's aperture at the corner (`benches/aperture.py`). The slicer clock comes from a delay_input and delay_line at code 64 with the lane's own loads, so the slicers see the lane's clock edge, and input steps through `ac_couple` at known offsets from that edge show how long after its mid-supply crossing each slicer takes its sample, on a 0.5 ps grid near the flip. The bench then compares the demultiplexer outputs with PRBS7 over 32 words (256 bits) after five words of settling and pipeline, at the best of every bit offset and of the two even/odd word orders, which stand in for the RX word alignment. It reads the slicer input at each sampling instant, signed by the bit it should give, for the margin (also printed at the aperture plus and minus 1 ps), and integrates the four supply currents over the compared window for the energy (data lane plus one eighth of the clock lane). The operating point comes from a short first run at the lane's own 1 Gohm node shunts (the default solver, then KLU, then firmer shunts), with the slicers' output latches started in a stated state, and its node voltages enter the run as `.nodeset` lines.

The lane runs on the codes that training finds. The bench first characterises the blocks at its corner (`benches/characterise.py`), builds the model with the RTL, trains it on the long stack with noise off, and takes lane 0's delay, skew, trims and driver codes. It prints them with the model's margin at those codes (`model_margin_mv`) and its error against the transistor margin (`margin_error_pct`), each slicer's margin at the aperture and 1 ps either side, and each slicer's sampling instant after the rising zero crossing of the lobe it samples, against model lane 2's at the same codes (`timing_error_ps`). `benches/lanecodes.py` scans the phase of a short lane run by hand, as a check on the trained codes; it was not rerun on this release.

## Model and logic benches

`benches/model.py` is the signoff bench `model`. It characterises the blocks at the corner, builds the model with the RTL in Verilator, and runs its cases with noise on: training on both stacks, each data coil open on both stacks, the clock coil open, a million PRBS7 payload bits of all eight lanes on the long stack after training, the 35 um stack, and the drift case (trained at 0.735 V, run at 0.665 V) with tracking on and off. The timing margin is a bathtub over the sampling phase on the worst pattern at each phase, with the `.noise` rms and 1 ps rms of random jitter, read at an estimated 1e-12. The datasheet describes the model and the runs behind its parameters.

`benches/logic.py` is the signoff bench `logic`. It runs `tb/logic_tb.sv`, a self-checking testbench that drives both dies' registers like software around the model on the committed tt and ff parameters (`tests/cases/model_params_*.txt`, generated by the characterisation), and the Icarus reset test `tb/reset_test.sv` of the RTL alone. Its 42 cases cover both stacks, every coil open, calibration that cannot succeed, calibrated codes of 0, +-16, +-25 and +-31, mode changes in mission mode in both write orders, resets, word_rx at several phases, at +-200 ppm and stopped, an all-zero lane, injected bit errors, the marker hunt, a neighbour's frame on an open coil, the tracker's known answers and both ends of the code range, and the margin check and a mode change with tracking on. The RTL's unit testbenches (`tb/unit/`) run under pytest.

## Crossed corners

`make crossed` runs the block benches (`pulse`, `delay`, `offset`, `clockrx`, `demux`, `overload`) by hand at four crossings of the specification's ranges that the locked corners leave out: ss devices at 0.665 V and -40 C (`ss_cold`), ff devices at 0.665 V and 125 C (`ff_hot_low`), ss devices with passives x0.8 (`ss_small_rc`) and ff devices with passives x1.2 (`ff_large_rc`). It holds each figure to the rows of its bench and writes `build/crossed/results.md`. It was not rerun on this release. On the release before, every row held at every crossing except `offset` at `ff_large_rc`, where seed 19 finds no operating point; those figures are in `doc/datasheet.rst`.

## Repository

| folder | holds |
|---|---|
| `analog/` | one block a file, and the levels `tx_lane`, `rx_lane` and `rx_clock` in `analog/levels/` |
| `coil/` | the coil script, which writes `build/channel_long.sp` and `build/channel_short.sp` |
| `benches/` | the command benches (`lane`, `model`, `logic`, `pulse`, `delay`, `offset`, `clockrx`, `demux`, `overload`, `drift`), the characterisation, their measurement code, the tracking rule and the offset SAR, and design decks for each block in `benches/blocks/` |
| `rtl/` | synthesisable SystemVerilog of both dies, one module a file (`rtl/files.f` in compile order), the register source `registers.toml` and its generator `regmap.py` |
| `model/` | the real-number model, one module a block, and `gelic_model` around the RTL |
| `tb/` | the logic testbench, the reset test, the model's case bench and the RTL unit testbenches |
| `signoff/` | `gelic.toml`, the copy of the locked limits and `pending` |
| `tests/` | tests of the scripts and the RTL, with `cases/` (SAR steps, tracking known answers and model parameters, each with its generator), `faults/` (the planted faults), `fixtures/` and `standins/` |
| `doc/` | datasheet, design review, failure notes and plots |
