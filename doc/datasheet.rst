odicij datasheet
================

odicij is one DQ data slice of a DRAM write path, delivered as transistor-level IP in SG13G2
1.2 V CMOS. It sends 2 Gb/s per pin, single-ended and pseudo-open-drain, over one of two coupled
120 mm board microstrips, with the 1 GHz I and Q clocks forwarded on their own differential lines
in the style of a graphics-DRAM interface. The slice holds line A's transmitter, its receiver
with the forwarded clock path, and the synthesisable logic that sends and checks PRBS7 and trains
the lane.

Two DQ lines routed at minimum spacing see crosstalk-induced jitter. When both lines switch the
same way (even mode) the edge arrives later than with a quiet neighbour (static), and when they
switch opposite ways (odd mode) it arrives earlier. On our channel the two modes differ by
60 ps in a bit of 500 ps. We take that timing back at the transmitter. A static CMOS
mode detector classifies every bit slot of the coupled pair one clock ahead, and the half-rate
2:1 stage is clocked by one of three copies of the clock edge from a fixed delay block: early
for an even-mode slot, middle for a static slot and late for an odd-mode slot. A glitch-free 3:1
multiplexer picks the copy, and its leg enables change only while the three copies agree. The
spacing of the copies is set by a thermometer code of nine lines (DC0..DC8, codes 0 to 9), so the
same slice serves channels of different coupling. The technique follows "A TX Clock Timing
Technique for the CIJ Compensation of Coupled Microstrip Lines" (Jung, Lee, Sim and Park, 2010),
Sections II and III.

::

          logic, 125 MHz: PRBS, 8:16, sequencer, bang-bang loops, code search, margin scan
             | D0..D7 @250 MHz (A and B)                         ^ RXD, RXE @RXCLK250   | T, S lines, VC codes
             v                                                   |                      v
  I,Q -> 8:2 trees -> DE,DO -> 2:1 stage -> POD driver -> pad == channel A == pad -> preamp -> samplers -> 1:4
   |          |                    ^ CLKT                          (B beside it)       ^ Vref    ^ CLK data, edge
   |          +-> mode detector -> ME,MO -> 3:1 mux <- delay block <- I                             |
   |                                        ^ DC0..DC8                              interpolators x2
   +-> clock drivers ====== forwarded I, Q on differential lines ======> clock receivers ---+

The logic trains the lane by itself. A bang-bang loop centres the data and edge interpolators
on the eye, and Vref is centred in the eye's height. The compensation-code search then counts
the phase detector's early and late votes of even-mode and odd-mode transitions apart and steps
the code until the two clusters balance, and a margin scan checks the chosen code against its
neighbours. At typical the trained code cuts the spread of the mode-dependent crossings at the
receiver pad from 57.8 ps at code 0 to 9.0 ps (release run of 61d8e11, extracted). A host can run its own margin scan of a trained
pair over the register bus.

Every figure below names the run that made it and its source: the model, the logic's RTL, the
schematic, the transistor slice with the drawn block extracted, or the routed logic. One block,
the compensation clock ``tx_cij_clock``, is drawn, and the benches simulate it as extracted from
its layout (capacitance only). Every other block is simulated from its schematic with estimated
wire loads. Model figures are estimates that assume 1.5 ps rms random jitter on data and on
clock and no voltage noise. A short transistor run proves no low error rate, because ngspice's
devices are silent in transient, so every error rate here is the model's.

Ports
-----

The slice's analog pins are those of its two levels in ``benches/lane/``, ``tx_slice`` (line A's
transmitter with the clock path) and ``rx_slice`` (line A's receiver with its clock path). Every
digital pin swings 0 to VDD. Levels are at typical.

.. list-table:: Transmitter pins (``tx_slice``)
   :header-rows: 1
   :widths: 16 8 6 30 40

   * - Pin
     - Direction
     - Width
     - Level or domain
     - Function
   * - I_IN, Q_IN
     - in
     - 1 each
     - 1 GHz CMOS clock, Q_IN 250 ps after I_IN
     - transmit I and Q clocks, driven through 50 Ω in the testbench
   * - RSTB
     - in
     - 1
     - CMOS, asynchronous
     - reset of the transmit dividers, low active. It must be released about 750 ps after an
       I_IN rising edge (about 450 ps after the buffered I), clear of the divider flops'
       recovery and removal at every corner.
   * - DA0..DA7
     - in
     - 8
     - CMOS, 250 MHz words (the logic's ``tx_data``)
     - line A's word, DA0 sent first
   * - BE, BO
     - in
     - 1 each
     - CMOS, 1 Gb/s each
     - line B's even and odd half-rate streams, which the mode detector reads beside line A's
   * - DC0..DC8
     - in
     - 9
     - CMOS, static (the logic's ``dc_lines``)
     - compensation thermometer code, code n sets DC0 to DC(n-1)
   * - PAD
     - out
     - 1
     - POD, 756 mV low, 1200 mV high
     - line A's data pad, 50 Ω back-terminated driver
   * - CKP, CKN, CQP, CQN
     - out
     - 4
     - differential 1 GHz, source-series-terminated CMOS
     - forwarded I and Q clocks
   * - VDD, VSS
     - supply
     - 1 each
     - 1.2 V
     - supply and ground of every block

The 8:2 tree loads DA0..DA7 4.75 ns after the first I_IN rise that follows the release of RSTB
and every 4 ns after, and the testbenches change them midway between loads (``WORD_LOAD`` and
``word_changes`` in ``benches/stimulus.py``).

.. list-table:: Receiver pins (``rx_slice``)
   :header-rows: 1
   :widths: 16 8 6 30 40

   * - Pin
     - Direction
     - Width
     - Level or domain
     - Function
   * - PAD
     - in
     - 1
     - POD, terminated 50 Ω to VDD on die
     - line A's receiver pad
   * - CKP, CKN, CQP, CQN
     - in
     - 4
     - differential 1 GHz, 100 Ω terminated, AC coupled
     - forwarded I and Q clocks
   * - TD0..TD15, SDI, SDQ
     - in
     - 18
     - CMOS, each line from its own flop on the logic's ``clk``
     - unit lines and quadrant signs of the data interpolator
   * - TE0..TE15, SEI, SEQ
     - in
     - 18
     - as TD
     - unit lines and quadrant signs of the edge interpolator (code + 16)
   * - VC0..VC5
     - in
     - 6
     - CMOS, one step at most every 16 ns
     - Vref DAC code, 650 mV at code 0 to 1191 mV at code 63
   * - RSTB
     - in
     - 1
     - CMOS
     - reset of the deserializer's dividers, low active
   * - RXD0..RXD7, RXE0..RXE7
     - out
     - 16
     - CMOS on RXCLK250
     - data and edge samples, RXD0 and RXE0 the earliest
   * - RXCLK250
     - out
     - 1
     - 250 MHz CMOS
     - word clock of the samples (the logic's ``rx_clk``)
   * - VREF, OUTP, OUTN, CLK, CLKB
     - out
     - 5
     - analog, and 1 GHz CMOS on CLK and CLKB
     - Vref, preamp outputs and data clock, brought out for the testbench's measurements
   * - VDD, VSS
     - supply
     - 1 each
     - 1.2 V
     - supply and ground of every block

In the testbench line B's streams BE and BO come from bench sources, and so does line B's pad.
In a product they come from the neighbouring slice's 8:2 tree.

The logic (``odicij_logic`` in ``logic/odicij_logic.sv``) serves eight lanes as four pairs.
Lanes 2p and 2p+1 form pair p, and the even lane is lane A.

.. list-table:: Logic ports (``odicij_logic``)
   :header-rows: 1
   :widths: 28 8 8 14 42

   * - Port
     - Direction
     - Width
     - Domain
     - Function
   * - ``clk``
     - in
     - 1
     -
     - 125 MHz core clock
   * - ``clk250``
     - in
     - 1
     -
     - 250 MHz transmit clock, edge-aligned with ``clk``
   * - ``reset``
     - in
     - 1
     - any
     - asynchronous, released on each domain's own clock
   * - ``tx_data``
     - out
     - 64
     - ``clk250``
     - eight bits a lane, lane n at [8n+7:8n], bit 0 sent first, zero until the transmit path
       starts after reset
   * - ``rx_clk``
     - in
     - 8
     -
     - each lane's RXCLK250
   * - ``rx_data``, ``rx_edge``
     - in
     - 64 each
     - ``rx_clk``
     - eight data and eight edge samples a lane, bit 0 the earliest
   * - ``data_units``, ``edge_units``
     - out
     - 128 each
     - ``clk``
     - T0..T15 of each lane's data and edge interpolators
   * - ``data_sign_i``, ``data_sign_q``, ``edge_sign_i``, ``edge_sign_q``
     - out
     - 8 each
     - ``clk``
     - SI and SQ of each interpolator
   * - ``vref_code``
     - out
     - 48
     - ``clk``
     - VC0..VC5 of each lane, six bits a lane
   * - ``dc_lines``
     - out
     - 36
     - ``clk``
     - DC0..DC8 of pair p at [9p+8:9p]
   * - ``bus_address``, ``bus_write_data``, ``bus_write``, ``bus_read``
     - in
     - 8, 16, 1, 1
     - ``clk``
     - register bus
   * - ``bus_read_data``
     - out
     - 16
     - ``clk``
     - read data, one clock after the read strobe

Every interpolator line, sign line and thermometer line comes straight from a flop. The data
interpolator's SI and the edge interpolator's SQ are the same line.

Registers
---------

Pair p sits at addresses 16p to 16p + 15, and a read returns its data one clock after the strobe.
Registers 0x9, 0xA and 0xB change together, in the clock that ends a scan point. Address 0xFF
reads 0x0D1C.

.. list-table::
   :header-rows: 1
   :widths: 10 22 68

   * - Offset
     - Register
     - Fields
   * - 0x0
     - status
     - [2:0] state, [4] time-out, [5] alignment failed, [8:6] state at time-out, [13:10]
       compensation code
   * - 0x1
     - codes
     - [5:0] Vref code, [15:12] code found by the vote
   * - 0x2
     - interpolator codes
     - [5:0] lane A, [11:6] lane B
   * - 0x3, 0x4
     - errors
     - PRBS errors of lane A and lane B since the last clear (saturating)
   * - 0x5
     - alignment
     - [4:0] delay of lane A, [9:5] delay of lane B, in bits
   * - 0x6
     - search rounds
     - searches restarted at code 9
   * - 0x7
     - VERIFY errors
     - errors in the last VERIFY window
   * - 0x8
     - eye
     - [6:0] width in offsets, [14:8] height in Vref codes, of the chosen code after training
       and of the last host scan after one
   * - 0x9
     - last point
     - [5:0] Vref code, [12:6] offset, [15:13] point count [2:0]
   * - 0xA
     - last point errors
     - [7:0] errors of both lanes (saturating), [15:8] point count [7:0]
   * - 0xB
     - point count
     - points made since reset
   * - 0xC
     - lane flags
     - [15:14] running, [13:12] FIFO valid, [11:10] slipped, [9:8] locked
   * - 0xD
     - scan rows (read and write)
     - [5:0] ``vref_low``, [13:8] ``vref_high``, set to ``VREF_LOW`` and ``VREF_HIGH`` by reset
   * - 0xE
     - scan span (read and write)
     - [5:0] ``half_span``, set to ``SCAN_HALF_SPAN`` by reset
   * - 0xF
     - control (write, reads 0)
     - [0] restart the pair, [1] clear the error counts, [2] start a host scan

The state field reads CLOCKS (0), CDR_LOCK (1), CODE_SEARCH (2), VREF_CENTER (3), VERIFY (4),
READY (5), TIMED_OUT (6) and MARGIN_SCAN (7). A host scan runs only from READY. For example,
0xD = 0x2925 and 0xE = 0x0003 scan Vref rows 37 to 41 at offsets -3 to +3, 35 points in
serpentine order. The host polls 0xB until the count moves on by one and then reads 0x9 and 0xA,
whose count bits must agree with it. ``logic/README.md`` gives the states' time-outs and the
scan's timing.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Supply
     - 1.2 V ±5 % (one supply, VDD and VSS on every block)
   * - Temperature
     - -40 to 125 °C
   * - Corners
     - typical (tt, 1.2 V, 27 °C), slow (ss, 1.14 V, 125 °C, wcs R and C), fast (ff, 1.26 V,
       -40 °C, bcs R and C)
   * - Data rate
     - 2 Gb/s per pin (UI 500 ps), forwarded 1 GHz I and Q clocks
   * - Logic clock
     - 125 MHz (the logic in ``logic/``, eight lanes as four pairs)
   * - Channel
     - two coupled 120 mm board microstrips, 3.01 dB of loss at 1 GHz and 60.1 ps between the
       even and odd modes (see Channel)

Results
-------

The lane and every deck that the model reads run with trap at a 5 ps step ceiling, and the
sampler-input figures fold only bits sent after VREF settled. Every figure that the release run
of 61d8e11 printed is taken from it here, from the lane, ``model``, ``delay``, ``interp``,
``sampler``, ``channel``, ``logic`` and ``flow`` benches, with the mismatch samples and the CPU
and wall times. The CI run of 0e9bfe0 (2026-12-22, 3,388 s, extracted ``tx_cij_clock``) met every
row at the same setting, and the lane figures that both runs print agree to the digits shown.
Against the CI run of e8dd953, which used gear at a 20 ps ceiling, the lane's figures, the
trained codes and the margin scans moved, while the ``delay``, ``interp``, ``sampler``,
``channel``, ``logic`` and ``flow`` benches gave the same figures on their rows.

A figure still names an older run where the release run did not make it. The release run does
not run ``signoff/tx_cij_clock.toml``, so the drawn block's own code-0 row, its DRC, LVS and area
keep the CI runs of 83f6d33 and e8dd953. The bathtub and the training trace were not drawn again,
and the schematic figures of the delay run, the logic and flow runs, the block decks, the crossed
corners and the scan points on transistors come from design runs outside the sign-off.

Every row of the specification is listed, from ``signoff/odicij.limits.toml`` for the slice and
``signoff/tx_cij_clock.limits.toml`` for the drawn block alone, together with the project's own
two rows from ``signoff/odicij.toml``, which are marked. Stretch rows are marked and printed
with their figures. A dash marks a corner that the row does not judge. Where a row's
source says extracted, the figure comes from the transistor slice with ``tx_cij_clock``
extracted from its layout and every other block from its schematic.

.. list-table:: Runs behind the results
   :header-rows: 1
   :widths: 20 80

   * - Run
     - What it is
   * - CI run of e8dd953
     - The whole ``.ci/run`` (``make check``) on a clean clone of commit e8dd953 with an empty
       HOME on 8 cores, 2026-12-22, exit 0 in 1,934 s of wall time. Its ``signoff run
       signoff/odicij.toml`` started every run of the slice at once (``-j 48``): the ``lane``
       and ``model`` benches at typical, slow and fast, each measuring its own block figures,
       the other benches with the mismatch rows at typical with 16 samples, and the logic's
       ``flow`` bench with 2 threads. The ngspice runs then queued for seven simulator slots
       (``benches/slots.py``, first come first served, ``ODICIJ_SLOTS=7``). Its ``signoff run
       signoff/tx_cij_clock.toml`` checked the drawn block alone. The logic bench ran RTL
       around the model with the typical block figures in ``tests/cases/blocks_typical.json``,
       and pytest passed 892 tests.
   * - CI run of 83f6d33
     - The CI run before it, the same ``.ci/run`` on commit 83f6d33 (2026-12-22, 4,823 s of
       wall time), with every ngspice run started at once and the flow on 4 threads. The drawn
       block's own code-0 row, its area and its DRC are left from this run and name it, and so
       is the bathtub.
   * - Release run of 61d8e11
     - ``signoff run signoff/odicij.toml --release`` once on a clean clone of commit 61d8e11 with
       an empty HOME on 8 cores, 2026-12-22, with nothing else on the machine and the same 48
       jobs and seven ngspice slots as in CI. It took 3,059 s of wall time with setup and layout,
       of which the slice's rows took 2,405 s and the planted faults 631 s, and caught 3 of 3
       faults. Its last line read ``SIGNOFF PASS odicij: 2 passed; not applicable: lock, logic,
       liberty, arcs, reference, rebuilt, goals``. The lock comparison had no locked copy of the
       limits beside the clone, and the logic, Liberty, arcs and reference checks judge Liberty
       views, which the slice does not give. The lane and every deck that the model reads ran
       with trap at a 5 ps step ceiling, with ``tx_cij_clock`` extracted from its layout. It did
       not run ``signoff/tx_cij_clock.toml``, and no tests ran beside it.
   * - Delay run
     - ``signoff sim signoff/odicij.toml delay --corner C --samples 0`` at each corner on the
       design of 2026-12-20, with ``tx_cij_clock`` extracted. These are design figures, not a
       sign-off.
   * - Logic run
     - ``python3 benches/logic.py --run-dir build/logic`` on commit 24198d2 (2026-12-22), RTL in
       Icarus 13 with cocotb 2.1 around the model with the typical block figures, 313 CPU s. This
       is the logic with the 16:8 serialiser back in the transmit path.
   * - Flow runs
     - ``make flow`` on commits a9fc335 and 7470a6c (2 threads on a machine shared with
       ngspice runs), a98e3d8 (2 threads, shared) and bae099f (3 threads), all 2026-12-22, the logic placed and routed by the kit's OpenROAD flow and
       timed at slow and fast with extracted parasitics (see Routed logic).

.. list-table:: Results
   :header-rows: 1
   :widths: 22 20 11 10 10 10 19 10

   * - Row
     - Figure
     - Limit
     - typical
     - slow
     - fast
     - Run and source
     - Status
   * - ``prbs_errors_typical``
     - PRBS7 errors on the transistor lane, typical
     - 0 bits
     - 0
     - —
     - —
     - release run of 61d8e11, ``lane``, extracted
     - met
   * - ``prbs_bits_typical``
     - PRBS7 bits compared, typical
     - ≥ 254 bits
     - 286
     - —
     - —
     - release run of 61d8e11, ``lane``, extracted
     - met
   * - ``prbs_errors``
     - PRBS7 errors on the transistor lane
     - 0 bits
     - 0
     - 0
     - 0
     - release run of 61d8e11, ``lane``, extracted
     - met
   * - ``prbs_bits``
     - PRBS7 bits compared
     - ≥ 254 bits
     - 286
     - 256
     - 272
     - release run of 61d8e11, ``lane``, extracted
     - met
   * - ``pad_eye_width``
     - Receiver-pad eye width
     - ≥ 0.62 UI
     - —
     - 0.85 UI
     - —
     - release run of 61d8e11, ``lane``, extracted
     - met
   * - ``pad_eye_height``
     - Receiver-pad eye height at the centre
     - ≥ 150 mV
     - —
     - 269 mV
     - —
     - release run of 61d8e11, ``lane``, extracted
     - met
   * - ``pad_eye_width_every_corner``
     - Receiver-pad eye width, every corner
     - ≥ 0.62 UI
     - 0.88 UI
     - 0.85 UI
     - 0.90 UI
     - release run of 61d8e11, ``lane``, extracted
     - met, stretch
   * - ``pad_eye_height_every_corner``
     - Receiver-pad eye height at the centre, every corner
     - ≥ 150 mV
     - 290 mV
     - 269 mV
     - 301 mV
     - release run of 61d8e11, ``lane``, extracted
     - met, stretch
   * - ``crossing_spread_cut``
     - Mode-dependent crossing spread at the pad, cut against code 0
     - ≥ 70 %
     - 84.4 %
     - —
     - —
     - release run of 61d8e11, ``lane``, extracted
     - met
   * - ``crossing_spread_cut_stretch``
     - Same
     - ≥ 85 %
     - 84.4 %
     - —
     - —
     - release run of 61d8e11, ``lane``, extracted
     - not met, stretch
   * - ``energy``
     - Energy per bit, both ends, clocks included
     - ≤ 28 pJ/bit
     - 17.9 pJ/bit
     - —
     - —
     - release run of 61d8e11, ``lane``, extracted
     - met
   * - ``energy_stretch``
     - Same
     - ≤ 16 pJ/bit
     - 17.9 pJ/bit
     - —
     - —
     - release run of 61d8e11, ``lane``, extracted
     - not met, stretch
   * - ``model_eye_width_error``
     - Model eye width at the pad against transistors
     - ≤ 20 %
     - 1.6 %
     - 1.6 %
     - 0.8 %
     - release run of 61d8e11, ``lane``, extracted and model
     - met
   * - ``model_eye_height_error``
     - Model eye height at the pad against transistors
     - ≤ 20 %
     - 0.6 %
     - 3.3 %
     - 1.1 %
     - release run of 61d8e11, ``lane``, extracted and model
     - met
   * - ``sampling_offset_error`` (project row)
     - Transistor sampling instant against the model's prediction, worst of both data samplers
     - ≤ 31 ps
     - 11.7 ps
     - 14.7 ps
     - 6.9 ps
     - release run of 61d8e11, ``lane``, extracted and model
     - met
   * - ``timing_margin``
     - Timing margin at 1e-12 around the trained instant, 1.5 ps rms random jitter on data and
       clock
     - ≥ 0.5 UI
     - 0.76 UI
     - 0.75 UI
     - 0.74 UI
     - release run of 61d8e11, ``model``, model on the corner's block figures (estimate)
     - met
   * - ``scan_width_match``
     - Margin-scan width against the statistical eye
     - ≤ 1 step
     - 0
     - 0
     - 0
     - release run of 61d8e11, ``model``, RTL around the model
     - met
   * - ``scan_height_match``
     - Margin-scan height against the statistical eye
     - ≤ 1 step
     - 0
     - 0
     - 0
     - release run of 61d8e11, ``model``, RTL around the model
     - met
   * - ``edge_spread_code0``
     - Even-to-odd CLKT edge spread at code 0
     - ≤ 5 ps
     - 0.47 ps
     - 0.44 ps
     - 0.25 ps
     - release run of 61d8e11, ``delay``, extracted
     - met
   * - ``edge_spread_code9``
     - Even-to-odd CLKT edge spread at code 9
     - ≥ 90 ps
     - 130.9 ps
     - 163.7 ps
     - 95.5 ps
     - release run of 61d8e11, ``delay``, extracted
     - met
   * - ``edge_spread_monotonic``
     - Least step of the spread over codes 0 to 9
     - ≥ 1 ps
     - 12.9 ps
     - 13.2 ps
     - 9.0 ps
     - release run of 61d8e11, ``delay``, extracted
     - met
   * - ``edge_rise_fall_match``
     - Rising against falling CLKT spread at code 9
     - ≤ 10 %
     - 0.46 %
     - 3.0 %
     - 5.7 %
     - release run of 61d8e11, ``delay``, extracted
     - met
   * - ``edge_select_clean``
     - CLKT edges on a wrong copy or glitching, modes changing every slot at code 9
     - 0 edges
     - 0
     - 0
     - 0
     - release run of 61d8e11, ``delay``, extracted
     - met
   * - ``edge_spread_code0_mismatch``
     - Spread at code 0, every one of 16 mismatch samples
     - ≤ 5 ps
     - 0.05 to 4.76 ps (σ 1.27 ps)
     - —
     - —
     - release run of 61d8e11, ``delay``, extracted
     - met
   * - ``interpolator_monotonic``
     - Least phase step over 64 codes and the wrap
     - ≥ 1°
     - —
     - 3.94°
     - —
     - release run of 61d8e11, ``interp``, schematic
     - met
   * - ``interpolator_inl``
     - Interpolator INL over 64 codes
     - ≤ 16°
     - —
     - 5.65°
     - —
     - release run of 61d8e11, ``interp``, schematic
     - met
   * - ``interpolator_code_step``
     - Extra or missing edges while the code steps across quadrant boundaries
     - 0 edges
     - 0
     - 0
     - 0
     - release run of 61d8e11, ``interp``, schematic
     - met
   * - ``rx_offset_mismatch``
     - Preamp and data sampler offset, every one of 16 mismatch samples
     - ≤ 25 mV
     - ≤ 9.35 mV
     - —
     - —
     - release run of 61d8e11, ``sampler``, schematic
     - met
   * - ``channel_loss``
     - Thru loss of one line at 1 GHz, neighbour terminated, pads excluded
     - 2.8 to 3.2 dB
     - 3.01 dB
     - —
     - —
     - release run of 61d8e11, ``channel``, ladder from the model
     - met
   * - ``channel_mode_delay``
     - Even-mode minus odd-mode delay
     - 55 to 65 ps
     - 60.1 ps
     - —
     - —
     - release run of 61d8e11, ``channel``, ladder from the model
     - met
   * - ``channel_pad_cap``
     - Pad and ESD capacitance at the receiver pad
     - 190 to 210 fF
     - 200.0 fF
     - —
     - —
     - release run of 61d8e11, ``channel``, schematic
     - met
   * - ``logic_trains``
     - Both loops close around the model on the nominal channel
     - 1
     - 1
     - —
     - —
     - release run of 61d8e11, ``logic``, RTL around the model
     - met
   * - ``logic_search_accuracy``
     - Largest distance of the trained code from the model's best, over a set of channel skews
     - ≤ 1 code
     - 1 code
     - —
     - —
     - release run of 61d8e11, ``logic``, RTL around the model
     - met
   * - ``logic_flags_timeout``
     - A channel skew beyond the code range ends in a flagged time-out
     - 1
     - 1
     - —
     - —
     - release run of 61d8e11, ``logic``, RTL around the model
     - met
   * - ``logic_reset``
     - Outputs unknown after reset (Icarus)
     - 0 bits
     - 0
     - —
     - —
     - release run of 61d8e11, ``logic``, RTL
     - met
   * - ``logic_failed_cases``
     - Failed cases of the logic bench
     - 0 cases
     - 0
     - —
     - —
     - release run of 61d8e11, ``logic``, RTL around the model
     - met, stretch
   * - ``logic_transmit`` (project row)
     - Every lane's ``tx_data`` after the 16:8 against its PRBS7 from reset on, every ``clk250``
       byte
     - 0
     - 0
     - —
     - —
     - release run of 61d8e11, ``logic``, RTL
     - met
   * - ``flow_routed``
     - Detailed-route violations of the logic
     - 0
     - 0
     - —
     - —
     - release run of 61d8e11, ``flow``, routed layout
     - met
   * - ``flow_setup``
     - Worst setup slack, slow and fast, 5 % derate
     - ≥ 0 ns
     - +0.577 ns at slow, +2.604 ns at fast
     - —
     - —
     - release run of 61d8e11, ``flow``, routed layout
     - met
   * - ``flow_hold``
     - Worst hold slack, slow and fast, 5 % derate
     - ≥ 0 ns
     - +0.224 ns at slow, +0.097 ns at fast
     - —
     - —
     - release run of 61d8e11, ``flow``, routed layout
     - met
   * - ``tx_cij_clock``: ``edge_spread_code0``
     - Even-to-odd CLKT spread at code 0, the drawn block alone
     - ≤ 5 ps
     - 0.41 ps
     - 0.37 ps
     - 0.24 ps
     - CI run of 83f6d33, ``cij_code0``, extracted
     - met

The logic and flow rows are judged once, at typical. The logic bench runs RTL, which no corner
moves, and the flow times the routed logic at the slow and fast Liberty itself. In the release
run of 61d8e11 the logic bench checked 20,704 transmitted bytes with none wrong and cost
137 CPU s, and the ``flow`` bench placed 29,423 cells, fill included, in 1,479 s and 2,346 CPU s.

In the release run of 61d8e11 the slice's sign-off ended in SIGNOFF PASS. It met all 35 of the
slice's rows, the specification's and the project's own, in 2,405 s, and caught all three of its
planted faults in 631 s. The two stretch rows ``crossing_spread_cut_stretch`` and
``energy_stretch`` were printed as missed, which fails no sign-off. Both sign-offs of the CI run
of e8dd953 had ended in SIGNOFF PASS too, with gear at a 20 ps ceiling, where the slice's rows took 1,607 s
and the planted faults 280 s, and the drawn block passed all five of its checks, its code-0 row
among them. The CI run of 83f6d33 before it had also passed, but took 4,823 s, over the
60-minute budget of a whole run.

The sign-off prints each row's worst corner and its range over the corners. In the release run of
61d8e11 the ``delay`` bench ran at all three corners, and the code-0 spread ranged from 0.25 to
0.47 ps, the code-9 spread from 95.5 to 163.7 ps, the least step from 9.0 to 13.2 ps and the
rise against fall spread from 0.46 to 5.7 %. The drawn block's own code-0 row is judged only by
``signoff/tx_cij_clock.toml``, which the release run did not run, so it is left from the CI run
of 83f6d33.

The lane's further figures (crossing clusters, trained codes, the samplers' instants and the
model at the sampler input) are under Lane, and the pad eyes at the three corners are plotted
there.

Energy
------

The lane bench measures the energy that line A's two supplies deliver while the trained lane
runs PRBS7, the transmitter's (``tx_slice``, forwarded clock drivers included) and the
receiver's (``rx_slice``, its termination and both interpolators included). Those two totals are
all that the lane measures, so the slice's energy is not split by block.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
     - Run and source
   * - Energy per bit, both ends, clocks included
     - 17.9 pJ/bit
     - 14.5 pJ/bit
     - 21.2 pJ/bit
     - release run of 61d8e11, ``lane``, extracted
   * - Transmitter supply
     - 22.3 mW
     - 17.5 mW
     - 26.9 mW
     - release run of 61d8e11, ``lane``, extracted
   * - Receiver supply
     - 13.4 mW
     - 11.6 mW
     - 15.6 mW
     - release run of 61d8e11, ``lane``, extracted

Some block decks print their own block's power, with their own stimulus and loads. These
figures give the order of the large consumers, but they are not a split of the lane's totals and
do not add up to them.

.. list-table::
   :header-rows: 1

   * - Block
     - Power
     - Run and source
   * - ``tx_pod_driver`` with both terminations, 50 % ones
     - 10.96 mW at typical
     - ``make blocks`` (``pod_driver``), schematic
   * - ``tx_cij_clock`` (delay block, select flops and multiplexer)
     - 5.94 mW at typical, 5.33 mW at slow, 6.69 mW at fast
     - release run of 61d8e11, ``delay``, extracted
   * - ``rx_interpolator``, one
     - 2.15 mW at typical
     - release run of 61d8e11, ``interp``, schematic
   * - ``rx_clock_receiver``, both
     - 1.93 mW at typical
     - release run of 61d8e11, ``interp``, schematic

The ``clock_path`` and ``rx_frontend`` decks also print the powers of the forwarded clock
driver, the bias generator and the preamp with its samplers, but those figures are not recorded
here.

Area of the drawn block
-----------------------

Only the compensation clock ``tx_cij_clock`` is drawn, so it is the one block with an area. The
other blocks are schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run and source
   * - Area
     - 103.6 × 250.9 µm = 25,984 µm²
     - CI run of 83f6d33, ``signoff run signoff/tx_cij_clock.toml``, drawn layout
   * - DRC errors (the kit's KLayout deck)
     - 0
     - CI run of 83f6d33, ``signoff run signoff/tx_cij_clock.toml``, drawn layout
   * - LVS (Magic and netgen)
     - match
     - CI run of e8dd953, ``signoff run signoff/tx_cij_clock.toml``, drawn layout
   * - Transistors
     - 772 (568 drawn from PCells, six kit flops of 34)
     - layout script

.. image:: plots/layout_tx_cij_clock.png
   :width: 300

The picture is written by the layout script itself (``klayout -zz -rd png=1 -r
layout/tx_cij_clock.py``, part of ``make plots``). The three path slices sit side by side at the
bottom, with their unit rows below the loaded stages, output inverters and multiplexer legs. The
code buffers, enable gates and flop clocks are above them, and the kit's select flops form the
top row. Metal3 tracks run across and Metal4 spines run up.

Logic area and timing
---------------------

``make synth`` maps ``odicij_logic`` (eight lanes as four pairs) to the kit's standard cells and
times it before placement. Yosys reads ``logic/*.sv`` with ``read_slang`` and maps against the
slow Liberty (1.08 V, 125 °C) for an 8 ns target. OpenSTA times the netlist at the slow and the
fast (1.32 V, -40 °C) Liberty with ``logic/synth/odicij_logic.sdc``, with ideal clocks, no wires,
a 5 % derate, and the FIFO crossings bounded at 8 ns (storage read) and 4 ns (Gray pointer). On
commit be7c410 (2026-12-22, RTL with the 16:8 serialiser) it gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Aim
   * - Flops
     - 3,798
     - ≤ 4,000
   * - Generic cells (Yosys ``synth``)
     - 23,785
     - ≤ 25,000
   * - Mapped cells (slow Liberty)
     - 27,597
     -
   * - Area
     - 421,308 µm²
     -
   * - Worst setup / hold slack, slow
     - +1.407 / +0.277 ns
     - ≥ 0
   * - Worst setup / hold slack, fast
     - +3.014 / +0.118 ns
     - ≥ 0

These are synthesis figures, before placement and without wires. The run cost 55 CPU s, nearly
all of it Yosys. Before the 16:8 came back, when the generators made eight bits a clock on
``clk250``, the same flow gave 3,737 flops, 23,613 generic cells, 26,620 mapped cells,
413,612 µm², +0.799 / +0.277 ns at slow and +2.650 / +0.118 ns at fast (commit 97c1fbe,
2026-12-21). The worst path at slow then ran from a generator's state on ``clk250`` through a
lane's position search, in the half period up to the next core clock. With the generators on
``clk`` that path has a whole clock, and the worst path at slow now runs from a lane's FIFO read
pointer through the storage read and the phase detector into the loop's registered vote. The
16:8 itself costs 69 flops, 64 of them the ``tx_data`` register. ``logic/README.md`` breaks the
count down by module.

Routed logic
------------

``make flow`` takes the logic through the kit's stock OpenROAD flow (``logic/flow/``, platform
ihp-sg13g2). It synthesises with ``read_slang``, floorplans at 35 % utilisation, places the
cells with timing-driven placement, builds the clock trees, routes globally with one timing
repair, and routes in detail on Metal2 to Metal5. The routed logic is then timed at the slow and
fast Liberty with parasitics from the flow's RC extraction (RCX), propagated clocks and a 5 %
derate, with ``clk`` at 8 ns and ``clk250`` and ``rx_clk0`` to ``rx_clk7`` at 4 ns. The same
script is the slice's ``flow`` bench, which the sign-off in ``make check`` runs beside the lanes
with two threads. The flow's OpenMP threads wait asleep (``OMP_WAIT_POLICY=PASSIVE``) rather
than spin, because spinning threads take cores from the ngspice runs beside them. Every run
below is of the same RTL as the synthesis above.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Figure
     - Commit a9fc335
     - Commit 7470a6c
     - Commit a98e3d8
     - Commit bae099f
   * - Global-routing adjustment on Metal2 (Metal3, Metal4 and Metal5)
     - 0.75 (0.3, 0.15)
     - 0.5 (0.3, 0.15)
     - 0.5 (0.3, 0.15)
     - 0.3 on every layer
   * - Threads
     - 2, passive wait, shared machine
     - 2, passive wait, shared machine
     - 2, shared machine
     - 3
   * - Detailed-route violations
     - 0 at the seventh iteration (4,967 after the first)
     - 0 at the seventh iteration
     - 0 at the seventh iteration (7,306 after the first)
     - 0 at the ninth iteration
   * - Worst setup / hold slack, slow
     - +0.577 / +0.224 ns
     - +0.592 ns setup
     - +0.592 / +0.231 ns
     - +0.567 / +0.228 ns
   * - Worst setup / hold slack, fast
     - +2.604 / +0.097 ns
     - +0.097 ns hold
     - +2.617 / +0.097 ns
     - +2.618 / +0.096 ns
   * - Cells placed, fill included
     - 29,423
     - not recorded
     - 29,429
     - 29,420
   * - Core area
     - 1,170,680 µm²
     - not recorded
     - 1,170,680 µm²
     - 1,170,680 µm²
   * - Wall time
     - 1,116 s (detailed routing 754 s)
     - 1,554 s
     - 3,481 s (detailed routing 2,543 s)
     - 2,962 s
   * - CPU time
     - 2,063 CPU s (detailed routing 1,479)
     - 2,889 CPU s
     - 6,561 CPU s (detailed routing 5,019)
     - 8,026 CPU s (detailed routing 6,636)

All four runs are from 2026-12-22, and a9fc335 and 7470a6c ran on the same machine. Metal2
carries the cells' pin access, and with 0.3 on every layer global routing put much of the wire
there, so detailed routing needed nine iterations to clear its spacing violations and shorts.
Leaving Metal2 more room than the layers above moves long wires up to Metal4. At 0.5 the router
needed seven iterations, and at 0.75 it still needs seven but starts from 4,967 violations
instead of 7,306. Against 0.5 with the same passive wait on the same machine, 0.75 saves about
a quarter of the wall time and of the CPU, with the setup slack at slow 0.015 ns lower and the
same hold slack at fast (Design failures, Logic, Routing the logic with the kit's flow). Against
synthesis, the setup slack at slow falls from +1.407 to +0.577 ns once the clocks are
propagated and the wires are in.

The clock-tree builder names its buffers after the bus port (``clkbuf_0_rx_clk[7]``).
``write_spef`` escapes the brackets and ``read_spef`` then finds no such instance (STA-1648), so
before the fix 344 drivers of the eight receive domains had no wires. The timing step therefore
renames every instance whose name holds an unescaped bracket (``clkbuf_0_rx_clk_7_``, 336 clock
buffers) before extraction. It still fails on any driver with loads that is left partly or
wholly without parasitics.

One electrical violation is left that no row holds. The root buffer of one receive clock tree
(``clkbuf_0_rx_clk_4_`` on bae099f and a98e3d8, in the CI run of e8dd953 and in the release
run of 61d8e11) drives 16 pins against the Liberty's fanout limit of 8, although the clock-tree
cluster size (``CTS_CLUSTER_SIZE``) is 8. It stands in the pending list as
``flow_clock_fanout``. In the release run of 61d8e11 the ``flow`` bench ran with two threads
beside the lanes and gave the same violations, slack, cells and core area as ``make flow`` on
a9fc335, with 4,967 violations after the first routing pass, in 1,479 s and 2,346 CPU s
(synthesis 60, placement 97, global routing 429 and detailed routing 1,719 CPU s). In the CI run
of e8dd953 the same bench had taken 1,271 s and 2,007 CPU s.

What is not met
---------------

``signoff/pending`` lists what is not met or not built yet, each entry with its reason, and CI
prints it on every run. It holds no row of the specification now. Every entry is a fault or a
budget of the project that no row holds, and none of the five below is closed yet.

Three budgets left the list with the CI run of e8dd953, which met them all with gear at a 20 ps
ceiling. The trained transistor lane took 4.9, 3.7 and 5.9 CPU s a simulated bit at typical,
slow and fast against the budget of 6 (``lane_cpu_budget``, whose aim of 4 was met only at
slow). The block figures took 457, 358 and 611 CPU s in the ``lane`` bench and 462, 344 and 686
in the ``model`` bench against 1,000 a corner (``block_figures_cpu``, aim 600, met at typical
and slow). The whole run took 1,934 s against 60 minutes (``ci_wall_time``). The first two came
back when the lane and its decks moved to trap at 5 ps. The whole CI run of 0e9bfe0 still took
3,388 s, within the 60 minutes, the release run of 61d8e11, which ran the slice's sign-off
without the tests, 3,059 s, and the CI run of 84ce5c7 3,164 s, with the same figures as the
release run.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Item
     - Status
     - Reason
   * - ``vref_ripple``
     - open, no attempt recorded
     - Settled, VREF swings about 15 mV either side with the data (0.960 to 0.992 V at typical
       on the first trained window of the CI run of 8a203d5), close to two DAC steps, while the
       model takes Vref at its DC level. At the scan's lower height edge the transistor lane
       counted 2 errors in 98 settled bits where the model expects 1e-5 (see Margin scan on
       transistors). VREF is to be decoupled at the preamp, or the model is to carry the ripple.
   * - ``lane_cpu_budget``
     - open, no attempt recorded
     - With the lane at trap and a 5 ps step ceiling, where its timing converged, the trained
       lane costs 7.8, 7.3 and 8.5 CPU s a simulated bit at typical, slow and fast in the CI run
       of 0e9bfe0, and 7.1, 6.5 and 7.6 in the release run of 61d8e11 with the machine to itself,
       against the budget of 6.
   * - ``block_figures_cpu``
     - open, no attempt recorded
     - At the same setting the block figures cost 1,126 to 1,320 CPU s a corner in the CI run of
       0e9bfe0, against the budget of 1,000. In the release run of 61d8e11, with the machine to
       itself and no tests beside the sign-off, they cost 875 to 987, so the budget is missed in
       CI, where the tests run beside the sign-off.
   * - ``scan_band``
     - open, no attempt recorded
     - The bands of the scan rows are wide. At fast in the release run of 61d8e11 the height
       band spans 28 to 33 codes, so the one-step row passes anything from 27 to 34. Each point
       is to be predicted from the 127 patterns that PRBS7 sends, with the band printed.
   * - ``flow_clock_fanout``
     - open, no attempt recorded
     - The root buffer of one receive clock tree drives 16 pins against the Liberty's fanout
       limit of 8 (``clkbuf_0_rx_clk_4_`` in the flow runs of bae099f and a98e3d8 and in the CI
       run of e8dd953, ``clkbuf_0_rx_clk_7_`` on 8a203d5), although the clock-tree cluster size
       is 8.

The items ``vref_ripple`` and ``scan_band`` are T6 and T8 of the design review (T4 and T5 are done, see Design failures)
(Design review, Review of the trained lane, the trimmed logic and the flow).

Three more figures miss their mark without an entry in the pending list. The stretch row
``energy_stretch`` reads 17.9 against 16 pJ/bit at typical in the release run of 61d8e11, as in
the CI runs of e8dd953 and 0e9bfe0, and a stretch row needs no reason there. The specification's
28 pJ/bit is met. The stretch row ``crossing_spread_cut_stretch`` reads 84.4 against 85 % at
typical in the release run of 61d8e11 and the CI run of 0e9bfe0 (extracted), at the converged
step. It read 90.6 % in the CI run of e8dd953 with gear at 20 ps, and its row of 70 % is met.
The CLKT insertion of 329, 469 and 241 ps at typical, slow and fast (release run of 61d8e11,
``delay``, extracted) is over its budget of 200 ps, which costs latency but no row.

Blocks
------

Each block is one subcircuit in ``circuits/NAME.spice``, except the delay block and the
multiplexer. These two are subcircuits inside ``circuits/tx_cij_clock.spice`` and are not listed
as cells, because the compensation clock is drawn as one layout. The levels above the blocks are in
``benches/lane/`` and are never listed as cells.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Function
   * - tx_clock_buffer
     - I_IN Q_IN → I IB Q QB
     - bench I and Q to four CMOS phases
   * - tx_clock_divider
     - I IB RSTB → CK500 CK500B CK250 CK250B CK125 CK125B
     - ÷2, ÷4, ÷8 with a known phase after reset
   * - tx_serializer_8to2
     - D0..D7 CK250 CK500 Q QB → DE DO
     - 8 × 250 Mb/s to even and odd 1 Gb/s streams, retimed on QB
   * - tx_mode_detector
     - AE AO BE BO Q QB → ME0..ME2 MO0..MO2
     - static CMOS mode of the even and odd slot, one-hot (even, static, odd), one clock
       ahead of the 2:1 stage, registered on QB
   * - tx_delay_block
     - I DC0..DC8 → CLKD_E CLKD_S CLKD_O TAP TAPB
     - three copies of I, each through two loaded stages whose switched NMOS+PMOS unit
       capacitors are split over both nodes
   * - tx_clock_mux3
     - CLKD_E CLKD_S CLKD_O ENN0..ENN2 ENPB0..ENPB2 → CLKT CLKTB
     - 3:1 clock multiplexer whose leg enables change only while the three copies agree
   * - tx_cij_clock
     - I DC0..DC8 ME0..ME2 MO0..MO2 → CLKT CLKTB
     - delay block, select flops clocked from its tap, and the multiplexer
   * - tx_serializer_2to1
     - DE DO Q QB CLKT CLKTB → DOUT
     - DE and DO retimed once more on QB, input latches on CLKT, half-rate 2:1 multiplexer
   * - tx_pod_driver
     - DOUT → PAD
     - predriver, triode NMOS pull-down with a series rppd leg, 50 Ω back-termination
   * - tx_clock_driver
     - IN INB → OUTP OUTN
     - source-series-terminated forwarded-clock driver
   * - bias_generator
     - → NBIAS
     - rppd-defined 100 µA reference
   * - pad_esd
     - PAD
     - kit ESD diodes to VDD and VSS
   * - rx_termination
     - PAD
     - 50 Ω rppd to VDD
   * - rx_vref_dac
     - VC0..VC5 → VREF
     - 64-step rppd ladder and switch tree
   * - rx_preamp
     - PAD VREF NBIAS → OUTP OUTN
     - NMOS differential pair with rppd loads
   * - rx_clock_receiver
     - INP INN NBIAS → OUTP OUTN
     - 100 Ω termination, AC coupling, CML stage
   * - rx_interpolator
     - IP IN QP QN T0..T15 SI SQ NBIAS → CLK CLKB
     - 6-bit current-mode interpolator over 360°, 16 steered units and two quadrant signs
       driven straight from the logic's flops
   * - rx_sampler
     - INP INN CLK → Q QB
     - StrongARM with SR latch
   * - rx_deserializer
     - SD0 SD1 SE0 SE1 CLK RSTB → RXD0..RXD7 RXE0..RXE7 RXCLK250
     - 1:4 on each sampler stream with its own ÷2 and ÷4

Channel
-------

The channel is our own model of two coupled microstrips, 75 µm wide at 75 µm spacing and 120 mm
long, on a 50 µm FR4-class dielectric (εr 4.1 and loss tangent 0.025 at 1 GHz, wideband Debye
dispersion), with 17.5 µm copper and 3 µm rms roughness. ``model/channel.py`` solves the
cross-section by finite differences for L and C, adds skin-effect R and dielectric G, and writes
the ngspice ladders in ``channel/`` (60 sections of 2 mm). The clock pairs use the same generator
at 115 µm spacing. No compliance with any standard is claimed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Mode impedances, even and odd
     - 60.1 Ω and 47.1 Ω
     - model (field solution)
   * - Clock pair, differential impedance and delay
     - 99.9 Ω, 671 ps, 2.9 dB at 1 GHz
     - model

The loss, the mode delay and the pad capacitance are rows of the results. Of the 200.0 fF at the
receiver pad, 147.2 fF is pad and package and 52.8 fF the ESD diodes. The ladder's response to a
500 ps pulse agrees with the inverse FFT of the analytic S21 of the same 60-section line within
0.2 % in peak and 0.3 ps at the half-height crossings (``tests/test_channel.py``).

.. image:: plots/channel_loss.png

Compensation clock
------------------

Each cell of the table gives the schematic figure first and the extracted one second. The
schematic figures are from the delay run (``signoff sim signoff/odicij.toml delay --corner C
--samples 0 --schematic`` on the design of 2026-12-20). The extracted ones, with ``tx_cij_clock``
extracted from its layout, are from the ``delay`` bench in the release run of 61d8e11. The
spread is the even-to-odd CLKT edge spread, the worse of rising and falling edges. The set-up and
hold margins are those of the select flops inside ``tx_cij_clock``, taken at their pins from
50 % crossings, without the flop's own set-up and hold times.

.. list-table::
   :header-rows: 1

   * - Figure (schematic / extracted)
     - typical
     - slow
     - fast
     - Limit
   * - Spread at code 0
     - 0.26 / 0.47 ps
     - 0.42 / 0.44 ps
     - 0.22 / 0.25 ps
     - ≤ 5 ps
   * - Spread at code 9
     - 157.1 / 130.9 ps
     - 192.4 / 163.7 ps
     - 118.2 / 95.5 ps
     - ≥ 90 ps
   * - Least step, codes 0 to 9
     - 16.0 / 12.9 ps
     - 14.1 / 13.2 ps
     - 12.2 / 9.0 ps
     - ≥ 1 ps
   * - Rise against fall spread, code 9
     - 0.23 / 0.46 %
     - 2.6 / 3.0 %
     - 0.84 / 5.7 %
     - ≤ 10 %
   * - Wrong or glitching CLKT edges, modes changing every slot at codes 2 and 9
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0
   * - Select set-up / hold margin, code 0
     - 369 / 583 and 415 / 535 ps
     - 411 / 519 and 483 / 446 ps
     - 341 / 624 and 371 / 592 ps
     - aim ≥ 100 ps
   * - Select set-up / hold margin, code 9
     - 528 / 426 and 547 / 402 ps
     - 627 / 303 and 665 / 261 ps
     - 460 / 504 and 467 / 491 ps
     - aim ≥ 100 ps
   * - CLKT insertion (block and multiplexer)
     - 243 / 329 ps
     - 340 / 469 ps
     - 180 / 241 ps
     - budget 200 ps
   * - Power of delay block, select flops and multiplexer
     - 5.04 / 5.94 mW
     - 4.45 / 5.33 mW
     - 5.78 / 6.69 mW
     -

At fast the delay run had given 5.8 % and 6.68 mW for the extracted block, the only cells in
which it and the release run differ in the digits shown.

The mismatch row is met on the extracted block, at 0.05 to 4.76 ps over 16 samples at typical in
the release run of 61d8e11, where the schematic had given 0.81 to 5.92 ps before the block was drawn. The
extraction gives every finger of a multi-finger transistor, and every unit, a device of its
own, and the kit's model draws mismatch for each device instance, so a four-finger PMOS averages
four draws where the schematic's one instance drew one. We take that to be the reason, without a
run that separates it from the new sizes. It is also how a real four-finger device behaves,
whose mismatch falls with its whole gate area.

The extracted wiring costs about a sixth of the code-9 spread and adds 90 to 130 ps of
insertion. The unit capacitors were widened for it (``doc/failures.rst``, Drawn compensation
clock), which is why the schematic now runs well above its old code-9 figures.

Each path has two equal loaded stages in series with its unit capacitors split over both nodes,
so every CLKT edge sees one NMOS-driven and one PMOS-driven loaded edge, and each node carries
half the load and settles within half a clock at slow and at 125 °C. The code-0 spread under
mismatch took several attempts on the schematic (the design failures record them), and its worst
sample is still close to the limit. The kit's model gives every device instance about 2 nm of σ
in channel length whatever its width, which moves a PMOS at 0.13 µm by about 1 ps of path delay,
so widening alone no longer helps. The CLKT insertion is over its 200 ps budget, which costs
latency but no row.

Drawn compensation clock
------------------------

``tx_cij_clock`` is the one drawn block. ``layout/tx_cij_clock.py`` (``make layout``) reads the
block's schematic, places every device as a kit PCell in rows and draws its own wires: each
source, drain and gate goes on a Metal2 strap into the channel beside its row, every net has a
Metal3 track there, and nets that reach more than one channel join on a Metal4 spine. The even,
static and odd paths are three copies of one slice, side by side in one orientation, so their
loaded nodes, CLKD nets and unit capacitors see the same wiring and neighbours. The unit rows
pair an NMOS row with a mirrored PMOS row around one shared channel, so each unit's node stays
local. The select flops are the kit's ``sg13g2_dfrbp_1`` from its cell layout, in a row of
their own. Every port is labelled on Metal3 in the top cell.

``signoff run signoff/tx_cij_clock.toml`` checks the block alone: zero errors in the kit's KLayout
deck, an LVS match (Magic and netgen), and a capacitance-only extraction, which every bench of
the slice then simulates in place of the schematic. Its own row, the code-0 spread of the block
alone from ``benches/cij_code0.sp``, is judged at the three corners on that extraction. The
planted fault ``tests/faults/layout_missing_via.patch`` leaves out one Via2 on CLKD_O and must
fail LVS.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Wire capacitance on CLKD_E, CLKD_S, CLKD_O
     - 20.7, 19.2, 20.6 fF
     - ``make layout-caps``, extracted
   * - Wire capacitance on CLKT, CLKTB
     - 21.0, 19.6 fF
     - ``make layout-caps``, extracted
   * - Wire capacitance on the loaded nodes (E1, S1, O1 / E2, S2, O2)
     - 68.5, 72.2, 68.9 / 67.2, 65.6, 67.5 fF
     - ``make layout-caps``, extracted
   * - Wire capacitance on the mux node Y and on TAPB
     - 109.9 and 53.5 fF
     - ``make layout-caps``, extracted

The wiring capacitance is the sum of every extracted wire capacitor on the net, to the supplies
and to other nets; device capacitance stays in the transistor models. CLKD_S carries about
1.4 fF less than the outer two (the cause was not traced); the code-0 spread of
the extracted block, which includes it, is under 0.5 ps at every corner.

Receiver clock
--------------

``signoff sim signoff/odicij.toml interp``, schematic, two clock receivers driven through 50 Ω
and one interpolator loaded like the data interpolator. The unit and sign lines come from bench
sources through 1 kΩ with 50 ps edges, as from the logic's flops. Across every quadrant boundary,
in both directions, the lines are skewed by 40 and by 200 ps with the sign line first and with
the unit line first. The table's figures are from the ``interp`` bench in the release run of
61d8e11. Its deck prints the least step and the INL at every corner, although the rows read
them at slow only. The least step is the smallest difference between the phases of neighbouring
codes, over codes 0 to 63 and the wrap from 63 to 0, and the INL is the largest distance of a
code's phase from the least-squares line through the phases of the 64 codes.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
     - Limit
   * - Least phase step over 64 codes and the wrap
     - 3.06°
     - 3.94°
     - 2.52°
     - ≥ 1°
   * - INL over 64 codes
     - 7.65°
     - 5.65°
     - 8.44°
     - ≤ 16° at slow
   * - Extra or missing edges, code stepped across quadrant boundaries
     - 0
     - 0
     - 0
     - 0
   * - Largest CLK period error while stepping
     - 30.8 ps
     - 34.5 ps
     - 30.9 ps
     -

The interpolator holds 182 transistors, no decoder and no flops. At typical its CML swing is
319 mV and it draws 2.15 mW, and both clock receivers draw 1.93 mW. The latency from the RX clock
pad to CLK is 467 ps at code 0 (``signoff sim benches/blocks/blocks.toml clock_path``, schematic,
typical). Loaded as in the lane (both interpolators with their four samplers, the
deserializer's clock input, ESD and pad capacitance at all eight clock pads), the block figures
of the ``lane`` bench read 505, 622 and 428 ps at code 0 at typical, slow and fast, with steps of
3.6 to 8.4° at typical and no seam in the walk, and the forwarded clock's delay from I_IN to the
RX clock pad is 1,160, 1,347 and 1,043 ps (release run of 61d8e11, extracted).

Driver and receiver front end
-----------------------------

Typical corner, schematic, from ``make blocks`` (``pod_driver``, ``rx_frontend``) and
``signoff sim signoff/odicij.toml sampler``. The block figures and the 16 mismatch samples are
from the release run of 61d8e11.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Pad low and high level, swing
     - 756 mV (0.63 VDD), 1200 mV, 444 mV
   * - Pad edges, 20 to 80 %
     - 52 ps rise, 51 ps fall
   * - Driver output impedance, high and low state
     - 50.2 Ω and 23.8 Ω
   * - Driver power with both terminations, 50 % ones
     - 10.96 mW
   * - NBIAS, reference current
     - 551 mV, 98.9 µA
   * - Vref at code 0, code 63, step
     - 650 mV, 1191 mV, 8.6 mV (code 36 = 959 mV)
   * - Preamp gain and bandwidth with four sampler loads
     - 8.2 dB, 2.0 GHz
   * - Sampler clock to Q, pad 100 mV above Vref
     - 105 ps
   * - Sampler aperture, clock edge to decision (block figures)
     - 13.7 ps (slow 18.1 ps, fast 11.6 ps)
   * - Preamp -3 dB bandwidth and low-frequency delay (block figures)
     - 2.22 GHz, 44 ps (slow 2.12 GHz, fast 2.33 GHz)
   * - Capacitance at the pad of driver and preamp (block figures)
     - 67 fF and 49 fF (slow 86 and 47 fF, fast 61 and 51 fF)
   * - Preamp and data sampler offset, nominal
     - 0.89 mV (slow 0.29 mV, fast 0.32 mV)
   * - Same, 16 mismatch samples
     - 0.19 to 9.35 mV (limit 25 mV)

The low-state output impedance is 50 Ω in parallel with the pull-down leg, which the
pseudo-open-drain topology with a fixed back-termination gives. The rows marked block figures come
from the decks that the ``model`` and ``lane`` benches run at each corner, here in the release
run of 61d8e11 (schematic front end), where both benches measured the same figures. Those decks
also give the same driver low level, swing, edges and impedances and the same Vref at codes 0
and 63 as the table. The aperture is found
by sliding a differential data edge across the sampler's clock in 2 ps steps and taking the
point where the sampler resolves half the edges. The driver's pad capacitance is the mean of its
high and low states (52 and 82 fF at typical in a ``model`` run of 2026-12-21), and both pad
capacitances come on top of the 200 fF of pad and ESD capacitance. Line B's bench source carries the same loads.

Logic
-----

The logic in ``logic/`` is synthesisable SystemVerilog at 125 MHz for eight lanes as four pairs
(top ``odicij_logic``). Each lane has a PRBS7 generator, which makes sixteen bits a core clock,
a checker, an 8:16 deserializer behind a four-entry Gray-coded FIFO from its RXCLK250, an
Alexander phase detector and a second-order bang-bang loop. The loop's code is turned into the
16 unit lines and two sign lines of each interpolator (the edge interpolator at code + 16),
every line straight from a flop. Each pair has a sequencer (CLOCKS, CDR_LOCK, CODE_SEARCH,
VREF_CENTER, VERIFY, READY and the host's MARGIN_SCAN, each training state with a time-out), the
alignment of its two lanes by PRBS position, the compensation-code search and the margin scan,
and the four pairs take one code-search vote in turn. Vref is centred once before the search and
once after it, and every interpolator code moves one step a clock and every Vref code one step
every two clocks. A host starts a margin scan of a pair in READY over the register bus and reads
every point as it ends. ``logic/README.md`` describes the design and the bench cases in detail.

One 16:8 serialiser (``logic/tx_serializer_16to8.sv``) serves all lanes. It takes each
generator's sixteen bits on the core clock and hands them to ``tx_data`` eight a clock on
``clk250``, low byte first, and it is the transmit path's one crossing from ``clk`` to
``clk250``. Either domain's reset synchroniser can release first, so the logic sends nothing
until both domains are out of reset. Until then every lane sends zero bytes, which PRBS7 never
contains, and the first data byte, the low byte of the word after the seed, comes by the ninth
``clk250`` edge after both clocks run and reset is released.

The logic's synthesis figures are under Logic area and timing, and its routed figures under
Routed logic. The same synthesis gave 3,972 flops, 26,788 generic cells, 29,611 mapped cells,
466,755 µm² and 0.776 ns of setup slack at slow on commit 0e18c3d, where every pair had its own
code-search vote, and 6,071 flops and 43,096 generic cells on the logic as first built. Sharing
the vote brought every figure within its aim.

The testbench closes both loops of the RTL around the model in cocotb with Icarus, with the
typical block figures of the first lane (``tests/cases/blocks_typical.json``). The logic run
(``python3 benches/logic.py --run-dir build/logic`` on commit 24198d2, 2026-12-22, RTL around
the model) gave:

.. list-table::
   :header-rows: 1

   * - Case
     - Result
     - Limit
   * - Nominal channel trains to READY with a clean VERIFY
     - 1
     - 1
   * - Largest distance of the trained code from the model's widest, channels of 20, 100 and
       120 ps and pairs whose lanes start 1, 2 and 8 bits apart
     - 1 code (lanes 8 bits apart)
     - ≤ 1
   * - A 200 ps channel, beyond the code range, ends in a flagged time-out
     - 1
     - 1
   * - Output bits unknown during reset and on the 256 clocks after it, ``tx_data`` on the 512
       ``clk250`` clocks after it (Icarus)
     - 0
     - 0
   * - Wrong ``tx_data`` bytes against each lane's PRBS7 from its seed, after every ``clk250``
       edge under nine orders of reset release and clock start, 300 edges each
     - 0 of 20,704
     - 0 (``logic_transmit``)
   * - Interpolator lines: updates over all 64 codes, both directions, that move more than one
       unit line or one sign line
     - 0
     -
   * - Updates over the training, restart and host scans that move an interpolator code, a Vref
       code or a thermometer code by more than one step, or Vref sooner than two clocks after
       its last step
     - 0
     -
   * - Host scan over the bus: the one corrupted point dirty at its own coordinates, its
       neighbours clean
     - yes
     -
   * - Failed cases
     - 0
     - 0 (stretch)

The two training simulations ran 35,491 core clocks in all, and the whole run cost 313 CPU s.
The logic bench in the release run of 61d8e11 gave the same figures on the rows of the
specification (1, 1 code, 1, 0 bits, 0 of 20,704 bytes and 0 failed cases) and the same 35,491
core clocks, in 137 CPU s with its five simulations side by side.
Every channel but one trained to the model's widest code. The pair whose lanes start 8 bits
apart trained to code 2 against the model's 3, which the model makes only 3.7 ps wider on that
case's 40 ps channel (0.762 against 0.754 UI), well under one interpolator step of 15.6 ps. On
commit 97c1fbe, before the 16:8, that case took code 3, and in the CI run of 7480cf1 every case
trained to the model's best. ``logic/README.md`` traces the change to what the lanes now send
after reset (zero bytes, then the PRBS7 from the seed), since the second training with the
shell's old clock phase also gave code 2.

The transmit case runs in its own shell (``benches/logic/tb_transmit.sv``), which can hold off
either clock, so that either reset synchroniser releases first. It takes every lane's byte half
a ``clk250`` period after each edge. A byte that differs from the lane's PRBS7, is unknown, or
comes on the wrong kind of edge counts as wrong, and so does every byte of a lane that has not
started by its ninth edge. The sign-off also plants ``phase_detector_swap``, early and late
swapped in the phase detector, which must fail ``logic_trains``. With it no pair locks, every
case times out in CDR_LOCK and ``trained_nominal`` reads 0.

.. image:: plots/training_trace.png

The training trace above is from the logic bench on commit 97c1fbe (2026-12-21), before the
16:8 came back, and was not drawn again on the current logic (nominal channel, pair 0,
``python benches/logic.py --plot FILE``). It shows the sequencer state, compensation code, and
lane A's interpolator and Vref codes against time. Vref is centred
before the search, the three candidate scans sweep ±20 offsets, Vref is centred again on the
chosen code, and the host then runs two margin scans over the bus.

Model
-----

The model (``model/lane_model.py``) predicts line A at its receiver pad and at the samplers'
input from step responses and the block figures that the ``lane`` and ``model`` benches measure
at the same corner. Each of the two channel modes is an S-parameter two-port made with scikit-rf
from the same coupled line as the netlist, with 200 fF at each pad, and is shifted to arrive when
the channel deck says it does (within 0.7 ps of the ladder's own frequency response). Line A's
own edge sees the mean of the two mode steps and an edge of line B adds half their difference, so
an even-mode transition sees the even step and an odd-mode transition the odd step. Every edge
leaves at its slot time plus the TX pad delay that the delay deck measured for the slot's mode,
compensation code, slot parity and edge direction.

The samplers decide on the preamp's output, so the model puts the front end into the step
responses: one pole at the preamp's measured -3 dB bandwidth and a pure delay that makes up the
preamp's measured low-frequency group delay, at unity gain, so that the sampler input stays in
pad-referred volts and Vref applies directly. The sampling instant is the forwarded clock's delay
from I_IN to the RX clock pad, plus the interpolator latency of the code from the clock pad to
the sampler's clock pin, plus the sampler's aperture (its clock-to-decision delay), all measured
at the corner. A figure missing from the block figures stops the model. The decision is taken
against Vref plus the sampler offset.

The statistical eye enumerates both lines from four bits before the sampled bit to one after,
even and odd slots together, with older and later bits at their worst through their step tails.
Random jitter is Gaussian, 1.5 ps rms on every data edge and 1.5 ps rms on every sampling instant.
The timing margin is twice the smaller distance from the trained sampling instant to the 1e-12
contour at the sampler input, at the trained Vref, so a sampler off the eye's centre costs margin.
The eye's whole width at 1e-12 is printed beside it. Error rates from the model are estimates
under these assumptions. It leaves out voltage noise, supply noise, other aggressors, the duty
error of the receive clocks, any delay of the 2:1 stage that depends on the bit before, and the driver's change
of impedance with state (it uses the mean), and it takes the neighbour's driver equal to line A's.

.. image:: plots/bathtub_typical.png

The bathtub is the model's at the sampler input, from the typical block figures of the CI run
of 83f6d33 at its trained codes DC 4, PC 51 and VC 39 (the CI run of e8dd953 measured the same
block figures and trained to the same codes), with the trained sampling instant marked
(``python -m model.lane_model BLOCKS.json --dc 4 --pc 51 --vc 39 --bathtub-png FILE``). It
assumes 1.5 ps rms random jitter on data and on clock and no voltage noise. It was drawn with
gear at a 20 ps ceiling and has not been drawn again since. In the release run of 61d8e11 the typical corner trained
to DC 4, PC 52 and VC 38, with a timing margin of 0.76 UI and a whole eye of 0.78 UI at 1e-12.

Margin scan against the model
-----------------------------

The rows ``scan_width_match`` and ``scan_height_match`` hold the logic's own margin scan against
the statistical eye at every corner, within one interpolator step and one Vref step. The
``model`` bench trains pair 0 of the RTL around the model of the corner's block figures, and the
pair then scans from READY, with its loop frozen, a row of offsets -20 to +20 along the trained
Vref code and a column of Vref codes 8 to 60 at offset 0. Every point counts 8 words of 16 bits on
each lane.

The prediction is made at the scan's own points. Lane *n* is frozen at code *c*\ :sub:`n`, so at
offset *k* it samples at τ(*c*\ :sub:`n` + *k*), the model's decision time for that code, and
decides against vref[*v*] + the sampler offset. The bit error ratio there is the statistical
eye's bathtub at that threshold, read at that instant and averaged over both slot parities, and
the expected number of wrong bits at the point is

    λ(*k*, *v*) = 16 · 8 · Σ\ :sub:`n` BER(*c*\ :sub:`n` + *k*, *v*).

A point is clean when λ is below 0.05 with the bits beyond the model's patterns at their worst
(under Poisson counting it then reads clean at least 95 % of the time), dirty when λ is above 5
with those bits at their mean (it then reads dirty at least 99 % of the time), and uncertain
otherwise. The checker counts a wrong bit up to three times, which moves no point between clean
and dirty. Width and height are the longest clean runs along the row and down the column, and the
error in steps is the larger of the distance from each end of the measured run to the nearest
end that the predicted classes allow and the distance from the measured width to the range of
predicted widths.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - Width, measured (model's range), codes
     - 28 (28 to 30)
     - 27 (26 to 28)
     - 25 (23 to 27)
   * - Height, measured (model's range), codes
     - 32 (30 to 34)
     - 33 (31 to 33)
     - 32 (28 to 33)
   * - Error in interpolator / Vref steps
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - Trained DC / PC / VC
     - 4 / 52 / 38
     - 2 / 55 / 39
     - 5 / 17 / 39

Every figure is from the ``model`` bench at its corner in the release run of 61d8e11
(2026-12-22), the logic's RTL trained and scanned around the model of the corner's block
figures. With the block figures at trap and 5 ps, the widths, the heights and the model's ranges
moved by up to 2 codes from the CI run of e8dd953, and the error stayed 0 steps at every corner.
The scans cost 5.4, 5.7 and 5.6 CPU seconds at typical, slow and fast (3,592 of 14,928 core
clocks at typical). A model three interpolator steps late or
three Vref steps high fails by two steps or more in the tests. The
points the worst case calls dirty and the mean calls clean or uncertain are where the model is
pessimistic, because its statistical eye takes the bits beyond its four past bits at their least
favourable sum, up to 15 mV at the sampler input at typical, and a PRBS7 period seldom brings it.

.. image:: plots/shmoo_typical.png

The shmoo is the typical corner's scan in the release run of 61d8e11, its measured points drawn
over the classes that the model predicts. Every run of the ``model`` bench leaves ``shmoo.png`` in its
run folder.

Margin scan on transistors
--------------------------

The scan above never leaves the model, so a few of its points were rerun on the transistor lane
at typical. ``make scan-points`` runs ``signoff sim benches/scan_points/scan_points.toml
scan_points --corner typical --out build/signoff/scan_points``, once and outside CI. The bench
measures the block figures and trains the logic around the model as the lane bench does, and then
predicts the model's row (offsets -20 to +20 along the trained Vref code) and column (Vref codes 8
to 60 at offset 0) for line A alone, λ = *N* · BER(*c* + *k*, *v*) for *N* bits at trained code
*c*, with the classes above. From that prediction it takes the centre, the last clean offset on
each side of the centre, the last clean Vref code above and below the trained one, and the first
dirty offset beyond the nearer width edge (the upper one on a tie).

Each point is one segment of the lane, frozen at its codes the way the logic freezes them during a
scan: the trained compensation code, the data interpolator at *c* + *k* modulo 64 (the logic adds
the offset in six bits), the edge interpolator 16 codes after it, and Vref at the point's code.
A segment sends one whole PRBS7 period, so every pattern of seven bits comes once, with the
trained segments' preamble of 8 bits and flush. The lane starts from its initial conditions, and
VREF takes about 20 ns to come up, so the first bits are decided against a low threshold. We
therefore count the window's bits launched after VREF, averaged over 4 ns, has come within half a
DAC step of its mean over the run's second half, and λ is taken on those bits. The count over
every compared bit is given in parentheses. The bench fails when a point gives no count.

.. list-table::
   :header-rows: 1

   * - Point
     - Offset (PC)
     - Vref code (VREF)
     - Bits settled (all)
     - Errors settled (all)
     - Model λ, worst / mean
     - Model class
     - CPU s
   * - centre
     - +0 (53)
     - 38 (976 mV)
     - 109 (143)
     - 0 (0)
     - 0 / 0
     - clean
     - 1278
   * - width low
     - -15 (38)
     - 38 (976 mV)
     - 109 (143)
     - 0 (0)
     - 3.4e-16 / 1.4e-29
     - clean
     - 1289
   * - width high
     - +12 (1)
     - 38 (976 mV)
     - 109 (143)
     - 0 (1)
     - 0.00112 / 1.3e-6
     - clean
     - 1296
   * - height low
     - +0 (53)
     - 23 (847 mV)
     - 98 (143)
     - 2 (7)
     - 9.5e-6 / 0
     - clean
     - 1348
   * - height high
     - +0 (53)
     - 54 (1114 mV)
     - 113 (143)
     - 0 (0)
     - 4.2e-17 / 0
     - clean
     - 1347
   * - beyond
     - +14 (3)
     - 38 (976 mV)
     - 109 (143)
     - 11 (14)
     - 21 / 16.8
     - dirty
     - 1385

The simulations ran on commit 91d9f76 (2026-12-21), ``tx_cij_clock`` extracted from its layout
and every other block from its schematic, at trained DC 4, PC 53 and VC 38. That commit counted
every compared bit. The settled counts and their λ were taken from the same waveforms by the
counting of commit e04ee3c, without a new simulation. Commit 91d9f76 predates the 2:1 stage's even latch on CKLB, the block decks in halves and the
code-zero run's pad load; the points were not rerun on them. The block figures cost 770 CPU seconds of
ngspice, the training 35, and each point 1,278 to 1,385 (175 simulated bits, 7.3 to 7.9 CPU
seconds a bit), three points at a time.

Transistors and model agree at the centre, at both width edges, at the upper height edge and at
the dirty point, where the lane counts 11 errors against the model's 16.8 to 21. They disagree at
the lower height edge, Vref code 23, where the lane counts 2 errors in 98 bits and the model
expects 1e-5. Both are zeros read as ones, each after three or four ones in its last four bits.
The model takes Vref at the DAC's DC level. On the lane VREF's mean is within 1 mV of that level,
but VREF swings some 15 mV either side of it with the data, close to two codes, and the model
leaves that out. The single error at the upper width edge, among all compared bits, is on line
A's first bit. Only the two points at wrapped codes (PC 1 and 3) compare that bit, because there
the received words line up two bits away from the other points'.

Crossed corners
---------------

The locked corners pair the slow process with low supply and heat and the fast process with high
supply and cold. Each block's shortest bench was also run once, outside CI, at the crossings that
the ranges allow: slow and cold (ss, 1.14 V, -40 °C, wcs passives), fast and hot at low supply (ff,
1.14 V, 125 °C, bcs passives), and passives against transistors (ss at 1.14 V and 125 °C with bcs
passives, ff at 1.26 V and -40 °C with wcs passives). ``make crossed`` runs the ``delay`` bench and
the block decks of ``benches/blocks`` from ``benches/crossed/crossed.toml``, then the ``interp``
and ``sampler`` benches from ``benches/crossed/rx.toml``. Every figure is from the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow, cold
     - fast, hot, low supply
     - ss, bcs passives
     - ff, wcs passives
     - Limit
   * - Code-0 / code-9 spread
     - 0.13 / 168.3 ps
     - 0.35 / 127.3 ps
     - 0.27 / 184.2 ps
     - 0.23 / 101.1 ps
     - ≤ 5 / ≥ 90 ps
   * - Least step, rise against fall
     - 16.0 ps, 2.4 %
     - 13.0 ps, 3.8 %
     - 17.4 ps, 1.8 %
     - 10.3 ps, 0.4 %
     - ≥ 1 ps, ≤ 10 %
   * - Wrong CLKT edges
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Interpolator least step, INL
     - 3.02°, 6.74°
     - 3.28°, 7.04°
     - 3.78°, 6.69°
     - 3.06°, 7.00°
     - ≥ 1°, ≤ 16°
   * - Interpolator extra or missing edges
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Interpolator CML swing
     - 207 mV
     - 414 mV
     - 366 mV
     - 260 mV
     -
   * - Preamp and sampler offset, nominal
     - 1.16 mV
     - 0.11 mV
     - 0.52 mV
     - 0.13 mV
     - ≤ 25 mV

Across the four crossings the worst select set-up margin was 346 ps (code 0) and the worst hold
margin 304 ps (code 9). The driver's low level stayed between 719 and 776 mV and its swing
between 380 and 484 mV. Two runs of the first transmitter repair failed here: with a single
loaded stage a path, the odd copy did not settle within half a clock at 125 °C, and fast, hot
and low supply gave a least step of -0.29 ps and 37 % between rising and falling spreads. The two
loaded stages a path above mended it, and the crossed runs are the ones in the table. The
receiver rows are from the ``interp`` and ``sampler`` benches as they stand now (halving threshold
search in the sampler deck), run again on 2026-12-20. The table above is from the schematic,
before ``tx_cij_clock`` was drawn.

Once drawn, the block ran again at the crossings as extracted (``signoff sim --samples 0
benches/crossed/crossed.toml delay tx_clock_path tx_cij_path``, 2026-12-20, the
``tx_cij_path`` deck again after its mend). The passives
crossings give the same figures as the locked corners of their process, because the extracted
block holds no resistor or MIM capacitor.

.. list-table::
   :header-rows: 1

   * - Extracted tx_cij_clock, figure
     - slow, cold
     - fast, hot, low supply
     - ss, bcs passives
     - ff, wcs passives
     - Limit
   * - Code-0 / code-9 spread
     - 0.53 / 158.1 ps
     - 0.34 / 123.8 ps
     - 0.44 / 163.7 ps
     - 0.25 / 95.5 ps
     - ≤ 5 / ≥ 90 ps
   * - Least step, rise against fall
     - 14.9 ps, 0.4 %
     - 12.3 ps, 6.1 %
     - 13.2 ps, 3.0 %
     - 9.0 ps, 5.8 %
     - ≥ 1 ps, ≤ 10 %
   * - Wrong CLKT edges
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Select set-up code 0 / hold code 9
     - 466 / 301 ps
     - 400 / 415 ps
     - 483 / 261 ps
     - 371 / 491 ps
     - aim ≥ 100 ps
   * - CLKT insertion
     - 442 ps
     - 306 ps
     - 469 ps
     - 241 ps
     -
   * - ``tx_clock_path``: DE and DO bits read
     - 48 of 48
     - 48 of 48
     - 48 of 48
     - 48 of 48
     - all
   * - ``tx_cij_path``: bits at codes 0 and 9
     - 30 and 30, 330 ps open at code 9
     - 30 and 30, 345 ps open at code 9
     - 30 and 30, 307 ps open at code 9
     - 30 and 30, 384 ps open at code 9
     - all

The first ``tx_cij_path`` run on the extracted block read 20 and 17 of 30 bits at code 9 at the two
slow crossings; the deck's edge search ended before the drawn block's odd edges (see the design
failures), and the figures above are from the mended deck.

The block decks ran at the same crossings after the 8:2 tree's selects were retimed on QB
(``make crossed``, 2026-12-20, schematic). Every deck read every bit.

.. list-table::
   :header-rows: 1

   * - Block deck, figure
     - slow, cold
     - fast, hot, low supply
     - ss, bcs passives
     - ff, wcs passives
   * - ``tx_clock_path``: DE and DO bits read, change after QB
     - 48 of 48, 132 to 152 ps
     - 48 of 48, 84 to 95 ps
     - 48 of 48, 133 to 153 ps
     - 48 of 48, 68 to 82 ps
   * - ``tx_cij_path``: bits at codes 0 and 9, window open to every mode at code 9
     - 30 and 30, 322 ps
     - 30 and 30, 357 ps
     - 30 and 30, 308 ps
     - 30 and 30, 391 ps
   * - ``rx_frontend``: bits, bias reference current
     - 94 of 94, 69.5 µA
     - 94 of 94, 144.6 µA
     - 94 of 94, 131.5 µA
     - 94 of 94, 78.3 µA
   * - ``rx_frontend``: Vref DAC settling, codes 63 to 36 and 36 to 37
     - over 16 ns, 2.59 ns
     - 9.87 ns, 2.13 ns
     - 13.77 ns, 2.75 ns
     - 11.30 ns, 1.99 ns
   * - ``rx_frontend``: Vref DAC settling, codes 37 to 31 and the carry step 31 to 32
     - 9.69 ns, 10.18 ns
     - 5.20 ns, 8.15 ns
     - 7.46 ns, 9.74 ns
     - 6.11 ns, 8.35 ns
   * - ``clock_path``: receiver CML swing, CLK against CLKB
     - 331 mV, -6.5 ps
     - 492 mV, -4.2 ps
     - 364 mV, -5.6 ps
     - 481 mV, -2.7 ps
   * - ``rx_deserializer``: bits read
     - 48 of 48
     - 48 of 48
     - 48 of 48
     - 48 of 48

The first run of these decks found the 8:2 tree reading 28 of 48 bits at the locked slow corner,
which the retimed selects mended (see the design failures), and ``tx_cij_path`` reading 20 of 30
bits at code 9 at both slow crossings, which was the deck's fixed read instant and not the
circuit. At slow and cold the bias reference falls to 70 µA and the Vref DAC does not settle to
half a step within 16 ns after a jump from code 63 to 36.

The logic no longer makes such a jump. Every Vref change is one code, in the scan, in both Vref
centring passes, on a restart and on the way back from a scan, and the ``rx_frontend`` deck was
rerun at the four crossings with a carry step added (``signoff sim -j 2 --samples 0
benches/crossed/crossed.toml rx_frontend``, 2026-12-21, schematic). A step of one code settles
to half a step in 2.0 to 2.7 ns, but the carry step from 31 to 32, where every bit of the DAC
turns, takes 8.1 to 10.2 ns, longer than the 8 ns core clock. The logic therefore moves Vref at
most one code every two core clocks (16 ns), and a scan point counts errors only after its
settle of 20 clocks. Every deck read every bit at every crossing. The slow and cold run reports
its 63 to 36 jump as not settled within its 16 ns window, which signoff lists as a measure that
found nothing.


Lane
----

The lane bench simulates line A end to end on transistors, with line B beside it in the coupled
channel. Line A's transmitter with its clock path and its receiver with both interpolators and
the deserializer hold about 3,100 transistors, besides the ladders of the data channel and the
two forwarded clock channels. Line B is driven by bench sources, which carry the same pad loads
and are timed from the block figures measured at the corner. The logic's training runs around
the model of the corner's block figures, and the lane then runs at the codes it finds. At every
corner the trained run is two whole PRBS7 periods, 64 bits apart, 175 simulated bits each with
its own start-up, so 286, 256 and 272 bits are compared at typical, slow and fast. The code-0
run (typical only) simulated 168 bits with line A ending in its receiver's pad load alone
(termination, pad protection, preamp and samplers, Vref at the DAC's measured level), because
only the pad is read.

Line B starts at the same offset as line A in every segment, so a bit seen twice comes with the
same line-B mode sequence both times and adds no new pattern. The lane bench therefore prints
``bits_checked_distinct``, the distinct bits of the period among those compared, beside the
count. In the release run of 61d8e11 all 127 bits of the period were among those compared at
every corner. Before commit 29fafd4 the trained run at typical and fast was three windows of 88 bits
(309 and 288 bits compared in the CI run of 83f6d33), and at slow the same two periods.

In ``make check`` the benches' ngspice runs queue for seven simulator slots, first come first
served (``benches/slots.py``, ``ODICIJ_SLOTS=7``, slot files in ``build/slots``), while the
slice's sign-off still starts every run at once. With some 70 processes on 8 cores each run
cost far more CPU than alone (the typical lane bench 6,288 CPU s in the CI run of 83f6d33), and
ngspice's own count, which holds every wait for a core, read three to four times the benches' own
CPU. Now that runs no longer exceed the cores, the two agree closely again. In the release run
of 61d8e11 the lane bench took 3,898, 3,028 and 3,493 CPU s at typical, slow and fast and the
``model`` bench 872, 824 and 912. By ngspice's count the block figures took 927, 899 and 987 CPU s
in the lane bench and 938, 875 and 981 in the ``model`` bench, the two trained segments 1,220
and 1,249 CPU s at typical, 1,128 and 1,149 at slow, and 1,328 and 1,337 at fast, and the code-0
run 733. That is 7.1, 6.5 and 7.6 CPU s a simulated bit of the trained lane. The slice's benches
started their first runs at 20:33 UTC, and the typical, slow and fast lanes ended at 21:08,
21:09 and 21:13, about 35, 35.5 and 40 minutes in. With gear at a 20 ps ceiling, in the CI run of
e8dd953, the lane bench had taken 2,511, 1,542 and 2,539 CPU s and the lanes had ended about 17
to 23.5 minutes in.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 19

   * - Figure
     - typical
     - slow
     - fast
     - Limit
   * - Receiver-pad eye height at the centre (best phase)
     - 290 mV (310 mV)
     - 269 mV (283 mV)
     - 301 mV (323 mV)
     - ≥ 150 mV at slow
   * - Crossing spread at the RX pad, trained
     - 9.0 ps (even -4.5, static 2.5, odd -6.6 ps)
     - 20.5 ps
     - 10.1 ps
     -
   * - Crossing spread at the RX pad, code 0
     - 57.8 ps (even 26.1, static 8.2, odd -31.8 ps)
     -
     -
     -
   * - Trained codes DC / PC / VC
     - 4 / 52 / 38
     - 2 / 55 / 39
     - 5 / 17 / 39
     -
   * - Data samplers' instant from the centre of their own eye at the sampler input, bits after
       VREF settled, transistors (model)
     - -4 to +1 ps (+3 to +8 ps)
     - -16 to -8 ps (-7 to -2 ps)
     - +1 to +3 ps (+5 to +8 ps)
     -
   * - Sampling instant, transistors against the model, worst of both samplers and segments
     - 11.7 ps
     - 14.7 ps
     - 6.9 ps
     - ≤ 31 ps (project row)
   * - Model eye against transistors at the sampler input, bits after VREF settled, width /
       height error (printed only)
     - 2.8 % / 34 %
     - 3.4 % / 36 %
     - 0.6 % / 37 %
     -
   * - Line A's static TX edges against line B's placement, worse of rise and fall
     - +2.7 ps
     - +6.3 ps
     - +1.7 ps
     - within 10 ps (lane bench)
   * - Whole eye width at 1e-12 at the sampler input (model, estimate)
     - 0.78 UI
     - 0.77 UI
     - 0.77 UI
     -

Every figure is from the ``lane`` bench in the release run of 61d8e11, extracted, with the model
on the same bits where a row says so. The trained codes come from the logic's training on the model in the same
run. The crossing spread is the distance between the earliest and the latest centre of the three
crossing clusters (even, static and odd) at the receiver pad. VREF rises from zero at the start
of each window, so the sampler-input rows fold only the bits sent after it settled, from bit 24
to 26 at typical, 36 to 38 at slow and 14 to 23 at fast (``sampling_first_bit``), of the 143, 128
and 136 bits compared in a window.

The sampling rows place each data sampler (on CLK and on CLKB) in the eye that it sees at its
input, PRE_P minus PRE_N, for the bits of its own slot parity. The instant is the clock pin's
rising edge plus the sampler's measured aperture, and the eye spans from the latest crossing
into such a bit to the earliest crossing out of one. The model's figure is the same measurement
on the model's sampler-input waveform of the same bits at the same codes. The logic's bang-bang
loop centres the edge sampler on the median crossing, which is not the middle of the opening,
so the trained data sampler sits up to 16 ps from the middle of its eye in the release run of
61d8e11, and the timing margin is charged with that. At the sampler input the model's linear preamp gain overstates the eye
height by about a third, since the preamp limits on the lane's swing. No row reads that height.

.. list-table::
   :header-rows: 1

   * - typical
     - slow
     - fast
   * - .. image:: plots/pad_eye_typical.png
     - .. image:: plots/pad_eye_slow.png
     - .. image:: plots/pad_eye_fast.png

The pad eyes are from the lane bench in the CI run of 0e9bfe0 (extracted ``tx_cij_clock``,
trained codes, 286, 256 and 272 bits compared), and the release run of 61d8e11 drew the same
plots. Every run of the lane bench leaves ``pad_eye.png`` in its run
folder, and ``make plots CORNER=C`` copies one into ``doc/plots/``.
