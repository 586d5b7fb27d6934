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
          logic, 125 MHz: PRBS, 8:16, sequencer, bang-bang loops, code search, margin scan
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

Transistor figures are from the schematic of every block except the compensation clock
(`tx_cij_clock`), which is drawn and simulated as extracted from its layout (capacitance only);
the other blocks still carry estimated wire loads. Model figures are estimates that assume 1.5 ps
rms random jitter on data and on clock and no voltage noise. The runs behind the table:

- **CI run**: the whole `.ci/run` (`make check`) on a clean clone of commit 0e9bfe0 with an empty
  HOME on 8 cores (2026-12-22, extracted `tx_cij_clock`), green in 3,388 s, whose `signoff run
  signoff/odicij.toml` ran every bench of the slice at once, the `lane` and `model` benches at
  typical, slow and fast and the logic's flow among them, with the ngspice runs queued for seven
  slots. The trained run at every corner is two whole periods of PRBS7, 64 bits apart, side by
  side, 175 simulated bits each. The code-zero run
  (typical only) simulates 168 bits with line A ending in its receiver's pad load alone. The
  lane bench runs the model at the trained codes too, on the block figures that it measured
  itself. The `model` bench of each corner measures its own block figures in the same way. The
  lane and every deck that the model reads run with trap at a 5 ps step ceiling, where halving
  the ceiling moved no crossing of a trained window by more than 1.0 ps (Design failures,
  "Timing read at a step that moved it"). Rows below that name the CI run of e8dd953 come from
  the run before, with gear at a 20 ps ceiling; in the CI run of 0e9bfe0 they were run again and
  met, and their figures are in its report.
- **Release run**: `signoff run signoff/odicij.toml --release` once on a clean clone of commit
  61d8e11 with an empty HOME on 8 cores (2026-12-22), with nothing else on the machine and the
  same 48 jobs and seven ngspice slots as CI: 3,059 s of wall time with setup and layout, the
  slice's rows 2,405 s and the planted faults 631 s. Between 0e9bfe0 and 61d8e11 only
  `benches/scan_points.py` (not a bench of the sign-off), its test, the pending list and the
  documents changed, and every figure that the release run and the CI run of 0e9bfe0 both
  print read the same to the digits in the table. The release run also read the rows that
  name the CI run of e8dd953 at the current settings, and they printed the same figures, but
  for the margin scans, which the table takes from the release run: with the block figures
  that the `model` bench now measures at trap and 5 ps, the scanned widths and heights and the
  model's ranges moved by up to 2 codes, and the error in steps stayed 0 at every corner. The
  interpolator deck prints its least step and INL at every corner, and the release run read
  3.06° / 7.65°, 3.94° / 5.65° and 2.52° / 8.44°, as in the table. The sign-off tool calls
  every row of the slice "met on the schematic", as it reads the benches' netlists as
  schematics; those netlists hold `tx_cij_clock` as extracted from its layout, which is what
  the table's sources say.
- **Delay bench** and the other block benches: the CI run of e8dd953 for the table's figures (run
  again and met in that of 0e9bfe0), with `--samples 16` at typical
  for the mismatch rows. A mismatch sample of the `delay` bench runs the deck's first 8 ns alone,
  which hold every edge of the code-0 spread that its row reads.
- **Logic bench** and **flow**: the CI run of e8dd953 for the table's figures (run again and met
  in that of 0e9bfe0). The logic bench runs the RTL around the model
  with the typical block figures in `tests/cases/blocks_typical.json`, and the flow bench places,
  routes and times the logic (see Logic size and timing).

| Figure | typical | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 errors / bits compared (distinct bits of the period) | 0 / 286 (127) | 0 / 256 (127) | 0 / 272 (127) | 0 / ≥ 254 | CI run of 0e9bfe0, extracted tx_cij_clock |
| Receiver-pad eye, width and height at the centre (best phase) | 0.88 UI, 290 mV (310 mV) | 0.85 UI, 269 mV (283 mV) | 0.90 UI, 301 mV (323 mV) | ≥ 0.62 UI, ≥ 150 mV at slow | CI run of 0e9bfe0, extracted tx_cij_clock |
| Crossing spread at the RX pad, trained / code 0 | 9.0 / 57.8 ps | 20.5 ps trained | 10.1 ps trained | | CI run of 0e9bfe0, extracted tx_cij_clock |
| Crossing spread cut against code 0 | 84.4 % (stretch missed) | | | ≥ 70 % (stretch 85 %) | CI run of 0e9bfe0, extracted tx_cij_clock |
| Energy, both ends, clocks included | 17.9 pJ/bit (TX 22.3 mW, RX 13.4 mW) | 14.5 pJ/bit (TX 17.5 mW, RX 11.6 mW) | 21.2 pJ/bit (TX 26.9 mW, RX 15.6 mW) | ≤ 28 pJ/bit (stretch 16) | CI run of 0e9bfe0, extracted tx_cij_clock |
| Trained codes DC / PC / VC | 4 / 52 / 38 | 2 / 55 / 39 | 5 / 17 / 39 | | logic training on the model, in the CI run of 0e9bfe0 |
| Data samplers' instant from the centre of their own eye at the sampler input, largest of both samplers and segments, bits after VREF settled | -4.0 ps | -16.4 ps | +2.8 ps | | CI run of 0e9bfe0, extracted tx_cij_clock |
| Sampling instant, transistors against the model, worst of both samplers and segments | 11.7 ps | 14.7 ps | 6.9 ps | ≤ 31 ps (project row) | CI run of 0e9bfe0, extracted tx_cij_clock, and the model |
| Model eye against transistors at the pad, width / height error | 1.6 % / 0.6 % | 1.6 % / 3.3 % | 0.8 % / 1.1 % | ≤ 20 % | CI run of 0e9bfe0, extracted tx_cij_clock, and the model |
| Same at the sampler input, bits after VREF settled (printed only) | 2.8 % / 34 % | 3.4 % / 36 % | 0.6 % / 37 % | | CI run of 0e9bfe0, extracted tx_cij_clock, and the model |
| Line A's static TX edges against line B's placement, worse of rise and fall | +2.7 ps | +6.3 ps | +1.7 ps | within 10 ps (lane bench) | CI run of 0e9bfe0, extracted tx_cij_clock |
| Timing margin at 1e-12 around the trained instant at the sampler input (eye width) | 0.76 UI (0.78 UI) | 0.75 UI (0.77 UI) | 0.74 UI (0.77 UI) | ≥ 0.5 UI | model, on the block figures of the CI run of 0e9bfe0 (estimate) |
| Margin scan against the model: width and height in codes, measured (model's range) | 28 (28 to 30), 32 (30 to 34) | 27 (26 to 28), 33 (31 to 33) | 25 (23 to 27), 32 (28 to 33) | | `model` bench in the release run of 61d8e11: the logic's scans on the model, see below |
| Same, error in interpolator / Vref steps | 0 / 0 | 0 / 0 | 0 / 0 | ≤ 1 / ≤ 1 | `model` bench in the release run of 61d8e11, see below |
| Logic: trains, code error, time-out flagged, unknown bits after reset | 1, 1 code, 1, 0 | | | 1, ≤ 1, 1, 0 | logic bench in the CI run of e8dd953, RTL and model |
| Logic: transmitted bytes after the 16:8 against PRBS7, wrong of checked | 0 of 20,704 | | | 0 (project row) | logic bench in the CI run of e8dd953, RTL |
| Routed logic: detailed-route violations, worst setup / hold slack at slow and fast | 0, +0.577 / +0.224 ns slow, +2.604 / +0.097 ns fast | | | 0, ≥ 0 ns | `flow` in the CI run of e8dd953, routed layout with RCX parasitics |
| CLKT spread at code 0 / code 9 | 0.47 / 130.9 ps | 0.44 / 163.7 ps | 0.25 / 95.5 ps | ≤ 5 / ≥ 90 ps | `delay` in the CI run of e8dd953, extracted tx_cij_clock |
| Rise against fall spread at code 9, wrong CLKT edges | 0.46 %, 0 | 3.0 %, 0 | 5.7 %, 0 | ≤ 10 %, 0 | `delay` in the CI run of e8dd953, extracted tx_cij_clock |
| Drawn tx_cij_clock: DRC errors, LVS, area | 0, match, 25,984 µm² | | | 0, match | `signoff run signoff/tx_cij_clock.toml`, drawn layout |
| CLKT spread at code 0, 16 mismatch samples | 0.05 to 4.76 ps (σ 1.27 ps) | | | ≤ 5 ps | `delay` in the CI run of e8dd953, extracted tx_cij_clock |
| Interpolator least step / INL, edges lost or added | 3.06° / 7.65°, 0 | 3.94° / 5.65°, 0 | 2.52° / 8.44°, 0 | ≥ 1°, ≤ 16° at slow, 0 | `interp` in the CI run of e8dd953, schematic |
| Preamp and sampler offset, 16 samples | ≤ 9.35 mV | | | ≤ 25 mV | `sampler` in the CI run of e8dd953, schematic |
| Channel thru loss at 1 GHz, mode delay, pad capacitance | 3.01 dB, 60.1 ps, 200.0 fF | | | 2.8 to 3.2 dB, 55 to 65 ps, 190 to 210 fF | `channel` in the CI run of e8dd953, ladder from the model |

The sampling rows place each data sampler (on CLK and on CLKB) in the eye that it sees at its
input, PRE_P minus PRE_N, for the bits of its own slot parity: the instant is the clock pin's
rising edge plus the sampler's measured aperture, and the eye spans from the latest crossing
into such a bit to the earliest crossing out of one. The model's figure is the same measurement
on the model's sampler-input waveform of the same bits at the same codes. The logic's bang-bang
loop centres the edge sampler on the median crossing, which is not the middle of the opening,
so the trained data sampler sits up to 16 ps from the middle of its eye (slow, in the CI run of
0e9bfe0 and the release run of 61d8e11); the timing margin is
charged with that. At the sampler input the model's linear preamp gain overstates the eye height by about a
third, since the preamp limits on the lane's swing; no row reads that height.

A short transistor run proves no low error rate, because ngspice's devices are silent in
transient. The error rate comes from the model, as an estimate under its stated jitter.

| typical | slow | fast |
|---|---|---|
| ![Receiver pad eye, typical](doc/plots/pad_eye_typical.png) | ![Receiver pad eye, slow](doc/plots/pad_eye_slow.png) | ![Receiver pad eye, fast](doc/plots/pad_eye_fast.png) |

The pad eyes are from the lane bench in the CI run of 0e9bfe0 (extracted `tx_cij_clock`, trained
codes, 286, 256 and 272 bits compared). The sampler-input figures fold only the bits sent after
VREF settled, which rises from zero at the start of each window: from bit 24 to 26 at typical,
36 to 38 at slow and 14 to 23 at fast, of the 143 compared in a window (`sampling_first_bit`). Every run of the lane bench leaves `pad_eye.png` in its run folder, and
`make plots CORNER=C` copies one into `doc/plots/`.

![Model bathtub, typical](doc/plots/bathtub_typical.png)

The bathtub is the model's at the sampler input (an estimate with 1.5 ps rms random jitter on
data and on clock and no voltage noise), from the typical block figures at the trained codes
DC 4, PC 51 and VC 39. It was drawn from the CI run of 83f6d33. Only documents, plots and the pending list changed from there
to 7470a6c, and the typical block figures of a corner run of 7470a6c are the same to the last digit
as those of the CI run of e8dd953, with the trained sampling instant marked
(`python -m model.lane_model BLOCKS.json --dc 4 --pc 51 --vc 39 --bathtub-png FILE`).

The model bench holds the logic's margin scan against the statistical eye. After training, the
pair runs two scans from READY in the same simulation, started and read over the register bus
as a host would: a row of ±20 interpolator offsets along the trained Vref code and a column of
Vref codes 8 to 60 at offset 0, with its loop frozen and eight words of 16 bits a point on each
lane. For every point the model gives the expected number of wrong bits of both lanes, λ, with
each lane at its own frozen code plus the offset (through the model's per-code latency table),
and the point's Vref code plus the sampler offset as the threshold, at the sampler input. The
count at a point near the edge of the eye is a random event, so we class a point clean when λ
is below 0.05 with the bits beyond the model's patterns at their worst, dirty when λ is above 5
with those bits at their mean, and uncertain otherwise. The worst case alone would call points
dirty that read clean, because one PRBS7 period seldom brings the least favourable older bits.
Width and height are counted as the logic counts them, as the longest clean run along the row
and down the column. The error in steps is the larger of two distances: from each end of the
measured run to the nearest end that the predicted classes allow (an uncertain point allows
one), and from the measured width to the range of predicted widths. A model three
interpolator steps late or three Vref steps high fails by two steps or more in the tests. A
missing scan, a point missing, torn or out of the scan's order, or a width or height that the
scan's own points do not give fails the bench.

![Margin scan against the model, typical](doc/plots/shmoo_typical.png)

The shmoo above is from the `model` bench at typical in the release run of 61d8e11: trained
DC 4, PC 52, VC 38, width 28 offsets against the model's 28 to 30 and height 32 Vref codes
against 30 to 34, an error of 0 steps on both; slow and fast are in the table of results. The
training and both scans ran 14,928 core clocks in 22.4 CPU seconds, of which the bench prints
the scans' share by clocks as `scan_cpu_s` (5.4 CPU seconds for 3,592 clocks). Every model run leaves `shmoo.png` in
its run folder.

![Training trace](doc/plots/training_trace.png)

The training trace is from the logic bench's nominal case (RTL around the model with this
design's typical block figures, pair 0, `python benches/logic.py --plot FILE`, commit 97c1fbe,
2026-12-21): sequencer state, compensation code, and lane A's interpolator and Vref codes
against time. Vref is centred first, the search then steps the code up to the sign change of
the vote, the three candidate scans sweep the interpolator ±20 offsets around the loop's code,
and after the second centring and VERIFY the host runs the bench's two margin scans.

![Layout of tx_cij_clock](doc/plots/layout_tx_cij_clock.png)

The drawn compensation clock (103.6 × 250.9 µm), written by the layout script itself
(`klayout -zz -rd png=1 -r layout/tx_cij_clock.py`, part of `make plots`). The three path slices
sit side by side at the bottom, their unit rows below the loaded stages, output inverters and mux
legs; the code buffers, enable gates and flop clocks are above, and the kit's select flops form
the top row. Metal3 tracks run across, Metal4 spines up.

### Logic size and timing

`make synth` maps the logic (`odicij_logic`, eight lanes as four pairs) to the kit's standard
cells and times it before placement. Yosys reads `logic/*.sv` with its built-in `read_slang`,
counts flops and generic cells after `synth -top odicij_logic -flatten`, then maps flops with
`dfflibmap` and logic with `abc` against the slow Liberty (1.08 V, 125 °C), buffering and
sizing for an 8 ns target. OpenSTA times the netlist at the slow and the fast
(1.32 V, -40 °C) Liberty with `logic/synth/odicij_logic.sdc`: ideal clocks, no wires, a 5 %
derate, and the FIFO crossings bounded at 8 ns (storage read) and 4 ns (Gray pointer). On
commit be7c410 (2026-12-22), with each lane's PRBS7 generator making sixteen bits a core clock
and one 16:8 onto `clk250`, it gave:

| Figure | Value | Aim |
|---|---|---|
| Flops | 3,798 | ≤ 4,000 |
| Generic cells (Yosys) | 23,785 | ≤ 25,000 |
| Mapped cells | 27,597 | |
| Area | 421,308 µm² | |
| Worst setup / hold slack, slow | 1.407 / 0.277 ns | ≥ 0 |
| Worst setup / hold slack, fast | 3.014 / 0.118 ns | ≥ 0 |

Before the 16:8 was put back, with the generators making eight bits a clock on `clk250`, the
same flow gave 3,737 flops, 23,613 generic cells and 0.799 ns at slow (commit 97c1fbe). The
worst path at slow then ran from a generator's state on `clk250` into the position search, and
it now has a whole core clock. It gave 3,972 flops, 26,788 generic cells, 29,611 mapped cells,
466,755 µm² and 0.776 ns at slow on commit 0e18c3d, where every pair had its own code-search
vote, and 6,071 flops and 43,096 generic cells on the logic as first built. The four pairs now
take one vote in turn, which brought every figure within its aim. `logic/README.md` breaks the
count down by module. A run costs about 55 s of CPU, nearly all of it Yosys.

`make flow` takes the logic through the kit's stock OpenROAD flow (`logic/flow/`, platform
ihp-sg13g2): synthesis with `read_slang`, floorplan at 35 % utilisation, timing-driven placement,
clock tree, global routing with one timing repair, detailed routing on Metal2 to Metal5, and then
times the routed logic at the slow and fast Liberty with extracted parasitics, propagated clocks
and a 5 % derate. The same script is the `flow` bench of the slice's sign-off, which runs it
beside the lanes with two threads. The clock-tree builder names its buffers after the bus port
(`clkbuf_0_rx_clk[7]`), and such names do not survive the SPEF written and read back, so the
timing step renames them (`clkbuf_0_rx_clk_7_`) before extraction and fails on any driver with
loads that has no parasitics. Global routing leaves Metal2, which carries the cells' pin
access, more room than the layers above (adjustment 0.75 against 0.3 on Metal3 and 0.15 on
Metal4 and Metal5), which moves long wires up to Metal4. The detailed router's first three
passes re-route the whole block, and they cost about 40 % less CPU than at 0.5. The flow's
OpenMP threads wait asleep (`OMP_WAIT_POLICY=PASSIVE`) rather than spinning on a loaded
machine. Its run with these settings (commit a9fc335, 2026-12-22, 2 threads on a machine that
ngspice runs shared) gave:

| Figure | Value |
|---|---|
| Detailed-route violations | 0 (4,967 after the first iteration, 0 at the seventh) |
| Worst setup / hold slack, slow | +0.577 / +0.224 ns |
| Worst setup / hold slack, fast | +2.604 / +0.097 ns |
| Cells placed, fill included | 29,423 |
| Core area | 1,170,680 µm² |
| Clocks | `clk` 8 ns, `clk250` and `rx_clk0` to `rx_clk7` 4 ns |
| Wall time, CPU | 1,116 s, 2,063 CPU s (detailed routing 754 s and 1,479 CPU s) |

With 0.5 on Metal2 the same logic (commit 7470a6c with the passive wait, 2 threads, the same
machine) routed clean at the seventh iteration in 1,554 s and 2,889 CPU s, with +0.592 and +0.097 ns of slack, and with
0.3 on every layer (commit bae099f, 3 threads) at the ninth iteration in 6,636 CPU s of
detailed routing, 8,026 in all, with +0.567 and +0.096 ns of slack.
The 336 renamed clock buffers all carry their wires, and the 598 drivers without parasitics
drive no load (the clock tree's dummy loads and unused bus inputs). One electrical violation
is left: the root buffer of one receive clock tree drives 16 pins against the Liberty's fanout
limit of 8. No row holds it. The flow's figures in the table of results are from the CI run.

### Simulation cost

CPU seconds are ngspice's own analysis time, one thread a run. The lane holds about 3,100
transistors besides the three channel ladders (line A end to end with its clock path, both
interpolators and the deserializer; line B is a bench source). The first lane held about 4,600.

| Block | Transistors in the lane |
|---|---|
| tx_cij_clock (delay block 498, multiplexer 26, six kit flops of 34, enable gates and flop clocks), extracted with one device a finger (921 devices) and 2,487 wire capacitors | 772 |
| rx_deserializer | 630 |
| rx_interpolator, two | 2 × 182 |
| rx_vref_dac | 276 |
| tx_mode_detector | 222 |
| tx_serializer_8to2 (line A; line B's is replaced by bench sources) | 228 |
| tx_serializer_2to1 | 166 |
| tx_clock_divider | 150 |
| rx_sampler, four | 4 × 23 |
| tx_clock_driver, two | 2 × 40 |
| tx_clock_buffer | 56 |
| rx_clock_receiver, two | 2 × 16 |
| tx_pod_driver, bias generators, preamp | 28 |

The CI runs of e8dd953 and 0e9bfe0 started every run of the slice's sign-off at once (47 in all), and the
benches' ngspice runs queued for seven slots beside the flow's two threads. Apart from the first
minutes, when the sign-off's own short decks and the logic bench ran outside the slots, no more
than these nine shared the 8 cores, so ngspice's count, which is its analysis time and holds any
wait for a core, is close to the CPU that the benches measure for themselves. Both are given, in seconds:

| Corner | Lane bench, own CPU | Block figures, ngspice's count (lane, model) | Trained segments, ngspice's count | CPU s a simulated bit, ngspice's count | Code-zero run | Model bench, own CPU |
|---|---|---|---|---|---|---|
| typical | | 1,320, 1,287 | 1,372 and 1,375 | 7.8 | 802 | |
| slow | | 1,267, 1,126 | 1,282 and 1,290 | 7.3 | | |
| fast | | 1,313, 1,258 | 1,501 and 1,466 | 8.5 | | |

The block figures are the decks that measure, at the corner, every figure the model reads and
the timing of line B's bench sources: the delay deck in two halves, the interpolator latency in
two halves, the transmitter path, the front end, the forwarded clock, the channel, the DC sweeps
and the driver. The `lane` and `model` benches of a corner each measure their own, and the
planted model fault measures them once more at each corner, so a whole sign-off runs them nine
times. The figures above are from the CI run of 0e9bfe0, where the benches' own CPU was not
copied here. With the lane and its decks at trap and a 5 ps ceiling, neither budget is met: the
block figures cost 1,126 to 1,320 CPU s a corner against 1,000, and the trained lane 7.3 to
8.5 CPU s a simulated bit against 6 (4.9, 3.7 and 5.9 with gear at 20 ps in the CI run of
e8dd953). Both stand in `signoff/pending`. In the CI run of 83f6d33, with some 70 processes on the 8 cores, the typical lane bench's own CPU
read 2.5 times this run's and ngspice's count of its block figures 9 times (Design failures,
Sign-off run time). An iteration
of the lane costs about 29 ms alone, about 10 µs for each transistor, and the trained deck takes
129 to 167 time points a ns, because the clock and data edges of the two ends fall at unrelated
times. The margin scans cost about 5 CPU seconds of the model bench's training at each corner
(3,592 of its 14,928 core clocks at typical in the release run of 61d8e11). In that run the
logic bench cost 137 CPU s with its five simulations side by side, and the flow 2,346 CPU s in
1,479 s on two threads (synthesis 60, placement 97, global routing 429, detailed routing 1,719).

The release run of 61d8e11 had the machine to itself, without the tests beside it. There the
block figures cost 927, 899 and 987 CPU s at typical, slow and fast in the lane bench and 938,
875 and 981 in the model bench (ngspice's count), under the budget of 1,000, while the trained
lane still cost 7.1, 6.5 and 7.6 CPU s a simulated bit against 6 (trained segments 1,220 and
1,249, 1,128 and 1,149, 1,328 and 1,337; code-zero run 733). The lane bench's own CPU, which
holds both trained segments, its block figures and the model, was 3,898, 3,028 and 3,493 CPU s,
the code-zero run in the typical one. The same decks cost 9 to 42 % more in the CI run of
0e9bfe0, where pytest ran beside the sign-off.

A whole `make check` runs the tests beside the sign-off, and in the slice's sign-off every bench
at once, the lanes at three corners, the model, `delay`, `interp`, `sampler`, `channel`, `logic`
and `flow` benches, then the planted faults, after the drawn block's own sign-off. The CI run
above took 3,388 s, within the 60-minute budget: the slice's rows 2,800 s and the planted
faults 523 s. The CI run of 84ce5c7, the commit that wrote the release run into these
documents, on a clean clone with an empty HOME on 8 cores (2026-12-22), was green in 3,164 s:
895 tests passed, the slice's rows took 2,507 s and the planted faults 571 s, and every figure in
its sign-off report and every line of its `lane` and `model` benches but their CPU read the same
as in the release run of 61d8e11. There the trained lane cost 6.7, 6.3 and 7.1 CPU s a simulated
bit and the block figures 1,146, 1,130 and 1,276 CPU s (lane) and 1,237, 1,036 and 1,201
(model) at typical, slow and fast, by ngspice's count. The run of
commit 83f6d33, with every run of the slice and four ngspice runs a bench let loose on the cores
at once, took 4,823 s, and that of 7480cf1, before the flow was in the sign-off, 2,998 s. The
wall time is printed at the end of every CI run.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines, to judge its
benches against the locked limits in `signoff/odicij.limits.toml`. `make check` ends with two
runs: `signoff run signoff/tx_cij_clock.toml`, which checks the drawn compensation clock on its
own (the kit's KLayout DRC deck, LVS, capacitance extraction, its code-0 deck at three corners
and a planted missing via), and `signoff run signoff/odicij.toml`, which judges every row of the
specification with that block simulated as extracted. Only a last line of **SIGNOFF PASS** is
signed off. `signoff run signoff/odicij.toml --release` was run once, on a clean clone of commit
61d8e11 on 2026-12-22 (the release run under Results), and its last line read
`SIGNOFF PASS odicij: 2 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals`.
The lock comparison had nothing to compare, as the clone had no locked copy of the limits beside
it; `signoff lock` run in the project's working copy of 61d8e11 on the same day found none of
the 2 locked files missing or changed and printed LOCK PASS. The logic, Liberty, arcs and reference checks judge Liberty views, which the slice does not
give, as it is judged by its own benches and model. In the CI run
named under Results both gave SIGNOFF PASS: the slice met all 35 of
its rows (the specification's and the project's own, the logic's routed flow among them) at every
corner, and its three planted faults were caught. What the project itself still holds open, such
as VREF's ripple, the scan rows' band, the fanout of one receive clock root and the CPU of the
lane and of the block figures at the converged time step, stands in `signoff/pending` under keys of its own with the reasons, and CI
prints that list on every run. The release run judges only the rows and faults that the
sign-off holds, so its SIGNOFF PASS does not close these five: none has three recorded attempts,
and the slice is not released while they stand open.

## Getting started

The design machine needs ngspice 45, Icarus Verilog 13, KLayout, `signoff`, the SG13G2 kit under
`PDK_ROOT`, GNU make and Python 3 with venv. Everything else is installed by the Makefile into `build/venv` (numpy, scipy,
scikit-rf, cocotb, matplotlib, pytest from PyPI).

| Command | What it does |
|---|---|
| `make lane` | sets up, runs the whole transistor lane at typical (`CORNER=slow` for another), shows each stage's line of the progress file as it ends, and prints its table |
| `make check` | sets up, runs the tests beside `signoff run` whole (CI's command) |
| `make bench BENCH=delay CORNER=slow` | one bench at one corner |
| `make blocks` | the block check decks in `benches/blocks/` at typical |
| `make crossed` | the `delay` bench and the block decks at the crossed corners, then the `interp` and `sampler` benches, once, outside CI |
| `make layout` | draws `tx_cij_clock` with the kit's PCells and standard cells into `build/layout/` (KLayout) |
| `make layout-caps` | extracts the drawn block and prints the wiring capacitance of its clock nets and loaded nodes |
| `make channel` | regenerates the channel ladders and the loss plot |
| `make synth` | synthesises the logic with Yosys and times it with OpenSTA at the slow and fast Liberty, before placement |
| `make flow` | places and routes the logic with the kit's OpenROAD flow and times it at slow and fast after routing, the same script as the sign-off's `flow` bench (`ODICIJ_FLOW_CORES`, default 2, also in `make check`) |
| `make scan-points` | reruns the model's margin-scan centre, edges and one dirty point on the transistor lane at typical, once, outside CI |
| `make plots` | reruns the lane at one corner (`CORNER=typical` by default) and writes its pad-eye and bathtub plots and the margin-scan shmoo on its block figures, reruns the logic bench for the training trace, and draws the layout picture |

`ODICIJ_JOBS` sets how many ngspice runs the lane bench keeps going at once (default 4). `SIGNOFF_JOBS` sets how many runs the slice's sign-off starts at once in `make check` (default 48, every run of the slice). In `make check` the benches' ngspice runs then wait for one of `ODICIJ_SLOTS` slots (default 7) in `build/slots`, first come first served, so that they and the flow's two threads keep close to the 8 cores. A bench run by hand has no `ODICIJ_SLOT_DIR` and starts its runs at once.

## Tree

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written subcircuit a block, on kit devices |
| `layout/` | the script that draws `tx_cij_clock` (`tx_cij_clock.py`) and the net capacitance report of its extraction |
| `benches/` | the sign-off decks (`channel`, `delay`, `interp`, `sampler`), the lane bench (`lane.py` with `block_figures.py`, `lane_deck.py`, `lane_codes.py`, `stimulus.py`, `runner.py`), the simulator slots of a whole sign-off (`slots.py`) and the lane's level decks in `benches/lane/` |
| `benches/logic/`, `benches/logic.py`, `benches/training.py` | the cocotb testbench and reset test around the model, and the training that the lane bench calls |
| `benches/blocks/` | block check decks, with their own configuration for `make blocks` |
| `benches/crossed/` | configurations for the crossed corners |
| `logic/` | the SystemVerilog logic, with its own README |
| `channel/` | ngspice ladders generated by `model/channel.py` |
| `model/` | the channel model, the statistical eye (`lane_model.py`, `responses.py`), the model against transistor comparison and the control codes |
| `measure/` | bit comparison, eye, crossing clusters, the samplers' instants in their own eye, and energy, with tests in `tests/` |
| `signoff/` | the slice's configuration, the drawn block's own, the locked limits and the pending list |
| `tests/` | pytest tests, test cases the project writes (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/` | datasheet, design review, design failures, plots |
