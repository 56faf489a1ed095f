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
   replica_ring (delay-line stage cells) -> ring_out (857 MHz at tt) -> tracking counter
 RX logic (gelic_rx, on ref at 625 MHz): per lane 8:16 with bit slip, PRBS7 checker and
   lane FIFO into the word clock; deskew; registers; clock detect, offset SAR, pulse-peak
   search, word alignment; tracker; active-low thermometer enables eb1..eb127 to each delay line
```

## Results

Every figure comes from the whole `signoff run` of the last CI run of this release (`.ci/run` on a clean clone with an empty HOME, described below). The run column names the bench and corner and says whether the figure is from transistors (schematic, ideal passives, 0.15 fF on each local net, no layout) or from the real-number model. The pulse bench runs at every corner (its stream and noise runs at ss, where the pulse rows are judged), and the overload bench at ff only. The lane runs on the codes that training found on the model at its corner (lane 0, long stack, noise off while training).

| row | figure | limit | run | state |
|---|---|---|---|---|
| `prbs_typical`, `prbs_bits` at tt | 0 errors in 256 PRBS7 bits; 127.1 mV margin (even 127.1, odd 127.1; 125.7 mV 1 ps early, 130.7 mV 1 ps late); 0.350 pJ/bit; far-end clock 0 edge faults in 127 periods | 0 errors, at least 254 bits | `lane`, tt, transistors, trained delay 45, skew -1, trims 0 and 0 | met |
| `prbs_corners`, `prbs_bits` at ss | 0 errors in 256 PRBS7 bits; 62.3 mV margin (even 64.6, odd 62.3; 61.9 mV 1 ps early, 63.2 mV 1 ps late); 0.328 pJ/bit; far-end clock 0 edge faults in 127 periods | 0 errors, at least 254 bits | `lane`, ss, transistors, trained delay 50, skew -1, trims 0 and 0 | met |
| `prbs_corners`, `prbs_bits` at ff | 0 errors in 256 PRBS7 bits; 160.2 mV margin (even 177.5, odd 160.2; 178.2 mV 1 ps early, 154.3 mV 1 ps late); 0.392 pJ/bit; far-end clock 0 edge faults in 127 periods | 0 errors, at least 254 bits | `lane`, ff, transistors, trained delay 106, skew 1, trims 0 and 0 | met |
| `energy_typical` | 0.350 pJ/bit (data lane 0.306, clock lane 0.355 / 8) | at most 1.2 pJ/bit | `lane`, tt, transistors | met |
| `margin_agreement` | 2.5 % at tt (model 130.3 mV), 6.7 % at ss (model 66.5 mV), 13.8 % at ff (model 182.4 mV) | within 20 % | `lane`, each corner, model lane 2 against transistors at the trained codes | met |
| `lane_timing` (project row) | 0.14 ps at tt (even -0.08, odd -0.14), 0.38 ps at ss (even -0.22, odd -0.38), 0.01 ps at ff (even -0.00, odd -0.01) | at most 1 ps | `lane`, each corner, model against transistors | met |
| `train_short` | 9.08 us (tt), 10.11 us (ss), 9.21 us (ff) | at most 20 us | `model`, each corner, model | met |
| `train_long` | 9.71 us (tt), 9.00 us (ss), 8.48 us (ff) | at most 20 us | `model`, each corner, model | met |
| `open_data_coil`, `open_clock_coil` | each open data coil flags its own lane only, on both stacks, and the open clock coil with noise flags `clock_timeout`, at tt, ss and ff | flagged | `model`, each corner, model | met |
| `model_prbs`, `model_bits` | 0 errors in 1.024 million PRBS7 bits of eight lanes at tt, ss and ff | 0 errors, at least 1e6 bits | `model`, each corner, model, noise on | met |
| `model_drift_tracked` (project row) | trained at 0.735 V and run at 0.665 V: 0 errors in 80000 bits with tracking on at tt, ss and ff (80000, 79979, 80000 with it off) | 0 errors | `model`, each corner, model | met |
| `margin_model` (stretch) | 114.8 mV (tt), 45.7 mV (ss), 181.6 mV (ff) smallest data-signed slicer input over the payload of eight lanes, noise off |  | `model`, each corner, model | printed |
| `timing_margin` (stretch) | 0.0975 UI (tt), 0.055 UI (ss), 0.0825 UI (ff) at an estimated 1e-12, with the `.noise` rms and 1 ps rms of random jitter | 0.25 UI | `model`, each corner, model | printed |
| `prbs_35um` (stretch) | 0 errors (tt), 80000 errors (ss), 0 errors (ff) | 0 errors | `model`, each corner, model | printed |
| `logic_bench`, `logic_cases` | 0 failures in 42 cases | 0 failures, at least 14 cases | `logic`, model on the committed tt and ff parameters | met |
| `reset_unknowns` | 0 unknown output bits after reset | 0 | `logic`, Icarus, RTL | met |
| `pulse_peak_slow` | 72.2 mV smallest trailing-lobe peak (lobe 1472 mV ps, 20.6 ps wide) | at least 20 mV | `pulse`, ss, transistors | met |
| `tx_phase_spread` (project row) | 0.031 ps (tt), 0.029 ps (ss), 0.022 ps (ff) | at most 0.5 ps | `pulse`, each corner, transistors | met |
| `tx_prepulse_current` (project row) | 0.072 mA (tt), 0.058 mA (ss), 0.079 mA (ff) | at most 0.1 mA | `pulse`, each corner, transistors | met |
| `offset_residual` | 6.2 mV (tt), 4.7 mV (ss), 6.2 mV (ff) largest residual over 32 seeds and both slicers | at most 8 mV | `offset`, each corner, transistors | met |
| `offset_seeds`, `offset_untrimmed` | 32 seeds; untrimmed sigma 18.8 mV (tt), 18.9 mV (ss), 18.8 mV (ff) | at least 32; at least 6 mV | `offset`, each corner, transistors | met |
| `clock_extra_edges`, `clock_seeds` | 0 (tt), 0 (ss), 0 (ff) missing or extra edges over 32 seeds and both stacks, both neighbouring data lanes switching | 0 edges; 32 seeds | `clockrx`, each corner, transistors | met |
| `clock_lobe_margin` (project row) | 8.0 mV of long-stack lobe over the threshold at ss, worst of 32 seeds (33.0 at tt, 53.3 at ff) | at least 12 mV at ss | `clockrx`, each corner, transistors | open |
| `clock_duty_error` (printed) | 5.6 ps (tt), 10.0 ps (ss), 2.5 ps (ff) |  | `clockrx`, each corner, transistors | printed |
| clock threshold (printed) | 10.3 to 19.1 mV at 100 ps, 11.7 to 20.4 mV at 100 ns (tt), 3.6 to 18.1 mV at 100 ps, 10.7 to 19.0 mV at 100 ns (ss), 10.2 to 19.6 mV at 100 ps, 12.4 to 21.7 mV at 100 ns (ff); idle toggles 0, 0, 0 |  | `clockrx`, each corner, transistors, 32 seeds | printed |
| `demux_window` | 40.0 ps (tt), 37.8 ps (ss), 38.0 ps (ff) | at least 20 ps | `demux`, each corner, transistors | met |
| `delay_step_slow` | 1.83 ps largest step over 128 codes | at most 4 ps | `delay`, ss, transistors | met |
| `delay_range_fast` | 127.8 ps | at least 110 ps | `delay`, ff, transistors | met |
| `delay_monotonic` | smallest step 0.35 ps (tt), 0.37 ps (ss), 0.29 ps (ff) | at least 0 | `delay`, each corner, transistors | met |
| `overload_fast`, `overload_bits` | 0 errors in 256 bits, 499 mV at the slicer input | 0 errors, at least 254 bits | `overload`, ff, transistors | met |
| `drift_tracked` (project row) | 6.55 ps worst tracked move, at code 0 when the supply rises (28.8 ps untracked) | at most 6 ps | `drift`, tt devices at 0.665 to 0.735 V and 25 to 125 C, transistors | open |
| noise at the slicer input | 5.1 mV rms, 0.1 to 100 GHz |  | `pulse`, ss, transistors | printed |
| coils | k 0.136 (15 um), 0.0386 (30 um); 0.718 nH; 41.2 ohm; self-resonance 25.7 GHz |  | `coils`, coil script (Neumann integral) | printed |

The logic's flow and the doubled-wire rows have no bench yet. They stand in `signoff/pending` with their reasons, as do the open rows above (`clock_lobe_margin` and `drift_tracked`).

The block figures in more detail are in `doc/datasheet.rst`, the design review in `doc/design_review.rst` and the design failures in `doc/failures.rst`.

### CPU time of each bench

The architecture caps each block bench at 3 CPU-minutes a corner, the two 32-seed benches at 8, the lane at 15, the model bench with its characterisation at 5, and the logic bench and the flow at 20 together. These are the CPU times of a whole CI run of this release (`.ci/run` on a clean clone with an empty HOME) that had the 8 cores to itself, with signoff's benches side by side; each bench prints its own: the block benches their ngspice time, the model and logic benches the time of each part, the lane its ngspice run and all its child processes. Each bench's `minutes` in `signoff/gelic.toml` is at least twice its largest time.

| bench | tt | ss | ff | cap | `minutes` |
|---|---|---|---|---|---|
| `lane` (ngspice run; with characterisation, training and the victim timing run) | 11.2 min (15.1) | 10.1 min (13.7) | 19.6 min (23.5), at a 1 ps step | 15 min | 120 |
| `model` (characterisation, build and cases) | 227 s | 215 s | 240 s | 300 s | 30 |
| `logic` (one run: build, testbench and reset test) | 272 s | | | 20 min with the flow | 30 |
| `pulse` (stream and noise runs at ss only) | 32 s | 92 s | 34 s | 180 s | 20 |
| `delay` | 63 s | 59 s | 82 s | 180 s | 18 |
| `offset` (32 seeds) | 155 s | 152 s | 171 s | 480 s | 20 |
| `clockrx` (32 seeds, both stacks, neighbours switching, thresholds at three waits) | 420 s | 288 s | 451 s | 480 s | 40 |
| `demux` | 30 s | 28 s | 35 s | 180 s | 6 |
| `overload` (rows at ff only) | | | 222 s | 180 s | 30 |
| `drift` (one run, tt devices) | 85 s | | | 180 s | 10 |

The lane at ff and the overload bench are over their caps, and the pending list says so. The lane's deck holds 1706 devices against the cap of 2000. Its sources are breakpoint-free, so it runs at its step cap over 30 ns (2 ps, and 1 ps at ff, where coarser steps stopped in the transmitter), and nine tenths of its time is device evaluation. The model bench spends more than half its time in the characterisation's small transistor runs. The clockrx bench's threshold runs hold each seed's limiters for 100 ns. The whole CI run prints its wall time and the CPU time of everything it ran. The run behind these figures took 30.1 minutes of wall time (1808 s) and 128.7 CPU-minutes, and ended SIGNOFF OPEN (exit 0); its spec checks took 23.3 minutes and its three faults, all caught, 5.5 minutes after them. Two earlier whole runs of the same circuits, which shared the 8 cores with each other for about half an hour, took 63.2 and 59.8 minutes of wall time and 251.7 and 239.1 CPU-minutes, and each bench took up to twice the CPU time above (the lane 19.7 to 37.9 CPU-minutes of ngspice, clockrx 613 to 990 s), so these times depend on the machine's load.

## Setting up and running

Two commands do everything on a fresh machine with the tools below installed:

| command | what it does |
|---|---|
| `make lane` | builds the Python environment, the corner headers and the coil channels, then characterises the blocks at tt, trains the model with the RTL and runs the transistor lane on the trained codes, and prints errors, bits, energy, the margin and the model's margin |
| `make test` | the same build, then the script tests (pytest) and the whole `signoff run signoff/gelic.toml` |

`.ci/run` installs the Debian packages it uses, prints `signoff/pending`, calls `make test`, and prints its wall time and the CPU time of everything it ran. `make model` runs the model bench (and redraws the training trace), `make logic` the logic bench, `make pulse` the pulse bench at ss, `CORNER=ss make lane` runs the lane at another corner, and `make crossed` runs the block benches at the crossed corners (below).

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
