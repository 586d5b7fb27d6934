# odicij

odicij is one DQ data slice of a DRAM write path, as IP at transistor level in SG13G2 1.2 V CMOS.
It sends 2 Gb/s per pin, single-ended and pseudo-open-drain, with the I and Q clocks forwarded on
their own differential lines, in the style of a graphics-DRAM interface. Two DQ lines routed at
minimum spacing see crosstalk-induced jitter: an even-mode transition arrives later than a static
one and an odd-mode transition earlier. We take that timing back at the transmitter. A static CMOS
mode detector classifies every bit slot of the coupled pair, and the half-rate 2:1 stage is clocked
by one of three copies of the clock edge from a fixed delay block (early for even, middle for
static, late for odd), picked by a glitch-free 3:1 multiplexer. The technique follows "A TX Clock
Timing Technique for the CIJ Compensation of Coupled Microstrip Lines" (Jung, Lee, Sim and Park,
2010), Sections II and III.

```
          logic, 125 MHz: PRBS, 16:8 and 8:16, sequencer, bang-bang loops, code search, margin scan
             | D0..D7 @250 MHz (A and B)                         ^ RXD, RXE @RXCLK250   | T, S lines, VC codes
             v                                                   |                      v
  I,Q -> 8:2 trees -> DE,DO -> 2:1 stage -> POD driver -> pad == channel A == pad -> preamp -> samplers -> 1:4
   |          |                    ^ CLKT                          (B beside it)       ^ Vref    ^ CLK data, edge
   |          +-> mode detector -> ME,MO -> 3:1 mux <- delay block <- I                             |
   |                                        ^ DC0..DC8                              interpolators x2
   +-> clock drivers ====== forwarded I, Q on differential lines ======> clock receivers ---+
```

The logic trains the lane by itself. Its bang-bang loop centres the data and edge interpolators
on the eye, its compensation-code search counts the phase detector's early and late votes of
even-mode and odd-mode transitions apart and steps the thermometer code until the two clusters
balance, and a margin scan checks the chosen code and its neighbours. The lane bench runs that
training around the statistical model at each corner and gives the codes it finds to the
transistor lane.

## Results

Transistor figures are from the schematic with estimated wire loads, because no block is drawn
yet. Model figures are estimates that assume 1.5 ps rms random jitter on data and on clock and no
voltage noise. The runs behind the table:

- **Corner runs**: `signoff sim signoff/odicij.toml lane --corner C` at typical, slow and fast on
  this code (2026-12-20, schematic, 2 or 3 ngspice runs at once). Each corner's trained run is two
  segments of 175 simulated bits, side by side, each with its own start-up and one whole PRBS7
  period; the code-zero run (typical only) simulates 168 bits. The `model` rows are from
  `signoff sim signoff/odicij.toml model --corner C` on the same code.
- **Logic bench** and **block benches**: the `logic`, `delay`, `interp`, `sampler` and `channel`
  benches of a whole `.ci/run` on a clean clone of this design (2026-12-20, 8 cores, empty HOME,
  3,092 s). The logic bench runs the RTL around the model with the typical block figures of the
  first lane (17,834 core clocks). The block benches run at each corner, with 16 fixed-seed
  mismatch samples at typical where a row asks for them.

| Figure | typical | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 errors / bits compared | 0 / 288 | 0 / 256 | 0 / 272 | 0 / ≥ 254 | corner runs, schematic |
| Receiver-pad eye | 0.90 UI, 307 mV | 0.89 UI, 281 mV | 0.93 UI, 322 mV | ≥ 0.62 UI, ≥ 150 mV at slow | corner runs, schematic |
| Crossing spread at the RX pad, trained / code 0 | 5.8 / 58.4 ps (even -1.1, static 3.5, odd -2.2 ps trained; 29.2, 6.7, -29.2 ps at code 0) | 3.3 ps trained | 5.0 ps trained | | corner runs, schematic |
| Crossing spread cut against code 0 | 90 % | | | ≥ 70 % (stretch 85 %) | corner runs, schematic |
| Energy, both ends, clocks included | 17.0 pJ/bit (TX 20.5 mW, RX 13.4 mW) | 13.8 pJ/bit (TX 16.1 mW, RX 11.6 mW) | 20.3 pJ/bit (TX 24.9 mW, RX 15.6 mW) | ≤ 28 pJ/bit (stretch 16) | corner runs, schematic |
| Trained codes DC / PC / VC | 4 / 11 / 39 | 3 / 58 / 39 | 5 / 5 / 39 | | logic training on the model, in the corner runs |
| Model eye against transistors, width / height error | 2.6 % / 3.6 % | 2.9 % / 6.5 % | 3.0 % / 1.5 % | ≤ 20 % | corner runs, model and schematic |
| Timing margin at 1e-12, trained code | 0.86 UI | 0.86 UI | 0.84 UI | ≥ 0.5 UI | `model` bench (estimate) |
| Logic: trains, code error, time-out flagged, unknown bits after reset | 1, 1 code, 1, 0 | | | 1, ≤ 1, 1, 0 | logic bench, RTL and model |
| CLKT spread at code 0 / code 9 | 0.16 / 135.2 ps | 0.27 / 184.2 ps | 0.23 / 101.1 ps | ≤ 5 / ≥ 90 ps | `delay`, schematic |
| Rise against fall spread at code 9, wrong CLKT edges | 0.04 %, 0 | 1.8 %, 0 | 0.4 %, 0 | ≤ 10 %, 0 | `delay`, schematic |
| CLKT spread at code 0, 16 mismatch samples | 0.81 to 5.92 ps (1 over) | | | ≤ 5 ps | `delay`, schematic |
| Interpolator least step / INL, edges lost or added | 3.06° / 7.65°, 0 | 3.94° / 5.65°, 0 | 2.52° / 8.44°, 0 | ≥ 1°, ≤ 16° at slow, 0 | `interp`, schematic |
| Preamp and sampler offset, 16 samples | ≤ 9.35 mV | | | ≤ 25 mV | `sampler`, schematic |
| Channel thru loss at 1 GHz, mode delay, pad capacitance | 3.01 dB, 60.1 ps, 200.0 fF | | | 2.8 to 3.2 dB, 55 to 65 ps, 190 to 210 fF | `channel`, ladder from the model |

A short transistor run proves no low error rate, because ngspice's devices are silent in
transient. The error rate comes from the model, as an estimate under its stated jitter.

| typical | slow | fast |
|---|---|---|
| ![Receiver pad eye, typical](doc/plots/pad_eye_typical.png) | ![Receiver pad eye, slow](doc/plots/pad_eye_slow.png) | ![Receiver pad eye, fast](doc/plots/pad_eye_fast.png) |

The pad eyes are from the corner runs above (schematic, trained codes, 288, 256 and 272 bits
compared), written by the lane bench when `ODICIJ_PLOT` names a file (`make plots CORNER=C`).

![Model bathtub, typical](doc/plots/bathtub_typical.png)

The bathtub is the model's (an estimate with 1.5 ps rms random jitter on data and on clock and
no voltage noise), from the block figures of the typical corner run above at its trained code
DC 4 (`python -m model.lane_model BLOCKS.json --dc 4 --bathtub-png FILE`).

![Training trace](doc/plots/training_trace.png)

The training trace is from the logic bench's nominal case (RTL around the model, pair 0):
sequencer state, compensation code, and lane A's interpolator and Vref codes against time.

### Simulation cost

CPU seconds are ngspice's own analysis time, one thread a run. The lane holds about 2,990
transistors besides the three channel ladders (line A end to end with its clock path, both
interpolators and the deserializer; line B is a bench source). The first lane held about 4,600.

| Block | Transistors in the lane |
|---|---|
| tx_cij_clock (delay block 498, multiplexer 26, select flops and gates) | 660 |
| rx_deserializer | 630 |
| rx_interpolator, two | 2 × 182 |
| rx_vref_dac | 276 |
| tx_mode_detector | 222 |
| tx_serializer_8to2 (line A; line B's is replaced by bench sources) | 228 |
| tx_serializer_2to1 | 168 |
| tx_clock_divider | 150 |
| rx_sampler, four | 4 × 23 |
| tx_clock_driver, two | 2 × 40 |
| tx_clock_buffer | 56 |
| rx_clock_receiver, two | 2 × 16 |
| tx_pod_driver, bias generators, preamp | 28 |

The corner runs above cost, in CPU seconds:

| Corner | Block figures | Training | Trained segments | CPU s a simulated bit | Code-zero run | Whole bench |
|---|---|---|---|---|---|---|
| typical | 659 | 32 | 1,450 and 1,486 | 8.4 | 1,396 | 5,042 |
| slow | 394 | 23 | 1,047 and 1,035 | 5.9 | | 2,465 |
| fast | 747 | 31 | 1,648 and 1,653 | 9.4 | | 4,038 |

Up to eight ngspice runs shared the 8 cores during these runs. In a whole `.ci/run` on a clean
clone of this design (2026-12-20, 8 cores, empty HOME, 3,092 s of wall time) the trained lane cost
8.0 CPU seconds a simulated bit at typical, 6.7 at slow and 9.7 at fast, the slow lane ended 29
minutes into the run, the typical lane 34 and the fast lane 41, and the planted faults ran last.
In the run before the 8:2 tree's retimed selects the typical segments cost 9.6 a bit. The budget of 6 CPU seconds a bit at typical is still
missed and stands in `signoff/pending`. An iteration costs about 29 ms against 45 ms in the
first lane, which follows the transistor count, but the trained deck takes 129 to 167 time points
a ns against 108, because the clock and data edges of the two ends fall at unrelated times. The
slow corner's slower edges need fewer points. Most of the points added since the first lane came
from the corners of the bench's PWL sources, each a simulator breakpoint; the clocks and data are
now smooth sources, which cut the time points of a 14 ns stretch by 22 %.

A whole `make check` runs the lane at three corners side by side, with the `model`, `delay`,
`interp`, `sampler`, `channel` and `logic` benches and the planted faults. On a clean clone with an
empty HOME on 8 cores it took 3,092 s in the run above, against an aim of 30 minutes. The wall
time is printed at the end of every CI run.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines, to judge its
benches against the locked limits in `signoff/odicij.limits.toml`. `make check` ends with
`signoff run signoff/odicij.toml`, and only a last line of **SIGNOFF PASS** is signed off. The
project is not signed off now: its last line is SIGNOFF OPEN, because every limit that is not yet
met, and every part of the specification that is not built yet, stands in `signoff/pending` with
its reason. CI prints that list on every run.

## Getting started

The design machine needs ngspice 45, Icarus Verilog 13, `signoff`, the SG13G2 kit under
`PDK_ROOT`, GNU make and Python 3 with venv. Everything else is installed by the Makefile into `build/venv` (numpy, scipy,
scikit-rf, cocotb, matplotlib, pytest from PyPI).

| Command | What it does |
|---|---|
| `make lane` | sets up, runs the whole transistor lane at typical (`CORNER=slow` for another), shows each stage's line of the progress file as it ends, and prints its table |
| `make check` | sets up, runs the tests and then `signoff run` whole (CI's command) |
| `make bench BENCH=delay CORNER=slow` | one bench at one corner |
| `make blocks` | the block check decks in `benches/blocks/` at typical |
| `make crossed` | the `delay` bench and the driver's block deck at the crossed corners, once, outside CI |
| `make channel` | regenerates the channel ladders and the loss plot |
| `make plots` | reruns the lane at one corner (`CORNER=typical` by default) and writes its pad-eye and bathtub plots, and reruns the logic bench for the training trace |

`ODICIJ_JOBS` sets how many ngspice runs the lane bench keeps going at once (default 4).

## Tree

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written subcircuit a block, on kit devices |
| `benches/` | the sign-off decks (`channel`, `delay`, `interp`, `sampler`), the lane bench (`lane.py` with `block_figures.py`, `lane_deck.py`, `lane_codes.py`, `stimulus.py`, `runner.py`) and its level decks in `benches/lane/` |
| `benches/logic/`, `benches/logic.py`, `benches/training.py` | the cocotb testbench and reset test around the model, and the training that the lane bench calls |
| `benches/blocks/` | block check decks, with their own configuration for `make blocks` |
| `benches/crossed/` | configurations for the crossed corners |
| `logic/` | the SystemVerilog logic, with its own README |
| `channel/` | ngspice ladders generated by `model/channel.py` |
| `model/` | the channel model, the statistical eye (`lane_model.py`, `responses.py`), the model against transistor comparison and the control codes |
| `measure/` | bit comparison, eye, crossing clusters and energy, with tests in `tests/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests, test cases the project writes (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/` | datasheet, design review, design failures, plots |
