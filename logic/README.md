# Logic

The slice's logic is synthesisable SystemVerilog at 125 MHz (`clk`) for eight lanes as four
pairs. Lanes 2p and 2p+1 form pair p, and the even lane is lane A. Each lane runs its own PRBS7
generator, sixteen bits a core clock, which a 16:8 shared by all lanes sends eight bits a clock
in the 250 MHz transmit domain (`clk250`, edge-aligned with `clk`). Each lane also runs its own
8:16 deserializer and Gray-coded FIFO from its RXCLK250, a self-synchronising
PRBS7 checker, an Alexander phase detector and a second-order bang-bang loop that sets its
6-bit interpolator code. Each pair runs a sequencer, the alignment of its two lanes, the
compensation-code search and the margin scan. The top level is `odicij_logic`.

## Ports

| Port | Width | Clock | Meaning |
|---|---|---|---|
| `clk` | 1 | | 125 MHz core clock |
| `clk250` | 1 | | 250 MHz transmit clock, edge-aligned with `clk` |
| `reset` | 1 | any | asynchronous, released on each domain's own clock |
| `tx_data` | 64 | `clk250` | eight bits a lane, lane n at [8n+7:8n], bit 0 sent first, zero until the transmit path starts |
| `rx_clk` | 8 | | each lane's RXCLK250 |
| `rx_data`, `rx_edge` | 64 each | `rx_clk` | eight data and eight edge samples a lane, bit 0 the earliest |
| `data_units`, `edge_units` | 128 each | `clk` | T0..T15 of each lane's data and edge interpolators |
| `data_sign_i`, `data_sign_q`, `edge_sign_i`, `edge_sign_q` | 8 each | `clk` | SI and SQ of each interpolator |
| `vref_code` | 48 | `clk` | six bits a lane |
| `dc_lines` | 36 | `clk` | DC0..DC8 of pair p at [9p+8:9p] |
| `bus_address`, `bus_write_data`, `bus_write`, `bus_read` | 8, 16, 1, 1 | `clk` | register bus |
| `bus_read_data` | 16 | `clk` | read data, one clock after the strobe |

Every interpolator line, sign line and thermometer line comes straight from a flop. The data
interpolator's SI and the edge interpolator's SQ are the same line, and Yosys drives both from
one flop.

## Lane

The generator holds a 7-bit PRBS7 state (x^7 + x^6 + 1), reset to the lane's seed, and its
word is the sixteen bits that follow that state, bit 0 first. The state moves on by sixteen
bits every core clock. The 16:8 sends the word's low byte on the clk250 edge between two core
edges and its high byte on the next clk250 edge, which coincides with the core edge that moves
the generator on and so still sees the old word. To tell the two edges apart, the transmit
side compares a core-clock toggle with the toggle it took on its previous edge, and they differ
only on the edge in between. This is the transmit path's one crossing from `clk` to `clk250`,
and with the clocks edge-aligned it is timed like any other path, in the 4 ns from a core edge
to the next clk250 edge. The `tx_data` flops are the only byte registers, and the whole
16:8 costs 69 flops: 64 for `tx_data`, three on the core side and two on the transmit side.

The two reset synchronisers can release in either order, for example when one clock starts
late. The core side therefore registers the transmit side's reset and starts its toggle only
once that reset has gone, and the generators move on from the clock after. Until then the
transmit side sends zero bytes, which PRBS7 never contains, and its first data byte is always
the low byte of the word that follows the seed. With both clocks running it comes on the ninth
clk250 edge at the latest after reset is released: two core clocks for the synchroniser, one
to register the transmit reset, one for the first toggle, and the edge in between. For seed
0x7F the first bytes are 0x40, 0x30, 0x14 and 0x4F.

The checker predicts every bit from the seven before it, so it needs no lock. One wrong bit
is counted up to three times, because it also spoils the next two predictions.

The phase detector works on the word as the FIFO read presents it, with the last data bit and
edge sample of the word before, and the majority of its 16 early and late votes is registered.
The loop adds a proportional step of 1/8 code and an integral term to a phase accumulator on
every clock from that registered vote, so it acts on the word read a clock before. The integral
is held within ±16 (six bits), and the increment is at most 3/16 of a code, and the output code follows its target (loop code plus scan offset) by at
most one step a clock. The encoder turns that code into the 16 unit lines and two sign lines
of `model/codes.py`, every line from its own flop, and the edge interpolator gets code + 16.
A step therefore toggles one unit line and, at a quadrant boundary, one sign line.

A bang-bang loop has a dead zone where the edge clock sits at the eye centre and the votes
cancel. A lane that has not locked within `LOCK_WAIT` clocks has its loop kicked by half a UI.
Lock is declared after `LOCK_REVERSALS` reversals of the code's direction. A restart clears the
accumulator, and the output code walks back to 0 one step a clock like any other move.

The FIFO holds 4 entries of 16 data and 16 edge samples, and the core domain reads the storage
directly. Each byte goes straight into its half of an entry, and the write pointer moves with the
second byte. A re-centre sets the read pointer on the synchronised write pointer, so the read of
an entry ends 16 to 24 ns after that move. The reading logic needs 8 ns of that (the storage
read's maximum delay), and the first half of the entry is overwritten 28 ns after the move,
which leaves 8 ns early and 4 ns late for RXCLK250 to drift as the code moves. RXCLK250 moves by
1 ns for a turn of 64 codes (one period of the forwarded 1 GHz clock). Between re-centres the
code moves by the loop's wander, the eye's move over the compensation codes and the scan's
offset, about 35 codes (84 at the widest scan of ±63), which is 0.6 ns (1.3 ns). With two entries
the margin would be gone, since the read's age is only known to within a clock. The storage
keeps no reset, and the lane flags a slip when a read finds its entry overwritten or not yet
written.

## Pair

Each lane's divider and FIFO start on their own, so the two lanes' words are misaligned by any
number of bits. After lock and after every FIFO re-centre, both lanes wait for two clean words,
and the received PRBS state of each lane is walked forward one bit a clock until it meets its
generator's state, which moves sixteen bits a core clock. The pair counts the steps that one
lane takes while the other does not, 15 bits modulo 127 each, and that difference (folded into -63..63) delays the newer lane by up to 31
bits. Every generator's state leads its lane's bits on `tx_data` by the same 16:8 latency, so
that latency drops out of the difference. Only the delayed lane needs its last two words, so the pair keeps one history of data and
late votes for whichever lane it delays, and the other lane's window is its word as read. A pair whose data stays dirty after lock is kicked again.

After lock and alignment the pair runs VREF_CENTER once at compensation code 0, so that the
search compares its candidates at a centred Vref. At the starting Vref (code 32) the sampler
sits about 58 mV below the middle of the nominal eye (code 39), and the candidates' widths
there say little about the eye at the centre.

The search starts at compensation code 0. At every code it waits `SEARCH_SETTLE` clocks,
takes the vote (see below) and then counts, for `SEARCH_CYCLES` words, the early and late votes
of even-mode and odd-mode transitions of both victims apart. The odd cluster leads while its share of late votes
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
The two windows are registered as they enter the vote, and a word's six counts (transitions,
and late and early on both lanes, of each cluster) are added up from that register a clock
later. The imbalance (odd lead × even transitions − even lead × odd transitions) is worked out
in STEP_WEIGH, one bit of the transition counts a clock on a 14-bit adder (11 clocks at
`SEARCH_CYCLES` 64). The imbalance of the code below is kept while the odd cluster leads there,
and at the sign change the code below is nearer when that imbalance and this code's (zero or
less) add up to less than zero.

One vote (`code_vote`) serves all four pairs, which take it in turn. A pair asks for it once
its code has settled (STEP_QUEUE) and holds it from the grant through counting, weighing and
the decision, 80 clocks at the defaults and 47 in the bench. The pairs are served round
robin, so a pair waits for at most the other three at every code, up to 240 clocks at the
defaults. The vote keeps each pair's imbalance of the code below in a register of that pair's
own, and a restart or time-out drops the request and frees the vote. Each pair keeps its own
aligned windows (`pair_window`), so a pair's first word after the grant is already a true
one. Four votes cost about 5,400 generic cells with their counts, and the shared one costs
about 2,100 with its multiplexer.

The margin scan then judges the vote's code, the one below and the one above. The widest
clean run of offsets along the centred Vref row wins, but a neighbour must be wider than the
vote's code by two offsets or more. Either end of a run is a random event at the eye's edge,
so a width scatters by one offset from scan to scan, and on the nominal and 20 ps channels the
model's widths of the vote's code and its neighbour differ by less than an offset. Every
point dwells for `SCAN_DWELL` clocks (8 words, one PRBS7 period), so every pattern is seen at
every point. With a dwell of 2 clocks a point saw a quarter of the patterns, and on the
lane's latest typical block figures the scan ranked the code above the balance two offsets
wider although the statistical eye makes it 16 ps narrower. If the odd cluster still leads
at code 9, the search starts again from code 0 until the state's time-out flags it. A second
VREF_CENTER pass then centres Vref on the chosen code.

The margin scan freezes the loop and steps the interpolator offset from -`SCAN_HALF_SPAN` to
+`SCAN_HALF_SPAN` with Vref as the inner loop in serpentine order. Every move is a single step,
out, through the shmoo and back. Only the clean run along the reference row (width) and down
the centre column (height) are kept. VREF_CENTER scans the centre column alone over
`VREF_LOW` to `VREF_HIGH` and takes the middle of its longest clean run.

After each move a point settles for `SCAN_SETTLE` clocks before it counts, and counting starts
with the checker's result registered `SCAN_SETTLE` + 1 clocks after the move. A sample taken
after the move needs 13 clocks to get there:

| Stage | Clocks |
|---|---|
| code flop and encoder | 2 |
| interpolator, samplers and 1:4 deserializer | about 1 |
| 8:16 | up to 1 |
| write pointer's synchroniser | 2 |
| FIFO at half depth, and 1 more as RXCLK250 drifts | 5 |
| checker's register | 1 |
| the checker's wrong prediction carried into the next word | 1 |

The default of 20 leaves 8 clocks of margin. With a settle of 10 in the bench, 2 to 3 of a
point's 8 words belonged to the point before.

Every code the pair drives moves by single steps. The interpolator codes (the loop's output
code follows its target) and the thermometer move by at most one step a clock. Vref is the
scan's own register, which walks to the locked code between scans, and it moves by at most one
step every two clocks (16 ns). A restart, a time-out or the end of a scan therefore never
jumps a code.

Vref is paced for its DAC's carry step. Going from code 31 to 32 turns every bit, and at the
crossed corners that single step takes 8.1 to 10.2 ns to settle within half a step (10.2 ns
at slow and cold), while single steps elsewhere take 2.0 to 2.7 ns. At one step a clock (8 ns)
the next step could start before the carry step has settled. The pace adds a clock to every
Vref step of the walks: out to the first row and back, to the locked code after a restart, and
to the centre after VREF_CENTER. Within a scan a point's settle and dwell lie between two Vref
steps, so the pace never holds a point back, and a point still counts only after its settle.

### Margin scan from the host

A pair in READY runs a margin scan around its trained codes when the host writes bit 2 of its
register 0xF. The rows run from `vref_low` to `vref_high` of register 0xD and the offsets from
-`half_span` to +`half_span` of register 0xE, with the loop frozen, in the same serpentine
order and single steps as the training's scans. The state reads MARGIN_SCAN (7) until the
scan is back at the trained codes and Vref, and then READY again. The width is counted along
the trained Vref row and the height down the offset-0 column, and both go to register 0x8. A
start with `vref_low` above `vref_high`, or outside READY, is ignored.

Each point's offset, Vref, errors and count are latched together as the point ends. A host
polls register 0xB until the count moves on by one, then reads 0x9 and 0xA, whose count bits
must agree with it. A point lasts `SCAN_SETTLE` + `SCAN_DWELL` + 2 clocks (30 at the defaults),
which leaves time for the three reads. For example, 0xD = 0x2925 and 0xE = 0x0003 give rows
37 to 41 and offsets -3 to +3, 35 points, starting at (-3, 37), up to (-3, 41), down from
(-2, 41), and so on.

| State | Code | Leaves when | Time-out parameter | Needs at the defaults |
|---|---|---|---|---|
| CLOCKS | 0 | both FIFOs are written, then re-centred | `TIMEOUT_CLOCKS` (1,024) | about 30 clocks once the receive clocks run |
| CDR_LOCK | 1 | both lanes lock and align | `TIMEOUT_LOCK` (8,192) | up to 716 an attempt |
| VREF_CENTER | 3 | Vref is centred and the pair realigned, then CODE_SEARCH the first time and VERIFY the second | `TIMEOUT_VREF` (8,192) | 2,588 |
| CODE_SEARCH | 2 | search and candidate scans are done | `TIMEOUT_SEARCH` (32,768) | 13,748 |
| VERIFY | 4 | `VERIFY_CYCLES` words pass with no error on either lane | `TIMEOUT_VERIFY` (4,096) | 258 an attempt |
| READY | 5 | a host scan starts | none | |
| TIMED_OUT | 6 | a restart is written | none | |
| MARGIN_SCAN | 7 | the host scan is back at the trained codes | none | |

A time-out sets the flag, records the state it happened in and parks the pair in TIMED_OUT.
A restart works from every state. The counts above assume that the interpolator codes move
one step a clock and Vref one step every two clocks: a scan point takes 30 clocks, an
alignment up to 204, a walk of Vref out to the first row or back up to 126. A VREF_CENTER pass
is 65 clocks to settle, 64 points, the walks out and back, 21 to rest, up to 126 to move to
the centre and an alignment. A code of the search takes 146 clocks and up to 240 more while
the other three pairs hold the vote, so a round of ten codes takes up to 3,860. Each candidate
scan (41 offsets by 3 rows) takes 4,024 clocks with its walks, rest and alignment, since its
offset walk of 20 steps outlasts its Vref walk of one.

The candidates' span of ±20 offsets holds the widest eye of the bench's channels (about 29
offsets) with the loop's code up to 4 offsets off the eye's centre, where a bang-bang loop
that centres on the median crossing can sit. At ±16 the span's end cut the clean run on one
side, so the width followed where the loop sat and not the eye, and on the typical block
figures the scans took code 5 over the vote's code 4, which the model makes wider.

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
| 0x8 | eye | [6:0] width in offsets, [14:8] height in Vref codes: of the chosen code after training, of the last host scan after one |
| 0x9 | last point | [5:0] Vref code, [12:6] offset, [15:13] point count [2:0] |
| 0xA | last point errors | [7:0] errors of both lanes, saturating, [15:8] point count [7:0] |
| 0xB | point count | points made since reset |
| 0xC | lane flags | [15:14] running, [13:12] FIFO valid, [11:10] slipped, [9:8] locked |
| 0xD | scan rows (read and write) | [5:0] `vref_low`, [13:8] `vref_high`; `VREF_LOW` and `VREF_HIGH` after reset |
| 0xE | scan span (read and write) | [5:0] `half_span`; `SCAN_HALF_SPAN` after reset |
| 0xF | control (write, reads 0) | [0] restart the pair, [1] clear the error counts, [2] start a host scan |

Registers 0x9, 0xA and 0xB change together, in the clock that ends a point.

Address 0xFF reads 0x0D1C.

## Testbench

`benches/logic.py` runs the testbench (cocotb with Icarus) and prints its figures. The
training cases close both loops of the RTL around `model/lane_model.py` with the typical block
figures in `tests/cases/blocks_typical.json`. Each pair carries its own case, and the shell
`benches/logic/tb_top.sv` moves each lane's RXCLK250 by a 64th of a clock period for every code
step while the model's instants move with the unwrapped code. A host program for every pair
works the register bus, one read or write a clock shared among the pairs: it polls the status
until the pair ends in READY or TIMED_OUT, restarts it or runs its scans where the case asks,
and reads the pair's figures 256 clocks into READY, so that the error counts cover a stretch of
it.

The bench uses short time-outs and a narrow shmoo so that a whole run stays within a few CPU
minutes: offsets ±20, the candidates on their Vref row alone (the width that ranks them is
counted there, and the host scans cover the serpentine over rows), Vref codes 8 to 60 for the
centring, and dwell 8 clocks. Its settle is 26 clocks, the logic's 20 and 6 more for the
bench's own sample queue, which silicon does not have: the bench keeps up to 11 words of 8
bits queued ahead of each lane, and the lane takes 2 a clock.

| Case | Channel | Passes when |
|---|---|---|
| nominal | the channel's own mode delay | READY, no error since VERIFY, code within 1 of the model's best, aligned words of both lanes start on the same sent bit |
| nominal, scans | as nominal | see below |
| skew_20ps, skew_100ps, skew_120ps | mode delay 20, 100 and 120 ps | as nominal |
| lanes_1_bit_apart, lanes_8_bits_apart | lane B starts 1 and 8 bits ahead | as nominal |
| lanes_2_bits_apart | lane B starts 2 bits ahead | restarted from READY by the host, then as nominal |
| over_range_200ps | mode delay 200 ps, beyond code 9 | time-out in CODE_SEARCH |
| encoder | codes 0 to 63 and back, through the wrap | every line matches `model/codes.py`, one unit line and one sign line at most a step |
| transmit | reset released at 1, 3, 5 and 7 ns after a core edge with both clocks running, `clk250` started 5 and 6 core clocks late, `clk` 3 and 6 late, both 4 late | on every lane, zero bytes until the first data byte by the ninth clk250 edge after the clocks run and reset is released, then every byte of the lane's PRBS7 from its seed, each low byte on an edge between two core edges, for 300 clk250 edges in all |
| reset | reset with every clock running | no output bit is x or z while reset is applied and on each of the 256 clocks after it, `tx_data` also on each of the 512 clk250 clocks after it, and all 64 registers of the four pairs and 0xFF read known bits (0xFF reads 0x0D1C) |

The transmit case runs in its own shell (`benches/logic/tb_transmit.sv`), whose edge-aligned
clocks the bench can hold off, so that either reset synchroniser can release first. The bench
takes every lane's byte half a clk250 period after each edge, with `clk` telling a shared edge
(still high) from one in between (low), and compares it with `measure/prbs.py`'s PRBS7 from the
lane's `SEED`. A byte that differs, is unknown, or comes on the wrong kind of edge counts as
wrong, and so does every byte of a lane that has not started by its ninth edge.
`tx_word_errors` is the sum over all lanes and cases.

On every clock of the training runs the bench decodes every lane's interpolator lines, Vref code
and thermometer code. An update that moves more than one unit line and one sign line, more than
one Vref step or more than one thermometer line fails the pair's case, and so does a change of
a lane's Vref code less than two clocks after its last one.

Alignment is judged on the words themselves. When the figures are read, the bench finds the
first bit of each lane's aligned word in that lane's sent bits, modulo the PRBS7 period, and
the two must be equal. The model's latencies (the start offsets and the bits each lane's data
clock decides earlier at its unwrapped code) predict the difference of the two delays only up
to the whole bytes that each lane's FIFO and 8:16 framing add, so that check stays as a
cross-check modulo 8.

The nominal case runs two host scans after READY: offsets ±3 over Vref rows 37 to 41, and
offsets ±1 over rows 39 and 40. The host writes registers 0xD and 0xE, reads them back, starts
the scan and reads every point over the bus as it ends. A point missed (the count moved on by
more than one) or torn (the count bits of 0x9 or 0xA differ from the count polled) fails the
case. While both lanes' codes and Vref sit at offset +2 and Vref 40 of the first scan, the
bench flips every data sample it sends. The scans pass when:

- the points come in the serpentine order of their grid, at their own coordinates,
- the width and height in register 0x8 match the clean runs of the points read,
- the lines showed each point's codes (each lane's frozen code plus the offset) and Vref,
  steady while it counted,
- the pair is back in READY at its trained Vref, with no error over 256 clocks after the scan,
- the corrupted point reads 255 errors (8 words of 16 wrong predictions on two lanes,
  saturated), and its neighbours in scan order and in the grid read none.

`benches/training.py` runs the same training for pair 0 alone and hands its codes to the lane
bench. A trace of state, compensation code, interpolator code and Vref code against time is
written as `training_trace.csv` in the run folder, and `--plot FILE` draws it.

The bench's figures come from RTL simulation around the model, so they carry no corner. The
model's best code is its own widest statistical eye. Near that best the model's widths of two
neighbouring codes often differ by less than one interpolator offset (15.6 ps, 31 mUI), and
there the scan's choice between them is no better than the offset grid.

## Results

The figures below are from one run of `python3 benches/logic.py` (RTL in Icarus 13 with
cocotb 2.1, around the model with the typical block figures). They are RTL and model figures,
with no transistor in the loop, on commit 94dfb7b (2026-12-22). The two training simulations
ran 35,491 core clocks in all, and the whole run cost 358 CPU seconds.

| Figure | Value | Limit |
|---|---|---|
| `trained_nominal` | 1 (code 4 against the model's best 4, PC 53, Vref code 38) | 1 |
| `search_code_error` | 1 (lanes_8_bits_apart, code 2 against the model's best 3) | ≤ 1 |
| `timeout_flagged` | 1 (200 ps channel, 10 search rounds, time-out in CODE_SEARCH) | 1 |
| `reset_unknown_bits` | 0 | 0 |
| `tx_word_errors` | 0 (of 20,704 bytes checked) | |
| `failed_cases` | 0 | 0 |
| one-step violations of the encoder, lines, Vref (steps and pace) and thermometer | 0, 0, 0 and 0 | |

| Case | Vote | Trained | Model's best |
|---|---|---|---|
| nominal | 4 | 4 | 4 |
| skew_20ps | 1 | 1 | 1 |
| skew_100ps | 7 | 7 | 7 |
| skew_120ps | 8 | 8 | 8 |
| lanes_1_bit_apart | 4 | 4 | 4 |
| lanes_2_bits_apart, after its restart | 4 | 4 | 4 |
| lanes_8_bits_apart | 2 | 2 | 3 |

On commit 97c1fbe, before the 16:8, every case trained to the model's best code, and
lanes_8_bits_apart took code 3. The same second training run with the shell's old clock phase
also gave code 2, so the change comes from what the lanes now send after reset (zero bytes,
then the PRBS7 from the seed), presumably through the bits that the model's noise falls on. On that case's 40 ps channel the model makes code 3 only 3.7 ps wider than
code 2 (0.762 against 0.754 UI), well under one interpolator offset. On commit d438a06, with
candidate scans of ±16 offsets, the 20 ps channel trained to code 2 although the vote and the
model gave 1, and the typical block figures of the lane trained to code 5 where both gave 4
(see the design failures).

The nominal case's first scan read its 35 points with only the corrupted point dirty, an eye
of 7 offsets by 5 Vref codes around the trained Vref 38, and frozen codes 51 and 52. With the
old settle of 10 clocks the same point read 174 errors and the point after it 82. On the RTL
before these repairs, the restart of lanes_2_bits_apart moved both lanes' interpolator lines
and Vref by more than one step in an update.

A case that does not train has no code distance, and `search_code_error` is then printed as 10.
With early and late swapped in the phase detector, no pair locks, every case times out in
CDR_LOCK and `trained_nominal` reads 0.

## Size and timing

`make synth` (`logic/synth/synth.py`) counts the flops and generic cells after Yosys's `synth`,
maps to the kit's cells against the slow Liberty and times the netlist with OpenSTA at the slow
and fast Liberty. On commit be7c410 (2026-12-22) it gave:

| Figure | Value | Aim |
|---|---|---|
| Flops | 3,798 | ≤ 4,000 |
| Generic cells (Yosys `synth`) | 23,785 | ≤ 25,000 |
| Mapped cells (slow Liberty) | 27,597 | |
| Area | 421,308 µm² | |
| Worst setup / hold slack, slow (1.08 V, 125 °C) | 1.407 / 0.277 ns | ≥ 0 |
| Worst setup / hold slack, fast (1.32 V, -40 °C) | 3.014 / 0.118 ns | ≥ 0 |

On commit 97c1fbe, before the 16:8, it gave 3,737 flops, 23,613 generic cells, 26,620 mapped
cells, 413,612 µm², and setup slack of 0.799 ns at slow and 2.650 ns at fast. On commit 0e18c3d, with a vote in every pair and Vref stepped every clock, the same flow gave
3,972 flops, 26,788 generic cells, 29,611 mapped cells, 466,755 µm², and setup slack of
0.776 ns at slow. A run costs about 40 to 55 s of CPU, nearly all of it Yosys (55 s on
be7c410).

By module with the hierarchy kept (`read_slang --keep-hierarchy`, `synth`), in generic cells and
flops for all instances, before (0e18c3d) and after (d438a06):

| Module | Instances | Cells before | Cells after | Flops before | Flops after |
|---|---|---|---|---|---|
| `pair_control` (sequencer) | 4 | 4,353 | 4,186 | 504 | 508 |
| `code_vote` | 4, then 1 | 3,880 | 1,734 | 456 | 213 |
| `rx_deserializer_8to16` | 8 | 3,064 | 3,064 | 1,168 | 1,168 |
| `margin_scan` | 4 | 2,900 | 2,884 | 480 | 484 |
| `bit_count` (24, then 6, in the votes, and 16 in the loops) | 40, then 22 | 2,560 | 1,408 | 0 | 0 |
| `cdr_loop` | 8 | 2,238 | 2,226 | 240 | 240 |
| register bus (`odicij_logic` itself) | 1 | 1,905 | 1,903 | 100 | 100 |
| `pair_window` | 4 | 1,400 | 1,400 | 224 | 224 |
| `lane_logic` | 8 | 1,200 | 1,200 | 280 | 280 |
| `prbs7_checker` | 8 | 880 | 888 | 40 | 40 |
| `pair_align` | 4 | 804 | 804 | 116 | 116 |
| `interpolator_encoder` | 8 | 746 | 748 | 280 | 280 |
| `phase_detector` | 8 | 512 | 512 | 0 | 0 |
| `prbs7_generator` | 8 | 128 | 128 | 64 | 64 |
| `reset_sync` | 10 | 20 | 20 | 20 | 20 |

These add up to 26,590 and 23,105 cells, a little under the flat counts, where ABC maps the
whole design at once. The 16:8 (be7c410) brings `prbs7_generator` to 192 cells and 56 flops for
its 8 instances, and `tx_serializer_16to8` (1 instance) adds 137 cells and 69 flops, so the same
count gives 23,303 cells and 3,798 flops in all. Sharing the vote saved about 3,300 cells and 240 flops. The shared vote
registers the owner's windows (66 flops) before it counts them, so that the pair's shifter and
the vote's multiplexer end at a flop. The path through the shifter into the counts was the
worst one at slow before. Until the 16:8 the worst ran from the transmit PRBS state, then on
`clk250`, through a lane's position search into the pair's position difference, in the half
period up to the next core clock. With the generators on `clk` that path has a whole clock.
The worst at slow now runs from a lane's FIFO read pointer through the storage read and the
phase detector into the loop's registered vote (1.407 ns), and the worst of the 16:8's paths
into `clk250` (the toggle into `tx_data`) has 2.082 ns in its 4 ns.

The other large blocks were looked at and left as they are. `margin_scan` is mostly its point
registers (offset, Vref, errors and a 16-bit count latched together for the host), the span
and rows held through a scan, and the step, run and middle arithmetic, about 720 cells a pair.
The register read multiplexer is a tree over 64 words of 16 bits, so only a smaller register
map would shrink it much. The loops' 16 counts each weigh 16 early against 16 late votes. By
our estimate, counting the difference as one 32-bit sum would cost about as much as the two
16-bit counts and the compare, so it was not tried.
