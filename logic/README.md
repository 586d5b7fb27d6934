# Logic

The slice's logic is synthesisable SystemVerilog at 125 MHz (`clk`) for eight lanes as four
pairs. Lanes 2p and 2p+1 form pair p, and the even lane is lane A. Each lane runs its own PRBS7
generator, eight bits a clock in the 250 MHz transmit domain (`clk250`, edge-aligned with
`clk`), its own 8:16 deserializer and Gray-coded FIFO from its RXCLK250, a self-synchronising
PRBS7 checker, an Alexander phase detector and a second-order bang-bang loop that sets its
6-bit interpolator code. Each pair runs a sequencer, the alignment of its two lanes, the
compensation-code search and the margin scan. The top level is `odicij_logic`.

## Ports

| Port | Width | Clock | Meaning |
|---|---|---|---|
| `clk` | 1 | | 125 MHz core clock |
| `clk250` | 1 | | 250 MHz transmit clock, edge-aligned with `clk` |
| `reset` | 1 | any | asynchronous, released on each domain's own clock |
| `tx_data` | 64 | `clk250` | eight bits a lane, lane n at [8n+7:8n], bit 0 sent first |
| `rx_clk` | 8 | | each lane's RXCLK250 |
| `rx_data`, `rx_edge` | 64 each | `rx_clk` | eight data and eight edge samples a lane, bit 0 the earliest |
| `data_units`, `edge_units` | 128 each | `clk` | T0..T15 of each lane's data and edge interpolators |
| `data_sign_i`, `data_sign_q`, `edge_sign_i`, `edge_sign_q` | 8 each | `clk` | SI and SQ of each interpolator |
| `vref_code` | 48 | `clk` | six bits a lane |
| `dc_lines` | 36 | `clk` | DC0..DC8 of pair p at [9p+8:9p] |
| `bus_address`, `bus_write_data`, `bus_write`, `bus_read` | 8, 16, 1, 1 | `clk` | register bus |
| `bus_read_data` | 16 | `clk` | read data, one clock after the strobe |

Every interpolator line, sign line and thermometer line comes straight from its own flop.

## Lane

The checker predicts every bit from the seven before it, so it needs no lock. One wrong bit
is counted up to three times, because it also spoils the next two predictions.

The loop adds a proportional step of 1/8 code and an integral term to a phase accumulator on
every clock, from the majority of the 16 early and late votes of the word read a clock before. The increment is
clamped to one code, and the output code follows its target (loop code plus scan offset) by at
most one step a clock. The encoder turns that code into the 16 unit lines and two sign lines
of `model/codes.py`, every line from its own flop, and the edge interpolator gets code + 16.
A step therefore toggles one unit line and, at a quadrant boundary, one sign line.

A bang-bang loop has a dead zone where the edge clock sits at the eye centre and the votes
cancel. A lane that has not locked within `LOCK_WAIT` clocks has its loop kicked by half a UI.
Lock is declared after `LOCK_REVERSALS` reversals of the code's direction.

The FIFO holds 4 entries of 16 data and 16 edge samples, and the core domain reads the storage
directly. A re-centre sets the read pointer on the synchronised write pointer, so every entry is
read 16 to 24 ns after its write. The reading logic needs 8 ns of that (the storage read's
maximum delay), and the entry is overwritten 32 ns after its write, which leaves 8 ns either
way for RXCLK250 to drift as the code moves. Between re-centres the code moves by the loop's
wander, the eye's move over the compensation codes and the scan's offset, about 35 codes (84 at
the widest scan of ±63). Even at a whole 4 ns RXCLK250 period for a turn of 64 codes, four
times what the 1 GHz clock's turn moves it, that is 2.2 ns (5.3 ns). With two entries the
margin would be gone, since the read's age is only known to within a clock. The storage keeps
no reset, and the lane flags a slip when a read finds its entry overwritten or not yet
written.

## Pair

Each lane's divider and FIFO start on their own, so the two lanes' words are misaligned by any
number of bits. After lock and after every FIFO re-centre, both lanes wait for two clean words,
and the received PRBS state of each lane is walked forward one bit a clock until it meets its
generator's state. The difference of the two counts (modulo 127, folded into -63..63) delays the
newer lane by up to 31 bits. A pair whose data stays dirty after lock is kicked again.

The search starts at compensation code 0. At every code it waits `SEARCH_SETTLE` clocks and
then counts, for `SEARCH_CYCLES` words, the early and late votes of even-mode and odd-mode
transitions of both victims apart. The odd cluster leads while its share of late votes
exceeds the even cluster's, and the code is stepped up while it does. The signed imbalance of
the two shares is kept for the code below, and at the first code where the odd cluster no
longer leads the vote takes whichever of the two codes has the smaller imbalance (this code on
a tie). A code that balances the clusters to within a fraction of a step can still lead by a
few votes, and stopping at the first code past the sign change would then land one code
high.

The comparison needs no division. At 32 words each cluster gets about 128 votes, so a share
is known to about ±0.09, while near the balance the imbalance falls by 0.17 to 0.5 a code on
the bench's channels. The two lanes' PRBS patterns repeat every 127 bits, so the vote totals
of two codes differ only by the transitions of a few bits (about 3 %), and the raw products
are compared.

Every transition gets one vote a lane, early or late, so a cluster's votes are twice its
transitions and its lead is twice the transitions late on both lanes less those early on
both. The search counts transitions and half-leads, which scales the products by exactly 1/4.
A word's four sums are registered before they are added up, and the imbalance
(odd lead × even transitions − even lead × odd transitions) is worked out in STEP_WEIGH, one
bit of the transition counts a clock on a 14-bit adder (11 clocks at `SEARCH_CYCLES` 64). Only
the size of the imbalance of the code below is kept.

The margin scan then judges the vote's code, the one below and the one above. The widest
clean run of offsets along the reference Vref row wins, and the vote's code on a tie. Every
point dwells for `SCAN_DWELL` clocks (8 words, one PRBS7 period), so every pattern is seen at
every point. With a dwell of 2 clocks a point saw a quarter of the patterns, and on the
lane's latest typical block figures the scan ranked the code above the balance two offsets
wider although the statistical eye makes it 16 ps narrower. If the odd cluster still leads
at code 9, the search starts again from code 0 until the state's time-out flags it.

The margin scan freezes the loop and steps the interpolator offset from -`SCAN_HALF_SPAN` to
+`SCAN_HALF_SPAN` with Vref as the inner loop in serpentine order. Every move is a single step,
out, through the shmoo and back. Each point's error count is put on the bus as it is made, and
only the clean run along the reference row (width) and down the centre column (height) are
kept. VREF_CENTER scans the centre column alone over `VREF_LOW` to `VREF_HIGH` and takes the
middle of its longest clean run.

| State | Code | Leaves when | Time-out parameter |
|---|---|---|---|
| CLOCKS | 0 | both FIFOs are written, then re-centred | `TIMEOUT_CLOCKS` |
| CDR_LOCK | 1 | both lanes lock and align | `TIMEOUT_LOCK` |
| CODE_SEARCH | 2 | search and candidate scans are done | `TIMEOUT_SEARCH` |
| VREF_CENTER | 3 | Vref is centred and the pair realigned | `TIMEOUT_VREF` |
| VERIFY | 4 | `VERIFY_CYCLES` words pass with no error on either lane | `TIMEOUT_VERIFY` |
| READY | 5 | never | none |
| TIMED_OUT | 6 | a restart is written | none |

A time-out sets the flag, records the state it happened in and parks the pair in TIMED_OUT.

## Registers

A read strobe with an address returns the data one clock later. Pair p sits at addresses
16p to 16p + 15.

| Offset | Read | Fields |
|---|---|---|
| 0x0 | status | [2:0] state, [4] time-out, [5] alignment failed, [8:6] state at time-out, [13:10] compensation code |
| 0x1 | codes | [5:0] Vref code, [15:12] code found by the vote |
| 0x2 | interpolator codes | [5:0] lane A, [11:6] lane B |
| 0x3, 0x4 | errors | PRBS errors of lane A and lane B since the last clear (saturating) |
| 0x5 | alignment | [4:0] delay of lane A, [9:5] delay of lane B, in bits |
| 0x6 | search rounds | searches restarted at code 9 |
| 0x7 | VERIFY errors | errors in the last VERIFY window |
| 0x8 | eye | [6:0] width of the chosen code in offsets, [14:8] height in Vref codes |
| 0x9 | last point | [5:0] Vref code, [12:6] offset |
| 0xA | last point errors | [7:0] errors of both lanes, saturating |
| 0xB | point count | points made since reset |
| 0xC | lane flags | [15:14] running, [13:12] FIFO valid, [11:10] slipped, [9:8] locked |
| 0xF | control (write) | [0] restart the pair, [1] clear the error counts |

Address 0xFF reads 0x0D1C.

## Testbench

`benches/logic.py` runs the testbench (cocotb with Icarus) and prints its figures. The
training cases close both loops of the RTL around `model/lane_model.py` with the typical block
figures in `tests/cases/blocks_typical.json`. Each pair carries its own case, and the shell
`benches/logic/tb_top.sv` moves each lane's RXCLK250 by a 64th of a clock period for every code
step while the model's instants move with the unwrapped code. The bench uses short time-outs and
a narrow shmoo (offsets ±16, Vref rows ±1, settle 10 and dwell 8 clocks) so that a whole run
stays within a few CPU minutes.

| Case | Channel | Passes when |
|---|---|---|
| nominal | the channel's own mode delay | READY, no error since VERIFY, code within 1 of the model's best |
| skew_20ps, skew_100ps, skew_120ps | mode delay 20, 100 and 120 ps | as nominal |
| lanes_1_bit_apart, lanes_2_bits_apart, lanes_8_bits_apart | lane B starts 1, 2 and 8 bits ahead | as nominal, and the alignment delays match the model's latencies to a whole byte |
| over_range_200ps | mode delay 200 ps, beyond code 9 | time-out in CODE_SEARCH |
| encoder | codes 0 to 63 and back, through the wrap | every line matches `model/codes.py`, one unit line and one sign line at most a step |
| reset | reset with every clock running | no output bit is x or z during or after reset |

`benches/training.py` runs the same training for pair 0 alone and hands its codes to the lane
bench. A trace of state, compensation code, interpolator code and Vref code against time is
written as `training_trace.csv` in the run folder, and `--plot FILE` draws it.

The bench's figures come from RTL simulation around the model, so they carry no corner. The
model's best code is its own widest statistical eye. Near that best the model's widths of two
neighbouring codes often differ by a few picoseconds, well below one interpolator offset
(15.6 ps), and there the scan's choice between them is no better than the offset grid. On the
nominal channel the model gives 880 and 878 mUI at codes 3 and 4.

## Results

The figures below are from one run of `python3 benches/logic.py` (RTL in Icarus 13 with
cocotb 2.1, around the model with the typical block figures). They are RTL and model figures,
with no transistor in the loop. The two training simulations ran 18,634 core clocks in all, and
the whole run cost 116 CPU seconds.

| Figure | Value | Limit |
|---|---|---|
| `trained_nominal` | 1 (code 4 against the model's best 4, PC 51, Vref code 39) | 1 |
| `search_code_error` | 1 (over the nominal channel, 20, 100 and 120 ps, and the three offset pairs) | ≤ 1 |
| `timeout_flagged` | 1 (200 ps channel, 10 search rounds, time-out in CODE_SEARCH) | 1 |
| `reset_unknown_bits` | 0 | 0 |
| `failed_cases` | 0 | 0 |
| encoder and training one-step violations | 0 and 0 | |

The trained codes against the model's best are below. The vote lands on the model's best code
in every case, and the margin scan moves two of them by one code.

| Case | Vote | Trained | Model's best |
|---|---|---|---|
| nominal | 4 | 4 | 4 |
| skew_20ps | 1 | 1 | 1 |
| skew_100ps | 7 | 7 | 7 |
| skew_120ps | 8 | 8 | 8 |
| lanes_1_bit_apart | 4 | 5 | 4 |
| lanes_2_bits_apart | 4 | 3 | 4 |
| lanes_8_bits_apart | 3 | 3 | 3 |

A case that does not train has no code distance, and `search_code_error` is then printed as 10.
With early and late swapped in the phase detector, no pair locks, every case times out in
CDR_LOCK and `trained_nominal` reads 0.

Yosys (`read_slang`, `synth -top odicij_logic -flatten`, `stat`) counts 4,316 flops in 28,395
generic cells (`make synth`, which also maps and times the logic). The eight FIFOs hold 1,024
of the flops, and the shmoo keeps no array of counters.
