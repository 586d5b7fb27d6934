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
     - No transistor code search, the trained run in two segments side by side, the code-zero
       deck at typical alone, a shorter ``delay`` deck, no decoders in the interpolators, a
       trimmed deserializer, lighter flops in the 8:2 trees and the mode detector, and line B's
       8:2 tree replaced by bench sources.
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
