# Logic

The slice's logic is synthesisable SystemVerilog at 125 MHz (`clk`) for eight lanes as four
pairs. Lanes 2p and 2p+1 form pair p, and the even lane is lane A. Each lane runs its own PRBS7
generator and 16:8 serializer into the 250 MHz transmit domain (`clk250`, edge-aligned with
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
every clock, from the majority of the 16 early and late votes of that word. The increment is
clamped to one code, and the output code follows its target (loop code plus scan offset) by at
most one step a clock. The encoder turns that code into the 16 unit lines and two sign lines
of `model/codes.py`, every line from its own flop, and the edge interpolator gets code + 16.
A step therefore toggles one unit line and, at a quadrant boundary, one sign line.

A bang-bang loop has a dead zone where the edge clock sits at the eye centre and the votes
cancel. A lane that has not locked within `LOCK_WAIT` clocks has its loop kicked by half a UI.
Lock is declared after `LOCK_REVERSALS` reversals of the code's direction.

The FIFO holds 8 entries of 16 data and 16 edge samples. A re-centre sets the read pointer half
the depth behind the synchronised write pointer. The drift of RXCLK250 as the code turns (one
clock period a turn) is absorbed there.

## Pair

Each lane's divider and FIFO start on their own, so the two lanes' words are misaligned by any
number of bits. After lock and after every FIFO re-centre, both lanes wait for two clean words,
and the received PRBS state of each lane is walked forward one bit a clock until it meets its
generator's state. The difference of the two counts (modulo 127, folded into -63..63) delays the
newer lane by up to 31 bits. A pair whose data stays dirty after lock is kicked again.

The search starts at compensation code 0. At every code it waits `SEARCH_SETTLE` clocks and
then counts, for `SEARCH_CYCLES` words, the early and late votes of even-mode and odd-mode
transitions of both victims apart. The odd cluster leads while its share of late votes
exceeds the even cluster's, and the code is stepped up while it does. At the first code where
it no longer leads, the margin scan judges that code, the one below and the one above. The
widest clean run of offsets along the reference Vref row wins, and the vote's code on a tie. If the odd cluster still leads at code 9, the search starts again from code 0 until the
state's time-out flags it.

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
a narrow shmoo (offsets ±16, Vref rows ±1, settle 10 and dwell 2 clocks) so that a whole run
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
model's best code is its own widest statistical eye. The vote stops at the first code where the
odd cluster no longer leads, and the scans of that code and its neighbours tie in width on most
channels, so the trained code sits one code above the model's best on six of the seven
channels.

## Results

The figures below are from one run of `python3 benches/logic.py` (RTL in Icarus 13 with
cocotb 2.1, around the model with the typical block figures). They are RTL and model figures,
with no transistor in the loop. The two training simulations ran 13,978 core clocks in all, and
the whole run cost 194 CPU seconds.

| Figure | Value | Limit |
|---|---|---|
| `trained_nominal` | 1 (code 4 against the model's best 3, PC 51, Vref code 40) | 1 |
| `search_code_error` | 1 (over the nominal channel, 20, 100 and 120 ps, and the three offset pairs) | ≤ 1 |
| `timeout_flagged` | 1 (200 ps channel, nine search rounds, time-out in CODE_SEARCH) | 1 |
| `reset_unknown_bits` | 0 | 0 |
| `failed_cases` | 0 | 0 |
| encoder and training one-step violations | 0 and 0 | |

A case that does not train has no code distance, and `search_code_error` is then printed as 10.
With early and late swapped in the phase detector, no pair locks, every case times out in
CDR_LOCK and `trained_nominal` reads 0.

Yosys (`read_slang`, `synth -top odicij_logic -flatten`, `stat`) counts 5,959 flops in 41,624
generic cells. The eight FIFOs hold 2,048 of the flops, and the shmoo keeps no array of
counters.
