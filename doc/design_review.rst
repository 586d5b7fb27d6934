Design review
=============

The plan was reviewed before design work by reading and hand calculation, and the plan was
fixed for every finding below. A second reading of the plan added case 11. The table gives, for
each finding, the failing case, its severity, the fix and the test or run that covers it. Where
that test does not exist yet, the table says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A single MOS gate as the unit capacitor switches in only above its threshold, so rising
       and falling CLKT edges get steps that differ by a factor of two or more. One parity is
       then over-compensated and the other under-compensated by 20 ps or more, and the crossing
       spread is cut by only 33 to 62 %.
     - high
     - Each unit in ``tx_delay_block`` is an NMOS and a PMOS gate capacitor together.
     - Row ``edge_rise_fall_match`` (``delay`` bench, code 9) and row ``crossing_spread_cut``
       (``lane`` bench, typical).
   * - 2
     - The 6-bit interpolator code leaves the 125 MHz logic with tens of ps of skew between bits.
       Across a quadrant boundary the decoder briefly sees a code about 180° away, the clock gets
       a runt edge and the deserializer's divider slips.
     - high
     - The code is Gray-coded, moves one step an update, and is retimed on the interpolator's own
       clock before the decoder.
     - Row ``interpolator_code_step`` (``interp`` bench steps the code across every quadrant
       boundary and counts edges). The decoder has since moved into the logic (case L5 below).
       The logic bench checks the one-step rule over all 64 codes in both directions.
   * - 3
     - With the select path launched from I or Q, SEL lands after the even copy at slow or fast,
       so at code 9 CLKT takes the wrong copy or glitches.
     - high
     - The mode detector works one slot ahead, and the select flop inside ``tx_cij_clock`` is
       clocked from a tap of the delay block.
     - Row ``edge_select_clean`` (``delay`` bench with modes changing every slot at code 9).
   * - 4
     - The lane reuses codes found on the model, but the model has no absolute latencies and no
       Vref map, so the phase code is off by about 100 ps and Vref sits 49 mV low.
     - high
     - The model takes the TX latency, the clock-pad-to-sampler latency per code and the Vref
       voltage per code from block benches at the same corner.
     - Rows ``prbs_errors``, ``prbs_bits``, ``model_eye_width_error`` and
       ``model_eye_height_error``. The ``lane`` and ``model`` benches measure these figures at
       their corner (``benches/block_figures.py``) and build the model from them.
   * - 5
     - Two PRBS7 periods are 254 UI, and about 18 bits are in flight, so only about 236 bits could
       be compared against a 254-bit row.
     - high
     - The trained run simulates a preamble, two periods and a flush, and counts only the bits
       compared.
     - Rows ``prbs_bits_typical`` and ``prbs_bits``.
   * - 6
     - Adjacent compensation codes tie in eye width, so a width-based search returns wrong codes
       or false time-outs on some channels.
     - high
     - The search balances early and late votes of even-mode and odd-mode transitions, and the
       margin scan then checks the neighbours. Odd transitions still leading at code 9 end in a
       flagged time-out.
     - Rows ``logic_search_accuracy``, ``logic_flags_timeout`` and ``crossing_spread_cut``.
   * - 7
     - A code-9 spread of 130 ps at typical falls to 91 to 96 ps at fast, before extracted wiring.
     - medium
     - The code-9 spread is aimed at 145 ps typical.
     - Row ``edge_spread_code9`` at every corner.
   * - 8
     - A raster margin scan over 64 offsets delays RXCLK250 by 1 ns a Vref row, and the FIFO
       overruns within 8 to 16 rows.
     - medium
     - Serpentine scan with Vref as the inner loop, single steps, return by single steps, FIFO
       re-centred before hand-back.
     - Row ``logic_trains`` (the nominal case runs the scan before VERIFY). Row
       ``scan_width_match`` is not built yet.
   * - 9
     - With six to eight per-path stages of minimum devices, the code-0 spread from mismatch
       exceeds 5 ps in about 30 % of samples.
     - medium
     - Only the loaded stage and the mux leg are per path, at four times minimum area or more.
     - Row ``edge_spread_code0_mismatch`` (16 mismatch samples).
   * - 10
     - A saturated NMOS pull-down makes the swing follow Idsat, from 325 mV at slow to 590 mV at
       fast, and the shmoo's lower edge becomes the preamp's.
     - medium
     - Triode NMOS in series with an rppd leg, so the low level is a resistor ratio. Vref reaches
       0.65 V and the preamp keeps its gain over the whole Vref range.
     - Rows ``pad_eye_height`` and ``prbs_errors`` at fast. The transistor margin-scan points
       are not built yet.
   * - 11
     - Each lane of a pair has its own interpolator, dividers, 8:16 stage and FIFO. If the two
       lanes' dividers leave reset one 1 GHz cycle apart, the search pairs bit n of one lane with
       bit n+2 of the other. Its even and odd groups then hold the same mix of real modes, the
       votes balance at code 0, and the search stops there with the 60 ps spread left in. An
       over-range channel converges instead of timing out, and an offset of one bit even reverses
       the apparent order.
     - high
     - Before CODE_SEARCH and after every FIFO re-centring, the logic aligns both lanes' received
       bits to the bits sent together, by their PRBS positions, and the search classifies modes
       only on aligned pairs.
     - Logic bench cases with lane offsets of 1, 2 and 8 bits (case L9 below).

The energy budget, the slow pad eye, the random-jitter closure at 1e-12, the interpolator's step
and INL and the CPU time of the lane were recomputed and found to close. The CML swing of the
clock receivers and interpolators was not checked in the plan, because it gives power and not
bias currents or loads. It is checked on the schematic of those blocks.

Review of the first lane
------------------------

The first lane was read again as a design review, with a whole CI run on a clean clone, and the
plan was changed for every case below. The second table keeps those cases in the same form.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At slow the select flops lost CLKT edges (12 wrong edges on the ``delay`` bench). One slot
       held the 8:2 retiming, the detector's gates and the select flop's set-up only at typical.
     - high
     - The mode detector works one clock ahead and registers its decoded mode on QB. The 2:1
       stage takes DE and DO retimed once more on QB.
     - Rows ``edge_select_clean``, ``edge_spread_code0`` and ``edge_rise_fall_match`` at slow,
       and the lane rows at slow.
   * - L2
     - The select flop's clock follows the odd copy, so its capture edge moves by the whole code-9
       spread while the mode's stable window does not. A late capture at code 0 gives no wrong
       edge, so a code-9 pattern alone cannot see it.
     - high
     - The registered mode of L1 leaves a whole clock less clock-to-Q.
     - The ``delay`` bench prints set-up and hold margins at codes 0 and 9 at every corner and runs
       its changing-mode pattern at codes 2 and 9 (row ``edge_select_clean``).
   * - L3
     - The extra clock of transmit latency moves everything after the 8:2 tree by 1 ns. Line B
       would land 2 UI early if the lane's launch time and the model did not move with it.
     - medium
     - The lane's launch time, line B's sources and the model's time zero move with the pipeline.
     - Rows ``crossing_spread_cut``, ``prbs_errors`` and ``model_eye_width_error``.
   * - L4
     - The lane cost 12.5 CPU seconds a simulated bit, and a whole CI run came within minutes of
       its 120-minute limit before the model, the logic and the extracted block were added.
     - high
     - No transistor code search, the trained run in three windows side by side (two whole
       periods at slow), the code-zero deck at typical alone, a shorter ``delay`` deck whose
       mismatch samples run its code-0 stretch alone, block decks in halves side by side, no
       decoders in the interpolators, a trimmed deserializer, lighter flops in the 8:2 trees and
       the mode detector, and line B's 8:2 tree replaced by bench sources.
     - ``cpu_s_per_bit`` printed by the ``lane`` bench, and the CI wall time printed by
       ``.ci/run``.
   * - L5
     - Decoding the interpolator code in the logic is safe only if every line comes from its own
       flop. A decoded line such as T3 = k3 | k2 drops on the step from 7 to 8 for the skew
       between k2 and k3.
     - high
     - The logic drives the 16 unit lines and two sign lines, each from its own flop. A step
       moves one unit line, and at a quadrant boundary the sign of the idle side flips in the same
       update.
     - Row ``interpolator_code_step`` (lines skewed by 40 and 200 ps both ways at every boundary),
       and the logic bench's encoder case over all 64 codes in both directions.
   * - L6
     - Each code-0 mismatch sample is the worse of two edges, so the 16 samples fit a σ of about
       4 ps for one edge where 1.7 ps is needed.
     - high
     - The loaded stage, the mux leg, the unit capacitors and their switches are six to nine
       times wider at the same length, the I buffer is four times wider and its IB dummy
       re-matched.
     - Row ``edge_spread_code0_mismatch``.
   * - L7
     - The lane picked its codes by a search on transistors.
     - high
     - The ``lane`` bench trains the real logic around the model at its corner (cocotb and
       Icarus) and takes its codes.
     - Rows ``prbs_errors`` and ``prbs_bits`` at every corner.
   * - L8
     - The crossed corners are run before ``tx_cij_clock`` is drawn, and extracted wiring moves
       the select window.
     - low
     - The crossed-corner target runs again on the extracted block.
     - ``make crossed`` on the extracted ``tx_cij_clock`` (``delay`` bench and the ``tx_clock_path``
       and ``tx_cij_path`` decks at the four crossings, datasheet, Crossed corners). Every delay row
       held, with the worst select hold margin 261 ps.
   * - L9
     - Each lane's dividers and FIFO start on their own, so a pair offset by one or two bits gives
       balanced votes at code 0.
     - high
     - Both lanes' received bits are aligned by PRBS position (modulo 127) before the code search
       and after every FIFO re-centring.
     - Logic bench cases with lanes 1, 2 and 8 bits apart.

Found while drawing ``tx_cij_clock``
------------------------------------

Drawing and extracting the compensation clock turned up three faults that the schematic with
estimated wire loads could not show. Each is fixed and covered as below, on the extracted block
at every corner.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Drawn, the select flops' inner nodes carry about 20 fF each and the flop clocks 70 fF.
       The 0.3 um transmission-gate flops then never capture, the enables stay off and CLKT
       stops.
     - high
     - The select flops are the kit's ``sg13g2_dfrbp_1`` from its cell layout, and the flop
       clock inverters are four times the inv_2 sizes.
     - Row ``edge_select_clean`` (``delay`` bench), and rows ``prbs_errors`` and ``prbs_bits``.
   * - D2
     - The unit nodes couple to their loaded node through the drawn switch stripes and straps,
       about 32 fF a node, which cuts the code-9 spread at fast from 101 to 79 ps.
     - high
     - Unit capacitors 1.05 um wide in place of 0.8 um.
     - Row ``edge_spread_code9``.
   * - D3
     - The mux node Y carries about 110 fF of drawn wire and swings in some 200 ps at slow. An
       enable released one gate after TAPB lets go of Y before the last copy's edge is done, so
       the next edge moves by up to 7 ps with the history of copies.
     - high
     - Enables turn on from TAPB and let go from TAPBD, two inverters later (AOI and OAI enable
       gates), and a keeper of 1 and 2 um.
     - Row ``edge_select_clean`` (code 2 and code 9 with the copy changing every slot).

Review of the drawn block and the trained lane
----------------------------------------------

The landed slice (drawn ``tx_cij_clock``, the logic training on the model, all three corners) was
read again as a design review, with a whole CI run on a clean clone and the transistor waveforms
of its trained lanes. On those waveforms the trained data sampler sat -26, +120 and -128 ps from
the centre of the eye it samples (typical, slow, fast) while the model reported 0.80 to 0.86 UI
of margin. A further reading of the fixes added P1 to P5. Findings R8 to R12, R14, P4 and P5 are
in the logic and the margin scan. Their repairs and the logic-bench cases that cover them are
built, and the margin scan is held against the model at every corner (rows
``scan_width_match`` and ``scan_height_match``).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The block figures stored the forward-clock latency under ``clock`` and the model looked
       under ``interp``, so it took a 1,125 ps constant of the first lane (measured 1,147, 1,324
       and 1,031 ps) and said so nowhere.
     - high
     - The model takes every clock-path figure from the block figures of its corner, and a
       missing one is an error. The benches print the model's notes.
     - ``tests/test_model_blocks.py`` (each missing figure raises, the notes read measured) and
       ``tests/test_block_model_contract.py`` (the dict that ``measure_blocks`` assembles goes
       through ``save_blocks`` and ``load_blocks`` into the model). Row
       ``sampling_offset_error``.
   * - R2
     - The latency deck hung five interpolators on one receiver pair where the lane has two
       (code-0 latency 571 against 467 ps), and its walkers left 20 to 31 ps seams.
     - high
     - A clock deck replays the transmitter's buffered I and Q into the clock drivers, the
       channels and one RX clock path loaded as in ``rx_slice`` (two receivers, the data and edge
       interpolators with their four samplers, the deserializer's clock input). The latency deck
       replays its RX clock pads into one such path and walks the data interpolator through every
       code with the edge interpolator 16 codes ahead, so no walk has a join.
     - Row ``sampling_offset_error``, and the latency table's least and largest step printed by
       the ``lane`` and ``model`` benches against the ``interp`` bench's step range.
   * - R3
     - The model's eye was the pad's, while the samplers decide on the preamp output, whose
       crossings spread 118 to 169 ps at slow against 71 ps at the pad.
     - medium
     - The front end's measured bandwidth puts one pole into the model's step responses, with a
       pure delay that gives the delay the front-end deck measures on a 300 mV pad edge
       (``preamp.step_delay``), and the timing margin is taken at the sampler input. The pad rows
       stay at the pad.
     - Row ``timing_margin``, ``tests/test_model_front_end.py``, and the sampler-input eye
       comparison printed by the ``lane`` bench (``model_sampler_width_error_pct``,
       ``model_sampler_height_error_pct``).
   * - R4
     - Line B's source took the mean of its rising and falling offsets, so at slow its rising
       edges landed 18 ps late and its falling edges 18 ps early, and the guard accepted 125 ps.
     - medium
     - Rising and falling offsets are measured and applied apart, each edge with the TX pad
       delay of its own direction.
     - The ``lane`` bench fails when ``line_a_static_residual_ps`` (the worse of the rising and
       falling means, both printed) is beyond 10 ps. ``tests/test_lane_modes.py``.
   * - R5
     - The forwarded-clock pads had no ESD diodes and no pad capacitance in the lane and in the
       clock deck, and line B's pads lacked the driver's and the preamp's loads.
     - medium
     - ``pad_esd`` and ``pad_shunt`` at all eight clock pads in the lane and the clock deck. Line
       B's TX pad carries the driver's measured pad capacitance and its RX pad the preamp's.
     - Row ``sampling_offset_error`` and the lane rows at every corner.
       ``tests/test_lane_netlist.py``.
   * - R6
     - The channel deck that calibrates the mode arrivals ran at a 20 ps step ceiling, and its
       arrivals sat 6 to 19 ps later than the ladder's own frequency response.
     - medium
     - The deck's first 2 ns run at a 1 ps step ceiling, and its end level comes from a second,
       coarse run of 12 ns, as the model's step tables do.
     - ``tests/test_block_channel.py`` runs the deck in ngspice at typical and holds its even,
       static and odd arrivals within 2 ps of the ladder's frequency response (0.5 to 0.7 ps at
       every corner in the ``model`` bench runs).
   * - R7
     - The TX delay table read column 0 only on rising pad edges and column 1 only on falling
       ones, and the model chose the column by slot parity for both directions.
     - medium
     - The table holds code, slot parity and edge direction apart, and every edge in the model
       takes the entry of its own line's direction.
     - ``tests/test_model_eye.py`` (an odd-slot rising edge 11 ps later than a falling one, on
       line A and on line B).
   * - R8
     - The margin scan starts counting 12 clocks after each move while a sample takes about 13
       clocks to reach the error counter.
     - high
     - The settle covers the whole sample pipeline, with margin. ``SCAN_SETTLE`` is 20 clocks
       against 13 for the pipeline (code flop and encoder, front end, 8:16, synchroniser, FIFO at
       half depth, checker), and the bench adds 6 for its own sample queue.
     - Logic-bench case ``nominal``: the bench corrupts every sample while the scan stands at
       one point (offset 2, Vref 40) and requires that point dirty and its neighbours in the grid
       and in scan order clean. With the old settle of 10 the next point read 82 errors.
   * - R9
     - The bus shows a scan point's coordinates one point ahead of its error count.
     - medium
     - A point's coordinates, its error count and the point count are latched in one clock,
       and registers 0x9 and 0xA carry the low bits of the count, so a host sees a torn read.
     - Logic-bench case ``nominal``: the host starts two scans from READY over the bus, reads
       every point as it ends and finds the corrupted point at its own coordinates.
   * - R10
     - A restart from READY moves the interpolator code back in one update.
     - medium
     - Every code change, restart included, is one step an update. A restart clears the loop's
       accumulator and the code walks back one step a clock.
     - Logic-bench case ``lanes_2_bits_apart``, restarted from READY over the bus and trained
       again, under the one-step checks of the interpolator lines, the Vref codes and the
       thermometer lines on every clock. The old logic gave 2, 2 and 3 violations there.
   * - R11
     - The code search ranks candidates at the starting Vref, 58 mV below the eye centre.
     - medium
     - Candidates are compared at the centred Vref (P4).
     - Row ``logic_search_accuracy`` and the rows ``scan_width_match`` and
       ``scan_height_match``.
   * - R12
     - The Vref DAC does not settle a jump from code 63 to 36 within 16 ns at slow and cold, and
       the Vref centring ends with such a jump.
     - medium
     - Vref moves one step an update everywhere.
     - The logic bench's one-step check of every lane's Vref code on every clock
       (``vref_step_violations``), and the ``rx_frontend`` deck at the crossed corners, which now
       also times a single carry step (31 to 32) after the jumps (see the datasheet).
   * - R13
     - The logic is about six times the size that places and routes in CI's time, and the block
       figures cost as much CPU as the trained lanes, run three times a corner.
     - high
     - The block-figure decks are cut to what the model needs, the ``lane`` and ``model``
       benches of a corner share one measurement, and both print its CPU (``cpu_s_blocks``).
       The logic is trimmed to 3,737 flops and 23,613 generic cells and closes 8 ns at the
       slow Liberty with the 5 % derate before placement (``make synth``).
     - ``cpu_s_blocks`` (572, 388 and 726 CPU s at typical, slow and fast in the corner runs,
       1,423, 1,231 and 1,672 under the load of the whole CI run of commit 7480cf1, over budget
       there: ``block_figures_cpu`` in ``signoff/pending``) and the CI wall time printed by
       ``.ci/run`` (2,998 s for that run, within the 60-minute budget; 3,954 s for commit
       5f7975e). ``make synth`` prints the logic's flops, cells, area and slack at slow and
       fast. ``make flow`` prints each stage's wall and CPU time; its one run has not routed
       clean and does not yet fit in CI (``flow_script`` in ``signoff/pending``).
   * - R14
     - The reset test reads the outputs at two instants and the bus at register 0 only, and the
       lane-alignment check compares offsets modulo 8 bits.
     - low
     - Every output on every clock for a stretch after reset, every register, alignment
       compared exactly.
     - Row ``logic_reset``: every output on each of 256 clocks after reset, and every register
       of every pair and 0xFF read. The alignment check finds where each lane's aligned word
       sits in its own sent bits and requires both positions equal, which catches a whole-byte
       error (cases ``lanes_1_bit_apart``, ``lanes_2_bits_apart``, ``lanes_8_bits_apart``).
   * - R15
     - The pad eye height was the opening at the best phase, while the specification's height is
       the opening at the eye's centre.
     - low
     - ``pad_eye_height_mv`` is the opening at the centre, with the best-phase opening printed
       beside it, and the model comparison uses the centre on both sides.
     - Row ``pad_eye_height``, row ``model_eye_height_error``, ``tests/test_lane_figures.py``
       and ``tests/test_model_compare.py``.
   * - R16
     - The drawn block's own configuration carried copies of the corners and its row.
     - low
     - ``signoff/tx_cij_clock.limits.toml`` is locked and included.
     - The lock check of ``signoff run``.
   * - P1
     - Held against the eye centre alone, a row of 31 ps fails a model that is exactly right,
       because a frozen bang-bang loop sits up to a step off and INL and duty error add more.
     - high
     - Two figures. ``lane.sampling_offset_ps`` is the transistor offset from the centre of the
       eye of each sampler's own bits (printed), and ``lane.sampling_offset_error_ps`` its
       worst difference from the model's offset for the same codes and bits.
     - Row ``sampling_offset_error`` (31 ps, every corner) and ``tests/test_measure_sampling.py``.
   * - P2
     - A timing margin taken as the eye's width never sees where the sampler sits.
     - high
     - ``model.timing_margin_ui`` is twice the smaller distance from the trained sampling
       instant to the 1e-12 contour at the sampler input, at the trained Vref. The eye's width
       is printed beside it.
     - Row ``timing_margin`` and ``tests/test_model_margin.py``.
   * - P3
     - The model's clock path ended at the sampler's clock pin, while the StrongARM decides
       later.
     - medium
     - The front-end deck of the block figures slides a differential data edge across the data
       sampler's clock in 2 ps steps, both directions, and takes the 50 % point as
       ``sampler.aperture`` (16.5, 13.2 and 11.0 ps at slow, typical and fast). The model adds it to
       the data and edge instants alike.
     - ``tests/test_block_frontend.py`` (known apertures, a swapped sign, a sampler that never
       switches), ``tests/test_model_margin.py`` (the aperture's sign in tau) and row
       ``sampling_offset_error``.
   * - P4
     - The sequencer runs CODE_SEARCH before VREF_CENTER, so candidates cannot be compared at the
       centred Vref.
     - medium
     - A Vref centring pass (single steps) before the search as well as after it, and every
       time-out sized for one step an update, with its count in a comment.
     - Row ``logic_search_accuracy`` and the case ``over_range_200ps``, which still ends in the
       CODE_SEARCH time-out.
   * - P5
     - The one-step scan rows can fail a correct model through grid quantisation, INL and two
       lanes frozen one step apart.
     - high
     - The model predicts the scan at the scan's own points, each lane at its own frozen code,
       through its per-code latency and Vref tables at the sampler input, counted as the shmoo
       counts.
     - Rows ``scan_width_match`` and ``scan_height_match`` at every corner, and
       ``tests/test_model_scan.py`` and ``tests/test_model_scan_compare.py``.

Review of the trained lane, the trimmed logic and the flow
----------------------------------------------------------

The changes since the drawn block landed were read again, with a whole CI run on a clean clone,
the waveforms of its trained segments, one trained window at typical rerun at finer step
ceilings, and one run of ``make flow``. On those waveforms the data clock's edge plus the
measured aperture sat +16, -15 and -26 ps from the centre of the preamp-output crossings at
typical, slow and fast, in line with the lane's own sampling figures. T4 and T5 are done;
T6 and T8 stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The RTL 16:8 serialiser of the transmitter had been deleted when the logic was trimmed,
       and the generators made eight bits a clock on ``clk250``.
     - high
     - Each lane's PRBS7 generator makes sixteen bits a core clock, and one 16:8
       (``logic/tx_serializer_16to8.sv``) hands eight bits a clock on ``clk250`` to
       ``tx_data``, low byte first. It is the transmit side's only crossing from ``clk`` to
       ``clk250``, and nothing is sent before both domains are out of reset.
     - Logic-bench case ``transmit``: every lane's ``tx_data`` after every ``clk250`` edge
       against the PRBS7 of its seed, from reset on, under nine orders of reset release and
       clock start (project row ``logic_transmit``). The reset test reads ``tx_data`` on 512
       ``clk250`` clocks (row ``logic_reset``). Both were met in the CI run of commit 83f6d33
       (0 wrong of 20,704 bytes). ``make synth``: 3,798 flops and 23,785 generic cells,
       +1.407 ns of setup slack at slow.
   * - T2
     - The lane and model benches shared their block figures through a store under ``build/``,
       so a figure read from it could outlive an input that its key missed, and a sign-off that
       read it had not simulated it.
     - high
     - The store is removed. The ``lane`` and ``model`` benches each measure their own block
       figures at their corner.
     - ``signoff run`` whole, where each bench's run folder holds its own block decks and the
       bench prints their CPU (``cpu_s_blocks``). The CI run of commit 83f6d33 took 4,823 s with
       the flow in the sign-off. With the benches' ngspice runs queued for seven slots, two
       whole periods at every corner and the flow on two threads, the CI run of commit e8dd953
       took 1,934 s, with the block figures at 457, 358 and 611 CPU s in the lane bench at
       typical, slow and fast.
   * - T3
     - The routed logic's timing could not be read. The receive clock trees' buffers were named
       after the bus port (``clkbuf_0_rx_clk[7]``), and in the SPEF written and read back every
       such name was lost, so 344 drivers of the eight receive domains had no wires.
     - high
     - The flow's timing step renames every instance whose name holds an unescaped bracket
       (``clkbuf_0_rx_clk_7_``) before extraction, and still fails on any partially
       annotated driver with loads. The flow runs in the slice's sign-off as bench ``flow``,
       beside the lanes, with two threads.
     - Rows ``flow_routed``, ``flow_setup`` and ``flow_hold``, met in the whole CI runs of
       commits 83f6d33 (0 violations, +0.592 ns setup at slow, +0.097 ns hold at fast) and
       e8dd953 (0 violations, +0.577 and +0.097 ns, 1,271 s and 2,007 CPU s), and
       ``tests/test_flow_reports.py``.
   * - T4
     - The lane's timing was not converged in the time step. One trained window at typical
       moved its RX pad crossings by -14 ps and its preamp-output crossings by -12 ps from a
       20 ps to a 5 ps step ceiling, and by a further 2.9 and 1.7 ps from 5 to 2 ps.
     - high
     - The lane's trained and code-zero runs and every deck whose figures the model reads run
       with trap at a 5 ps ceiling (``benches/runner.py``). The channel deck keeps its 1 ps
       ceiling over the edges.
     - The recorded run at the setting and at half of it (Design failures, "Timing read at a
       step that moved it"): the first trained window at typical of a corner run of 7470a6c
       rerun at trap 5 and 2.5 ps moved no absolute crossing by more than 1.0 ps, no cluster
       centre by more than 0.22 ps and neither sampler's instant in its eye by more than
       0.07 ps. The ``delay``, ``interp`` and ``cij_code0`` benches' own ceilings were halved
       once at typical, and no row moved by as much as its margin (same entry). Every lane and
       model row at every corner is read at the setting in the CI run
       of 0e9bfe0 (3,388 s).
   * - T5
     - Each trained window starts from zero and VREF rises for about 20 ns, so some 20 bits a
       window are decided against a threshold 15 to 30 mV low and fold into the sampler-input
       eye and the sampling figures.
     - high
     - The sampler-input eye and the sampling instants fold only the bits sent after VREF has
       settled (its 4 ns average within half a DAC step of its settled mean), from bit 24 or 25
       of the 143 compared in a window at typical. Every bit compared still counts.
     - ``tests/test_lane_figures.py``, a synthetic start-up whose early bits move a sampler's
       offset by over 5 ps when folded and not at all when left out; the lane prints
       ``vref_settle_ns`` and ``sampling_first_bit`` of each segment, and its rows
       ``sampling_offset_error_ps`` at every corner in the CI run of 0e9bfe0 (3,388 s).
   * - T6
     - Settled, VREF swings about 15 mV either side with the data, and at the scan's lower
       height edge the transistor lane counted 2 errors in 98 bits where the model expects
       1e-5. The miss was noted but not listed as open.
     - medium
     - Not mended yet. It stands in ``signoff/pending`` (``vref_ripple``) with its figures.
     - ``signoff/pending``, printed by every CI run.
   * - T7
     - The 309 bits compared at typical hold each window's preamble and flush, and bits seen
       twice come in the same pattern context, because line B starts at the same offset in
       every window.
     - medium
     - The lane prints ``bits_checked_distinct``, the distinct bits of the PRBS7 period among
       those compared, and the deck's comment says that a bit seen twice sees the same modes.
     - ``tests/test_lane_figures.py`` and ``tests/test_measure_prbs.py`` (known positions, a
       repeated window adds none, a count that the lag does not give fails). The lane bench at
       typical printed 309 bits compared, 127 of them distinct.
   * - T8
     - The scan rows' bands are wide: at fast the height band spans 28 to 32 codes, so the
       one-step row passes anything from 27 to 33.
     - medium
     - Later work: each point predicted from the 127 patterns that PRBS7 sends, and the band
       printed.
     - None yet (``signoff/pending``, ``scan_band``).
