Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that went in.

Channel
-------

Mode delay sensitive to the strip-thickness correction
   With the closed-form coupled-microstrip formulas and their thickness corrections, the
   even-to-odd mode delay came out anywhere from 44 to 62 ps depending on the correction used,
   and the first board choice (110 um dielectric) gave 103 and 62 ohm mode impedances. The
   closed forms miss the air field between the walls of 17.5 um strips. The L and C matrices now
   come from a finite-difference field solution of the cross-section, and the board was chosen
   again (50 um dielectric), which also brought the mode impedances to 60 and 47 ohm.

Mode delay read 70 ps instead of 59 ps
   The first bench took the group delay from a 1 % frequency step around 1 GHz. A 2 to 3 % end
   mismatch puts a ripple on the group delay that moved the figure by 11 ps. The bench now
   averages the group delay over 0.25 to 1.75 GHz, about two ripple periods, and agrees with the
   model within 0.5 ps.

Negative mutual capacitance on the clock pair
   The closed forms gave an odd-mode capacitance below the even-mode one for the loosely coupled
   clock pair, which no passive ladder can carry. The field solution removed it. A negative
   mutual dielectric-loss part that remains is folded into the plain mutual capacitor.

Pulse peak time ill-conditioned
   The received pulse has a flat top, so its peak time moved 52 ps while the peak values agreed
   within 0.4 %. The test of the ladder against the FFT of S21 now times the pulse at its
   half-height crossings.

Measurements
------------

Lag search by raw error count
   Choosing the lag with the fewest mismatches favoured a short overlap far from the true lag.
   The search now ranks lags by error ratio over a minimum overlap.

PRBS period aliasing
   A sent stream of whole PRBS7 periods matches equally well one period away. The search keeps
   its lag range under 127 bits and prefers the longest overlap.

Benign gmin-stepping lines
   A strict scan of the ngspice log for "failed" also caught gmin-stepping notes that end in a
   good operating point. The log check takes an explicit list of allowed patterns from the bench
   instead of a looser scan.

Eye height definition
   On an RC channel the height at the best phase sits near the edge of the opening and is about
   40 mV above the height at the eye centre. Both are returned, and the lane reports the height
   at the centre of the opening.

Fixed read instant in the transmitter-path check deck
   At the slow crossings the block deck ``tx_cij_path`` passed 20 of 30 bits at code 9. Nothing
   in the circuit was wrong. The deck read every bit 620 ps after its slot started, but at code 9
   the odd edges leave 650 ps after the slot start at slow, so the odd bits were read before they
   arrived, and the edge search, which opened 100 ps into the slot, caught the previous slot's
   late odd edge. The deck now measures the edges first, taking them from 230 to 750 ps into
   the slot, and reads each bit in the middle of the window that every mode leaves open at that
   code. The first version of that change dropped the lines that form the mean delay of each
   mode, so the deck printed those figures empty, and an open-ended edge search let one wrong bit
   drag the read instant by a whole UI. The deck's own test (known edges, a wrong bit, a stuck
   output) found both. The first bounded search gave the measure its own from and to, and lost
   six odd edges at slow that lay inside the window (up to 690 ps after the slot start), so the
   window's end is now checked after the measure.

Pad delay table one clock from wrapping
   The lane's block figures took each pad edge of the delay deck as the first one after the
   buffered I edge. A transmit path longer than one clock plus the I buffer would then be read a
   clock short. On the schematic the slow odd path at code 9 reached the pad 1,315 ps after I_IN,
   117 ps inside the wrap. The drawn block, extracted, took it to 1,449 ps, and the slow lane's
   first run read that edge a clock short (437 ps). Each pad edge is now taken
   within a clock after its own CLKT edge, and the delay deck runs one clock past its last window
   so that window's pad edges are simulated. A test with a path of 1.6 ns from I_IN covers it.

Transmitter-path deck's edge search too early for the drawn block
   Run again at the crossings on the extracted ``tx_cij_clock``, the ``tx_cij_path`` deck read 20
   and 17 of 30 bits at code 9 at the two slow crossings, with five odd edges missing. The odd
   DOUT edges now leave up to 840 ps after their slot start at slow, past the deck's search window
   of 230 to 750 ps, and the previous slot's odd edge lands 340 ps into the next slot, inside it,
   so the deck read neighbouring edges and set its read instant from them. Later codes now search
   from 100 ps before code 0's mean even edge to 420 ps after it, a window that follows the
   corner, and a test with the slow figures (even 655, static 745, odd 840 ps) covers it.

TX clocks, 8:2 tree and RX 1:4
------------------------------

Kit flip-flop too slow for DE and DO
   The kit's sg13g2_dfrbp flops take 180 to 190 ps from clock to Q into 15 fF, which misses the
   window that the 2:1 stage expects after QB rises. The 8:2 retiming now uses our own
   master-slave flop with pass gates, clocked by QB with Q as its complement, and DE and DO change
   99 to 110 ps after QB rises.

I and IB crossing skew
   The delay block's 20 fF sits on I only, so I crossed 4 to 7 ps late, and the pass-gate leg of
   the split was slower than the inverter leg. The pass gate was widened, the drivers' P/N ratio
   set to 2.1, and a 20 fF cap_cmim dummy placed on IB. The skews are now below 3 ps.

Clock buffer power too high
   The first sizes drew 1.25 mW in the buffer alone. Scaled-down drivers give 1.01 mW with the
   skews still within 5 ps.

Deserializer power over its share
   With 21 kit flops at 1 GHz each flop switched its own clock inverters, and the block drew
   1.23 mW. One shared complementary clock pair and light pass-gate flops bring it to 0.81 mW.

Control-language traps in the check decks
   ``let bit = level > 0.6`` is read as output redirection in ngspice, so the decks use ``gt``
   and ``lt``. A low level reads about -1 mV, so the marker of a failed measure was moved from
   -1 to -10. A 1 ps step ceiling cost six times the CPU time of a 5 ps ceiling for the same
   figures.

I input stage loaded by the wider predrivers
   The I driver went four times wider for the six-times-wider delay block. With the predrivers
   three times wider, their gates sat on the input stage through the split's pass gate, I came
   437 ps after I_IN instead of 299 ps and Q only 118 ps after I, and the 8:2 tree read 32 of 48
   bits. An input stage and split 1.5 times wider with predrivers twice as wide give 305 ps and
   251 ps. The IB dummy, three inverters of the loaded-stage size, first had an unloaded output
   that swung far faster than the CLKD nodes, so its Miller charge differed and I and IB crossed
   6.9 ps apart. A gate load on the dummy output brought that to 4.4 ps.

8:2 tree lost bits at slow
   With the hand-written flops in place, the tree read 28 of 48 DE and DO bits at slow and all
   48 at typical and fast. The 4:1 selects came straight from CK500 and CK250, which move about
   470 ps after I at slow, and with the select inverters and two pass gates the mux outputs
   settled only about 45 ps before QB rose. The selects are now retimed on QB: one more flop
   holds CK500, and the CK250 select comes from the load flop, which already holds CK250 retimed
   on QB. The selects then move just after the QB edge that took the old bit, and the mux
   inputs are reordered because the retimed count lags by one slot. The block deck tx_clock_path
   reads 48 of 48 at slow, typical and fast, with DE and DO changing 133 to 153 ps after QB at
   slow. The tree grew from 212 to 228 transistors.

Driver, pads and RX front end
-----------------------------

Driver edges too fast
   The first predriver gave 21 to 31 ps pad edges, sharper than the channel needs and costly in
   supply noise. The last predriver inverter was cut to 3/8.5 um, which gives about 51 ps edges
   with rise and fall matched within 1 ps.

Bias core in triode
   With 4/1 um PMOS mirrors the bias core sat 0.27 V below VDD and left its NMOS in triode. The
   mirrors were widened to 8/0.5 um and the rppd trimmed for 100 uA.

Wide single-finger mirrors carry too much current
   At l = 0.5 um a single NMOS finger does not scale with width: at NBIAS 8 um carries 222 uA
   instead of 200 uA, and 16 um 503 uA. Mirrors of NBIAS now use 4 um fingers, so the preamp tail
   carries exactly five times the reference.

Sampler stuck on its last decision
   The NAND latch loaded the two StrongARM outputs differently depending on its state, so the
   sampler kept its previous answer at 10 mV inputs. Equal inverters now buffer both outputs, and
   a push-pull SR latch with weak keepers holds the result.

Preamp bandwidth lost through VREF
   VREF was no AC ground, so the preamp's bandwidth fell to 1.6 GHz. A 0.34 pF cap_cmim now sits
   at the DAC output, the loads were cut to 1.0 kohm and the tail raised to 500 uA, which gives
   2.0 GHz with four sampler inputs as load.

Bit checker passed a wrong pattern
   In the ngspice control language ``!=`` is silently false. A known-answer run with a pattern
   shifted by one bit exposed it. The checker uses ``<>`` and counts a failed read as an error,
   and the shifted pattern now gives 15 errors in 34 bits.

Gain read at the wrong bias
   The AC source's default DC value of 0 put the preamp's operating point off, and the gain read
   -38 dB. The source now has an explicit DC value.

Unresolved sampler decisions read as answers
   The first threshold search of the sampler bench read Q 200 ps after the data edge, where a
   decision within a fraction of a mV of the threshold had reached only 0.02 to 0.2 V of
   differential output. The search now reads Q just before reset, 350 to 400 ps after the edge.

Sampler thresholds follow the previous decision
   After a decision 4, 12 or 40 mV away, or on a slow ramp, the sampler's thresholds from below
   and from above moved by up to about 2 mV, and the hysteresis changed sign (typical, schematic:
   +2.7 mV on the ramp, -1.7 mV after a decision 12 mV away). Their mean moved by about 1 mV at
   most, so the offset is that mean, and the printed hysteresis belongs to the bench's stimulus.
   A 25 ps time-step ceiling also moved the thresholds by up to 1.1 mV, while 5, 7 and 10 ps
   agreed within 0.03 mV, so the search keeps the 10 ps ceiling.

Compensation clock and 2:1 stage
--------------------------------

Spread did not grow with unit size
   The first unit switches (0.3 um) had an RC near 35 ps, close to the edge time, so larger units
   added little delay. The switches were widened to 0.5 um.

Rising and falling steps up to 2:1 apart
   Even with NMOS and PMOS units together, the slow loaded edge meets the threshold of the mux leg,
   so both steps depend on the P/N ratios of the loaded stage and of the leg. A loaded stage of
   1.45/3.4 um brings the mismatch to 4 % at code 9.

CLKT duty error and CLKT/CLKTB skew
   Rise and fall insertion differed by 17 ps and CLKTB lagged CLKT by 12 ps, so DOUT bit widths
   varied by about 14 ps. The mux output stages were resized and DOUT rise and fall balanced with
   the output NMOS of the 2:1 stage, which leaves a duty error of 6 ps.

Late select switch-over at code 9
   TAP came from a small inverter loaded by three selects and the flop clocks. With the slow tail
   of the odd node it crossed about 200 ps after CLKD_O, so SEL moved while the even copy was
   already switching, and the delay bench counted two wrong edges. The small tap inverter now
   drives one strong inverter (TAPB), which feeds the selects and the flop clocks.

Longer channel for mismatch broke the timing
   Trying to cut the code-0 mismatch spread, a loaded stage at L = 0.26 um with three times the
   width and doubled mux legs lowered the rms spread from 3.7 to 2.0 ps in a 10-seed test of the
   block alone. Retuned into the whole bench it cut the code-9 spread to 131 ps, moved rise and
   fall insertion 11 ps apart and gave six wrong edges, so it was not kept. The mismatch row
   stays open.

Delay bench window too short at slow
   At slow the odd copy's rising CLKT edge lands near 9.4 ns from code 4 on, after the end of
   the bench's transient, so a measure failed and every delay row gave no value. The transient
   now runs to 9.9 ns. The slow corner then showed the real fault, a lost odd-slot edge, which
   stays open in the pending list.

Select too slow for the wide mux legs
   With the mux legs six times wider, each select line carried about 50 fF of enable gates. A
   multiplexer of the two captured modes ahead of the legs (first a standard-cell mux2, then pass
   gates and an inverter), followed by the SELB inverter inside the mux, took five stages after
   the tap. At code 9 at the slow corner the enables moved while the first rising copies passed,
   so the even rising delay grew by up to 70 ps over the codes and the changing-mode pattern gave
   five or six wrong edges. The NMOS enables now follow the falling-slot mode only while TAPB is
   low and the PMOS enables the rising-slot mode only while it is high, each one NOR or NAND
   after TAPB, and a weak keeper holds Y between an edge and the next switch-over. The even delay
   is now flat over the codes at every corner and no wrong edge is left.

Rising spread short after widening
   Scaling every path device by six with the first cut's P/N left the rising code-9 spread at
   118 ps against 137 ps falling (15 % apart) at typical, because the tap inverter and the wires
   did not scale with the nodes. A stiffer I source (10 ohm for 50 ohm) changed nothing, so the
   I node was not the cause. The loaded stage's PMOS went from 20.4 to 22.8 um against 8.7 um,
   and the units from 3.6 to 4.8 um to win back the spread.

Odd step fell at high codes
   With 4.8 um units on 3 um switches, the unit RC came near the edge time and the odd step fell
   from 17 to 6 ps between codes 2 and 9 at typical. Wider switches (4 um, then 4.5 um) brought
   the step back to 8 ps or more at typical and fast.

Odd falling edge saturates at slow
   At slow the odd copy at code 9 does not settle within half a clock: CLKD_O starts its rise
   from above ground because its fall through the loaded stage's NMOS has not finished. The
   falling spread stops growing from code 6 on (odd falling delay steps of 9.4, 5.1, 1.9 and
   0.1 ps), the least step of the spread is 0.33 ps and the falling spread sits 18 % below the
   rising one. A stronger loaded-stage NMOS (10.5 um) cured the falling edge but cut the rising
   spread to 100 ps at typical and 86 ps at slow, more NMOS unit halves with a 9.4 um NMOS left
   31 % at typical, and 6 um switches gave 0.8 % at typical but 29 % at slow. The crossed corners
   tie it to temperature: ss at 1.14 V and -40 C is clean (157 ps, 1.4 %), while ff at 1.14 V and
   125 C gives 37 % and a least step of -0.29 ps. Each path now has two equal loaded stages in
   series with the units split evenly over their two nodes, and a small inverter into the mux leg.
   Each node carries half the load and settles within half a clock, and since one node falls
   while the other rises, every CLKT edge sees one NMOS-driven and one PMOS-driven loaded edge,
   so the rising and falling spreads match whatever the P/N balance (0.04 % at typical, 1.8 % at
   slow, 3.8 % at ff, 1.14 V and 125 C on the schematic, least step 12.6, 17.4 and 13.0 ps).

Spread nearly doubled with two loaded stages
   With the units split over two nodes at their old size, the code-9 spread rose from 139 to
   259 ps at typical, because the slow first node also delays the switching of the second stage.
   The unit capacitors went from 2.4 to 1.4 um (189 ps) and then to 0.8 um for each half unit
   (135 ps at typical, 184 ps at slow, 101 ps at fast). The switches stayed at 2.25 um, so the
   unit RC fell and the steps stay even up to code 9.

Code-0 spread under mismatch barely moved by longer PMOS
   The kit's mismatch model gives each device instance a channel length error of 2 nm sigma
   whatever its width, and at L = 0.13 um an lv PMOS moves its current by 2.2 % for 2 nm
   against 0.3 % for an NMOS. Lengthening one device by 2 nm moved the even path's CLKT delay by
   1.0 to 1.3 ps for each PMOS in the path (both loaded stages, the output inverter, both
   devices of the mux leg) and by about 0.1 ps for each NMOS. The second loaded stage, the output
   inverter and the mux legs' PMOS then went to L = 0.18 um (1 % for 2 nm) with 1.46 times the
   width. On the same 16 seeds at typical the code-0 spread went from 0.81 to 5.92 ps (rms 3.10)
   to 0.63 to 5.36 ps (rms 3.00), still one sample over 5 ps, while the insertion rose from 242
   to 295 ps and the power from 4.2 to 4.8 mW. That change was not kept. The first stage's PMOS
   was left at 0.13 um because a longer one loads I, and that PMOS alone gives 1.0 to 1.2 ps.

   On the drawn and extracted block the same 16 seeds give 0.04 to 4.76 ps (sigma 1.27 ps), all
   under 5 ps. The extraction makes every finger of a wide device a device of its own, each with
   its own draw of that 2 nm, which we take to be the main cause; the schematic counted a
   four-finger PMOS as one instance with one draw.

Wrong edges from a rounding error
   The changing-mode check counted CLKT crossings as mean times length, which can miss 8 by a
   rounding error, and the ceiling of half of it then counted one wrong edge for each segment.
   Two wrong edges showed up at typical and slow with no edge off its copy and exactly eight
   crossings at every level in the waveform. The crossing count is now rounded.

Code-0 spread from the code pins
   The odd and static unit switches took their gates straight from the code pins and from
   minimum-size complement inverters, so the gates followed the swing of their path through the
   overlap capacitance, while the even path's dummy switches sit on the rails. The odd path ran
   2.3 ps ahead of the even one at code 0 with no mismatch at all, and two of the 16 mismatch
   samples went over 5 ps (5.3 and 5.5 ps). Both code polarities are now buffered inside the block
   by 2/4 um inverters, which left 0.46 ps at typical and also keeps the spreads independent of
   whatever drives the code pins.

Even and odd slots cannot be neighbours
   The first plan for a shorter delay bench held an even rising edge and an odd falling edge in
   the same cycle. After an even transition both lines are equal and after an odd one they
   differ, so an odd slot can never follow an even one directly. Every code now runs three
   cycles (modes EE, SO and OS by rising and falling slot).

First measured cycle late at slow
   With two start-up cycles the code-0 even rising edge read 4 to 6 ps late at slow, and the
   code-0 spread 6.0 ps, because the cycle before it still ran on the select flops' power-up
   state. A third start-up cycle brought the spread to 2.7 ps.

Drawn compensation clock
------------------------

Gate pads and taps failed the kit's DRC
   The first drawing of ``tx_cij_clock`` failed three rules. The Metal1 pad over each gate
   contact was 0.29 by 0.29 um, under the 0.09 um2 least area (M1.d), and is now 0.33 um tall.
   The well tap PCell draws its own buried layer, which met the layer that the deck derives from
   the row's NWell in slivers under 1 um (NBL.a), so the script copies the tap without it. With
   the PMOS packed 0.4 um apart their pSD layers left gaps under 0.31 um (pSD.b), so each run of
   PMOS between two taps now has one pSD box, and taps keep 0.7 um from devices.

Wire loads ten to seventy times the estimates
   The first extraction, with 18 units a row and every global net's spine side by side at the
   track pitch, gave 153 fF on E1, 421 fF on the mux node Y and about 180 fF on each enable,
   where the schematic had carried 3 to 6 fF of estimated wire. Most of it was coupling between
   neighbouring Metal4 spines and between long parallel tracks. The script now puts six units in
   a row with the NMOS and PMOS unit rows sharing one channel, keeps spines two tracks apart,
   runs the loaded nodes, CLKD, TAP, Y and the flop clocks between empty tracks, and places each
   shared circuit over the legs that it drives. E1 came down to about 70 fF, Y to 110 fF and the
   enables to 36 to 45 fF.

Hand-drawn select flops failed once extracted
   With the extracted block in the delay bench, CLKT never switched: the enables stayed off. The
   transmission-gate select flops, drawn from PCells like the rest, carried about 20 fF on every
   inner node, which their 0.3 um devices could not drive, and the flop clocks (TAPD, TAPDB, 70 fF
   each from inv_2-sized inverters) overlapped by some 200 ps. The flops are now the kit's
   ``sg13g2_dfrbp_1`` with the reset held off, drawn from the kit's cell layout, and the two
   flop-clock inverters are four times the inv_2 sizes.

Code-9 spread fell to 79 ps at fast
   Extracted, the code-9 spread at fast was 78.7 ps against at least 90. About 32 fF of each
   loaded node couples to the unit nodes through the switch stripes and straps, so an off unit
   still loads the node a little and an on unit adds less than before. Moving that coupling to
   ground in a test copy of the netlist gave 88.8 ps, so that coupling took about 10 ps. The rest
   was not traced to a single cause. The unit capacitors went from 0.8 to 1.05 um wide, which gives
   95.5 ps at fast, 130.9 ps at typical and 163.7 ps at slow.

Mux node short of the rail between edges
   The delay bench then counted one wrong edge at every corner: at code 2 the edge after a change
   of copy sat 2.7 ps (fast) to 7.4 ps (slow) off its copy, more than 30 % of the gap between
   copies. Extracted, Y carries some 110 fF of wire and takes about 200 ps to swing at slow. The
   enables switched one gate after TAPB, so the last copy's leg was released before Y had
   reached the rail, and the next edge started from a level that depended on which copy had
   driven it. A keeper of 1 and 2 um (it was 0.3 um at L 0.26 um) alone did not mend slow. Each
   enable now turns on from TAPB and lets go from TAPBD, two inverters later, through an
   AOI and an OAI gate in place of the NOR and NAND, and no corner has a wrong edge.

Forwarded clock and interpolator
--------------------------------

Interpolator bench far too slow with standard cells
   With kit flops and gates in the code path (about 1100 transistors) the interpolator bench ran
   at about 7 CPU seconds a simulated ns. Hand-written transmission-gate flops and static gates
   (about 490 transistors) bring it to about 2 s a ns.

S-shaped phase curve from fast edges
   With 54 fF on each summing node the interpolator's steps ranged from 0.1 to 18 degrees, INL was
   20 degrees and one step was negative. A 200 fF cap_cmim on each summing node slows the edges
   so the I/Q mix stays near linear, and INL fell to about 11 degrees.

Decoder slower than one clock
   A three-level XOR ripple of small gates took about 1 ns, so the flop bank sampled a hazard and
   unit 8 went wrong at codes 8, 24 and 56. A two-level XOR tree with doubled gates and a flop bank
   between the XOR and the thermometer decoder fixed it.

Clock receiver tail starved
   With the input common mode at 0.9 V and a 12 um pair, the tail sat at 0.26 V, and the swing
   after the channel was 313 mV. The receiver is now AC-coupled with its gates biased at 1.0 V, the
   pair widened to 16 um and the loads set to 800 ohm, which gives 484 mV.

First unit into an idle pair moved the phase late
   A pair with no current has a floating tail, so its first unit responds late and the step came
   out 1.5 degrees. A keep-alive unit on each pair (the two signs cancel) raised the least step to
   2.95 degrees and cut INL to 7.7 degrees.

CLK and CLKB skew of 9 to 10 ps
   The mirror-loaded CML-to-CMOS amplifiers rise faster than they fall. Cross-coupling the
   inverter chains at full strength on the first stage and half strength on the second brought the
   skew to 2.5 ps.

Edge counts on the window ends
   CLKB rising edges fell exactly on the ends of the counting windows and gave a false count of
   five glitch edges. The bench now counts CLKB falling edges, which sit mid-window.

Sign lines tied to the clock sources in the clock path deck
   When the interpolator's lines became ports, the deck named its SI and SQ line nodes si and
   sq, which were already the I and Q source nodes of the transmitter's clock drivers. The
   1 kohm line resistors loaded the clock sources and CLK stopped for several ns at a time, so a
   latency measure failed. The lines now sit on nodes of their own (li, lq).

Sign switches lag the unit switches
   Each sign line drives about 40 fF of switch gate through two inverters, so inside the block
   the sign switches move 65 to 130 ps after their line at slow, while a unit's Q switch follows
   its line directly. A bench skew of 40 or 80 ps with the sign line first still switched the
   unit first, so the sign-first order was never exercised. The bench now also skews the lines
   by 200 ps. Either order leaves the mixed state one step beyond the old code, and the largest
   single-period phase move, from that state to the new code, is about two steps.

Lane bench
----------

Falling pad edges referred to the wrong clock edge
   Line B's bench source is shifted by the pad delay of line A's edges, measured against I_IN.
   With the real clock buffer the delay from I_IN to I is about 250 ps, so rounding to the
   nearest half UI referred falling edges to the wrong I_IN edge and the search run failed. Each
   pad edge is now referred to the I_IN edge that caused it.

Behavioural stand-ins shorted to their ports
   The digital nodes inside the bring-up stand-ins had the same names as their ports, and ngspice
   names are case-insensitive, so ports were shorted to digital nodes. The inner nodes were
   renamed. The stand-ins serve bring-up only and are never in a sign-off run.

Stale select read as the code-9 spread
   The lane's own delay measurement read CLKT in the first cycle after ME and MO changed, while
   the select flops follow one cycle later. It read a 50 ps spread at code 9 and picked code 9.
   It now holds each mode for 3 ns and takes the last edge of the window.

Pad levels taken through the start-up
   After a start from zero the pad's mid-level was taken over the whole waveform, including the
   0 V start, which skewed line B's source. Levels are now taken after start-up.

Interpolator phase read before the clock path settled
   The first code of each interpolator walk read up to 59 ps off, because the forwarded-clock
   path drifts for some ns after power-up. Each walk now starts with three codes that are not
   read.

Operating point of the whole lane
   The lane's operating point fails under KLU and takes minutes of source stepping without it.
   Every lane deck now starts from zero with the supplies ramping (uic), and the clock
   receivers' AC coupling settles well before the receiver leaves reset.

Lane far slower than planned
   With a 5 ps step ceiling the transistor lane cost about 12 CPU seconds a simulated bit,
   against the one second that the plan assumed, so one corner of the lane would have run for
   about two hours. Device evaluation takes 85 % of the time, and the two interpolators with their
   retimed code path hold about half of the transistors. The step ceiling is now 20 ps, where the
   truncation-error control sets the step on every edge, KLU solves the decks that start from
   initial conditions, and independent decks run side by side. That gives about 6 CPU seconds a
   bit. Block figures moved by up to 4 ps against the 5 ps ceiling (clock latency 504 against
   500 ps, CLKT insertion 259 against 263 ps). The 20 ps ceiling did not converge the lane's
   timing, and the lane is back at 5 ps with trap ("Timing read at a step that moved it").

Interpolator clocks late and drifting in the latency deck
   From a ramped start the interpolated clocks came up 12.6 ns in, and 5 ns in from an operating
   point, then drifted about 60 ps over 8 ns, not alike at every code. The deck now starts from
   its operating point, a fifth interpolator held at code 0 takes the drift out, and four steps of
   each walk are not read.

False steps at the joins of interpolator walks
   Walks that began one step before a quadrant boundary read 11 to 12° steps at 31/32 and 47/48.
   Walks now run from mid-quadrant to mid-quadrant.

Interpolator phase settles slowly after a line step
   A line step moves the interpolated phase with a time constant near 1 ns, so readings 1 to 2 ns
   after a step lag by a few ps. The deck reads late enough and says so.

Interpolator latency read with five interpolators on one receiver pair
   The latency deck hung a reference and four walking interpolators on one receiver pair, where
   the lane has two on each pair. Code 0 read 571 ps against 467 ps with one interpolator, and
   the walks left 20 to 31 ps steps at their joins against a median step of 15 ps. The receivers
   now see what they see in the lane. A clock deck replays the buffered I and Q of the
   transmitter deck into the clock drivers, the two clock channels and one RX clock path loaded
   as in ``rx_slice`` (two receivers, the data and edge interpolators with their four samplers,
   the deserializer's clock input), with ESD and pad shunt at all eight clock pads. The
   interpolator deck then replays the four RX clock pads into one such path and walks the data
   interpolator through every code with the edge interpolator 16 codes ahead. A line step
   settles within a clock; the slow drift after start-up came from NBIAS and from the receivers'
   coupling capacitors, so the first code is held for 12 ns and read again at the end of the walk.

Forwarded clock timed with a light I buffer
   The latency deck drove the clock drivers from a clock buffer with none of the transmitter's
   load on I and Q, so I came 26 ps early and the forwarded clock's delay with it. The clock deck
   now replays the buffered clocks of the whole transmitter.

Channel arrivals 6 to 19 ps late
   At the lane's 20 ps step ceiling the channel deck's arrivals came 6 to 19 ps after the
   frequency response of the same ladder, which moved the model's eye centre by some 18 ps. The
   deck now runs its first 2 ns at a 1 ps ceiling and takes its end level from a second, coarse
   run 12 ns long, as the model's step tables do; it agrees within 0.7 ps.

Pad delays of one edge direction for each slot parity
   The delay deck held DE high and DO low, so even slots only rose and odd slots only fell. Each
   code now runs a sixteen-slot pattern of bits and slot modes that gives every mode both edge
   directions in both parities.

Even-slot rising edges late after a new even bit at slow
   At slow, code 0, an even-slot rising pad edge whose bit two slots back was 0 landed 18 ps
   later than one after alternating bits (``tx_2to1_history`` block deck, 2026-12-21, extracted
   ``tx_cij_clock`` and every other block from its schematic), while falling edges
   and odd slots moved by less than 1 ps. The even bit has the low phase of CLKT, 500 ps, to get
   from the capture flop through the even latch to EB. The latch was a kit ``dllrq_1`` on CKL,
   which falls 129 ps after CLKT through the two local clock inverters, and its gate-to-output
   path through the cell's own clock inverters and reset gate took 250 ps falling and 320 ps
   rising. LE thus rose only 35 ps before the next CLKT edge and EB 29 ps after it, so the pad
   edge followed EB rather than CLKT. A falling LE still led by 103 ps and the odd path's last
   latch by 145 ps, which is why only rising even edges showed it. The delay table reads edges
   after alternating bits only, so the model did not see this delay.

   The even latch is now a ``dlhq_1`` without reset, gated by CKLB, one inverter earlier than CKL.
   LE now leads CLKT by 144 ps at slow, 233 ps at typical and 310 ps at fast, and the largest
   difference between edges after a new and a held bit, of any parity and direction, is 1.1, 0.3
   and 1.6 ps (18.2, 0.3 and 1.6 ps before). The new latch has two transistors fewer, 166 in the
   stage. CKLB now carries that latch, so CKL rises later and the odd path's margin at slow fell
   from 145 to 133 ps. At slow the transmitter deck's correction for even rising edges fell from
   31.5 to 19.6 ps, in line with the other edges (17 to 23 ps). Training on the model gives the
   same codes as before, DC 3, PC 56 and VC 39 at slow with a timing margin of 0.780 UI against
   0.778, and at typical and fast the codes of the last CI run.

Timing read at a step that moved it
   The lane and the decks whose figures the model reads ran with gear and a 20 ps step ceiling.
   The first trained window at typical of a corner run of 7470a6c (2026-12-22, extracted
   ``tx_cij_clock``, DC 4, PC 51, VC 39, 135 simulated bits) was rerun with nothing changed but
   the integration method and the ceiling, and its crossings after 25 ns were matched edge by
   edge. Against gear at 2 ps, gear at 20 ps read the RX pad 17.0 ps late (TX pad 7.5, preamp
   output 13.7, data clock 10.1 ps), gear at 4 ps 1.7 ps late, and trap at 20, 10 and 5 ps 10.7,
   3.0 and 0.3 ps late. The lag grows from the TX pad to the RX pad, along the channel ladder,
   whose sections are some 12 ps each. Trap at 5 ps against trap at 2.5 ps (the run at half the setting) moved no
   crossing of the TX pad, RX pad, preamp output or data clock by more than 1.0 ps (RX pad, mean
   0.7 ps), no cluster centre at the RX pad against its own edge reference by more than 0.22 ps,
   and neither data sampler's instant against the eye at its input by more than 0.07 ps; trap
   from 10 to 5 ps still moved the RX pad by up to 4.3 ps. The window took 976 CPU s at trap
   5 ps, 1,934 at 2.5 ps and 784 at gear 20 ps, and the supply currents agreed within 0.1 %.
   The lane's trained and code-zero runs and every block deck now run with trap at a 5 ps
   ceiling (``benches/runner.py``); the channel deck keeps its 1 ps ceiling over the edges.
   Read again at that setting, the block figures cost about 1,050 CPU s a corner against some
   460 to 690 before, in corner runs of aec5a6a (2026-12-22, typical and fast, schematic with
   the extracted ``tx_cij_clock``). The row benches keep their own ceilings, and each was
   halved once at typical on 0e9bfe0 (2026-12-22): ``delay`` from 20 to 10 ps moved the code-0
   spread from 0.472 to 0.419 ps, the code-9 spread from 130.93 to 131.84 ps, the least code
   step from 12.86 to 13.12 ps and the worst of 16 mismatch samples from 4.76 to 4.80 ps (row
   at most 5, schematic with the extracted ``tx_cij_clock``); ``interp`` from 20 to 10 ps moved
   the least step from 3.06 to 3.42° and the INL from 7.65 to 7.17° (rows at least 1° and at
   most 16°, schematic); the drawn block's ``cij_code0`` from 10 to 5 ps moved its spread from
   0.405 to 0.410 ps (extracted). The sampler deck's 10 ps ceiling was shown before (I input
   stage loaded by the wider predrivers). No row moved by as much as its margin.

VREF rose through the first bits
   Each trained window started from zero, and the Vref DAC's 0.34 pF output capacitor charged
   through the ladder and its switch tree for about 20 ns (mean 0.944 V at 12 to 16 ns and
   0.975 V from about 24 ns on, typical), while the preamble ends at 13.5 ns. Some 20 bits a
   window were decided against a threshold 15 to 30 mV low and folded into the sampler-input
   eye and the sampling instants, whose eye edges are extremes. A node ``.ic`` on VREF at the
   DAC's measured level, tried in a corner run of aec5a6a (typical, 2026-12-22), left VREF
   rising from zero as before (0.18 V in the first 2 ns, 0.94 V at 12 to 14 ns); why the
   condition did not hold in a deck that starts with ``uic`` was not found, and it was taken
   out. The sampler-input eye and the sampling instants now fold only the bits
   sent after VREF has settled, found as in the scan points (its 4 ns average within half a DAC
   step of its mean over the run's second half). Every bit
   compared still counts, and the pad eye and crossing clusters, which take VREF's median as
   their threshold, fold every compared bit. On a synthetic start-up
   (``tests/test_lane_figures.py``) the bits before settling move a sampler's offset by over
   5 ps when folded and leave it unmoved when left out.

Line B's edges off by direction
   Line B's source offset was the mean of its rising and falling edges, so at slow its rising
   edges landed some 18 ps late and its falling edges 18 ps early. Each direction now has its own
   offset, and line B's pad carries the capacitance that line A's driver puts on its own pad.

Vref table too slow
   Sixty-four operating points cost 52 CPU seconds. One DC sweep of a bench code source gives the
   same table within 0.2 µV in 3 s.

DE and DO matched to the wrong stream
   With a two-word stimulus a complemented stream lined up with four reads at a shifted place.
   Every slot must now line up, at exactly one place.

Control-language echo of a vector element
   ``echo $&gain[0]`` fails with "no such variable". The value goes into a scalar with ``let``
   first.

Training without the project's Python
   ``signoff sim`` run without the project venv on PATH made the training fail with a missing
   cocotb module. ``make lane`` and ``make check`` put the venv first.

Lane still over its CPU budget
   With the decoders out of the interpolators, the deserializer trimmed, lighter flops and line
   B's 8:2 tree replaced by bench sources, an iteration costs 29 ms against 45 ms in the first
   lane, about 10 µs for each transistor as before. The trained deck now takes 167 time points a
   ns against 108, at 3.75 iterations a point, so a simulated bit still costs about 9 CPU seconds
   at typical. This stays open against the budget of 6 (see ``signoff/pending``).

Model
-----

Interpolator latency read modulo one clock
   The latency table jumps by a clock between codes 31 and 32, so the model's sampling instants
   jumped back a clock there. The model unwraps the table.

Eye of even slots only
   The first statistical eye took only the even slots and read a 263 ps duty error as a 1.4 UI
   eye. Both slot parities are now folded together.

Forward clock delay estimated from parts
   The delay from I_IN to the receiver's clock pad, estimated from the blocks, was 145 ps off
   the 125 ps that the interpolator deck measures modulo one clock. The model takes the measured
   figure.

Model arrivals 14 to 20 ps early
   Against the channel deck run with a 20 ps step ceiling, the model's mode arrivals came early.
   The model's mode steps are shifted onto the deck's arrivals.

Far-end termination taken from the driver
   The model took the receiver's termination from the driver's high-state impedance, because the
   lane's block figures had no figure of ``rx_termination`` of its own. The block figures now
   sweep ``rx_termination`` alone by DC at the corner and record its resistance, which the model
   uses for the far end. It comes within 1 mohm of the driver's figure at every corner (50.24,
   55.65 and 45.39 ohm at typical, slow and fast), since both are the same rppd resistor, so the
   model eye moved by under 1e-5 UI, recomputed offline from the stored lane waveforms.

Forward-clock delay taken from a constant
   The block figures stored the forward-clock delay under ``clock`` and the model looked for it
   under ``interp``, found nothing and took 1,125 ps from the first lane without a word (measured
   1,147, 1,324 and 1,031 ps). On the lane's waveforms the trained sampler sat -26, +120 and
   -128 ps from the centre of its eye while the model reported 0.80 to 0.86 UI. Every clock-path
   figure is now required and the benches print where each came from.

Model eye at the pad, decisions at the preamp output
   The samplers decide on the preamp's output, whose crossings spread much more than the pad's
   at slow. The model now puts the front end into its step responses and takes the margin there.

Sampler instant 65 ps from the model's at slow
   The first lane run with the measured clock path placed the transistor sampler 101 to 114 ps
   before the centre of its eye at slow, where the model said 49 to 53 ps, so the two differed by
   up to 65 ps. The clock edges agreed within 6 ps. The eye itself came late: line A's pad edges
   39 ps after the model's, because the delay deck drives DE and DO from bench sources while the
   real 8:2 tree and 2:1 latches launch 9 to 31 ps later (the transmitter-path deck's
   ``tx.correction``, which placed only line B), and the preamp output another 15 ps, because the
   preamp limits on a pad edge of the lane's size and its small-signal group delay is shorter. The
   model now adds ``tx.correction`` to every pad delay of its parity and direction, and times the
   front end on a 300 mV pad edge (``preamp.step_delay``, 78 ps at slow against a group delay of
   53 ps). On the same waveforms and codes the difference fell to 30 ps.

Vref's ripple with the data left out (open)
   At the lower height edge of the margin scan, Vref code 23 at typical, the transistor lane
   counted 2 errors in 98 settled bits where the model expects 1e-5, both zeros read as ones
   after three or four ones (``make scan-points``, commit 91d9f76). VREF's mean on the lane is
   within 1 mV of the DAC's DC table, but it swings some 15 mV either side with the data, close
   to two DAC steps, and the model takes Vref at its DC level. The model does not carry the
   ripple yet, and the miss stands in ``signoff/pending`` (``vref_ripple``) until VREF is
   decoupled at the preamp or the model carries the ripple as measured.

Logic
-----

Icarus too slow with procedural loops
   Loops with local variables in the phase detector, the vote counters and the checker cost about
   13 ms of simulation a core clock. Rewritten as continuous assignments with ``$countones`` they
   cost about 5 ms.

Bench sample queue ran dry
   The model was kept only as far ahead as the bits sent, and no samples were fed during the last
   bus reads, so lanes repeated words and counted false errors. Each lane's receive clock starts
   only when six words wait, and the bus reads keep feeding samples.

Loop dead zone
   On the 20 ps channel both lanes sat at code 48 with cancelling votes, never locked and timed
   out in CDR_LOCK. A lane not locked after ``LOCK_WAIT`` clocks, or a pair whose data stays
   dirty after lock, has its loop kicked by half a UI.

Vref left 55 mV low
   With a three-row shmoo VREF_CENTER kept its start code (0.925 V against an eye centre near
   0.98 V). VREF_CENTER now scans the centre column over the whole Vref range.

Wrong alignment pass rule in the bench
   The bench first expected the two lanes' delay difference to equal the start offset modulo 8,
   which failed when their data clocks sat a UI apart and one lane had turned once. The rule now
   takes each lane's latency from the model at its unwrapped code.

Keywords as names
   ``checker`` and ``before`` are SystemVerilog keywords and broke the Icarus parse. They were
   renamed.

Trained code one above the model's best
   With the new delay block's figures the training picked DC 5 where the model's widest eye is
   DC 4, and the transistor lane's crossing spread was cut by only 54 %. The vote had landed on
   4. The margin scan moved it, because at a dwell of 2 clocks a point sees 32 bits a lane, a
   quarter of the PRBS7 period, and ranked code 5 two offsets wider although the statistical eye
   makes it 16 ps narrower. The scan now dwells 8 clocks (one PRBS7 period) a point, and the
   search takes whichever of the two codes around the sign change has the smaller imbalance.

Scan points counted the point before
   The margin scan started counting 12 clocks after each move, while a sample takes about 13
   clocks from the interpolator code to the error counter, so 2 to 3 of a point's 8 words came
   from the point before. In a logic-bench probe a point next to a corrupted one read 82 errors.
   The scan now settles 20 clocks, longer than the whole pipeline with margin, and the bench
   corrupts one point and requires its neighbours clean.

Scan coordinates a point ahead on the bus
   The bus read a point's coordinates from the scan's live position, one point ahead of its error
   count. The coordinates, the count and the point number are now latched together when a point
   ends, and both point registers carry the low bits of the point number so that a torn read
   shows.

Restart jumped the interpolator code
   A restart from READY cleared the loop's code in one clock, 14 unit lines and a sign line at
   once from code 50, which can put a runt edge on the interpolated clock. The code now walks back
   one step a clock, and the one-step checks run over a case restarted from READY.

Code candidates ranked at the starting Vref
   The search ranked its three candidate codes by eye width at Vref code 32, 58 mV below the
   eye's centre on the nominal channel, because Vref was centred only after the search. Vref is
   now centred before the search as well as after it.

Logic too large for the flow
   The logic synthesised to 6,071 flops and 43,096 generic cells, and one trial of the kit's
   stock flow spent 39 minutes in placement and clock-tree repair and missed setup at slow on the
   vote's 13 by 14 bit products. The FIFO was cut to four entries written a byte at a time with
   no reset on its storage, the PRBS generator now runs in the transmit domain, the vote
   compares its clusters bit-serially with no multiplier, the popcounts are trees, each pair
   keeps one alignment history, every counter was cut to its range, and the four pairs take one
   vote in turn. It now synthesises to 3,737 flops and 23,613 generic cells with 0.80 ns of
   setup slack at slow before placement.

Vref DAC carry step slower than a core clock
   Rerun at the crossed corners, the Vref DAC settled a single step at the carry from code 31
   to 32 in 8.1 to 10.2 ns, against 2.0 to 2.7 ns for other single steps, while the logic moved
   Vref up to one step every 8 ns clock. Vref now moves at most one step every two clocks
   (16 ns), and the logic bench counts a change that comes sooner as a violation.

Candidate scans cut by their span
   After the vote was shared by the pairs, the lane's typical block figures trained to code 5
   where the vote and the model gave 4, and the 20 ps channel to code 2 where both gave 1. The
   candidate scans spanned ±16 offsets around the loop's code, and the loop can sit 4 offsets
   off the centre of an eye some 29 offsets wide, so the span's end cut the clean run on one
   side and the width followed where the loop sat. Requiring a neighbour to be two offsets
   wider did not mend it. The candidates now span ±20 offsets, and a neighbour must still be
   wider by two offsets, since either end of a run scatters by one. Every case of the logic
   bench then trained to the model's best code.

Carry step timed at its glitch
   The first measure of the DAC's carry step took the first rising crossing of half a step below
   code 32 and read 0.04 to 0.07 ns, because the step's glitch crosses that level at once. The
   deck now takes the last instant outside half a step of code 32.

Scan prediction too pessimistic
   The first prediction of the margin scan took the bits beyond the model's patterns at their
   least favourable sum, and points with up to 11 expected wrong bits read clean in a trial
   against the model's own sampled decisions, so the scan's width sat a step outside the
   prediction. A point is now dirty only when its expected count is above 5 with those bits at
   their mean, and clean only below 0.05 with them at their worst.

Transmitter reset released on the clock edge
   The lane bench released the transmitter's RSTB 250 ps after an I_IN edge, meant to sit between
   clock edges. The buffered I follows I_IN by 230 to 410 ps over the corners, so the release fell
   on the divider's clock edge: at typical the counter took that edge, at fast it missed it and the
   lane launched one clock late, which the transmitter-path deck caught at fast. RSTB is now
   released 750 ps after an I_IN edge, about 450 ps after I at every corner, as the divider
   expects, and the launch time stays where typical had it.

Planted driver slip stopped the bench instead of failing its row
   The first circuit fault aimed at the model's timing margin gave the predriver's pull-down NMOS
   a tenth of its width, so every falling pad edge left some 255 ps late. The model takes the
   margin from 0.88 to about 0.32 UI on such figures, but on a copy of the project the model
   bench's transmitter-path deck found no pad edge within half a UI of the launch and stopped, so
   the row gave no value, which is no catch. The patch was withdrawn.

   The slip planted then was the odd-bit pass gate of the 2:1 stage's output mux at a fifth of its
   width (``tests/faults/odd_pass_gate_width.patch``). A slip of this kind makes odd slots late by
   an amount that grows by about 1.5 times from one corner to the next, and the model row fails
   only beyond some 190 ps while the transmitter-path deck stops beyond some 245 ps, so one size
   catches the row at one corner alone. At a tenth of the width it failed typical (0.47 UI) but
   stopped the bench at slow, and at a seventh it stopped the bench at slow too. At a sixth the
   model bench gave 0.43 UI at slow, a catch by value, and 0.55 UI at typical and 0.73 UI at
   fast, where every deck ran to its end.

   With ``tx_cij_clock`` drawn and extracted the slow path is some 130 ps longer, and at a sixth
   the transmitter-path deck stopped at slow again (0.49 UI at typical, 0.72 UI at fast). At a
   fifth, the size now planted, the model bench gives 0.47 UI at slow, a catch by value, and
   0.57 UI at typical and 0.75 UI at fast with every deck run to its end.

   The delay deck now reads both edge directions of both slot parities from a sixteen-slot
   pattern with single-UI pulses, and at a fifth and at a quarter of the width the odd pass gate
   is too slow at slow to pass such a pulse: the pad missed one odd-slot edge (a fifth) or
   crossed twice (a quarter), and the deck stopped. At a third, the size now planted, the model
   bench gives 0.43 UI at slow, a catch by value, and 0.59 UI at typical with every deck run to
   its end (the healthy margins are 0.63 and 0.55 UI there).

Routing the logic with the kit's flow
   The first run of ``make flow`` (2026-12-21, 2 cores, 35 % utilisation, 23,407 cells after
   ABC's buffers were removed) left 9,332 violations after the first iteration of detailed
   routing and 3,146 after the second, mostly Metal2 spacing and shorts, and was stopped after
   26 minutes. Carried on, the router reached 0 at its 9th to 21st iteration on the same
   settings, in 25 to 38 minutes of detailed routing (6,636 CPU s on 3 threads for commit
   bae099f). Global routing had put 556 mm of wire on Metal2, which also carries the cells' pin
   access, and 43 mm on Metal4. A layer adjustment of 0.5 on Metal2, 0.3 on Metal3 and 0.15
   above moved 70 mm of it to Metal4, and the violations after the first three iterations fell
   from 9,484, 3,225 and 2,754 to 7,306, 1,686 and 1,168. The router reached 0 at its seventh
   iteration in 5,019 CPU s on 2 threads (commit a98e3d8), and the flow keeps that setting.

Routed timing lost the receive clock trees
   The clock-tree builder names its buffers after the root net, brackets and all
   (``clkbuf_0_rx_clk[7]``). ``write_spef`` escapes the brackets, and ``read_spef`` then finds no
   such instance (STA-1648), so 344 drivers of the eight receive domains had no wires and the
   timing step stopped on them. It now renames every instance whose name holds an unescaped
   bracket before extraction (336 clock buffers), and no driver with loads is left without
   parasitics. The check also counts the loads of top-level ports, which OpenSTA gives no net.

Sign-off run time
-----------------

Mismatch samples repeated the whole delay deck
   Each of the delay bench's 16 mismatch samples ran the whole 42 ns deck, about 210 CPU s, while
   their row reads only the code-0 spread, which the first 8 ns give. The bench is now a command
   that runs the deck's code-0 stretch alone for a sample (46 CPU s) and the whole deck at each
   corner. The code-0 figures of a sample are the same to the printed digit either way, because
   the stretch takes the same time steps as the start of the whole run. In command form the
   deck's own ``vdd`` line would have come after the header's and held every corner at 1.2 V, so
   the command drops it and fails if the header sets none.

Block figures shared through a store
   To save CPU, the lane and model benches of a corner once shared their block figures through a
   store under ``build/``, keyed by a hash of the decks' sources, the netlist, the kit's set-up
   and the tool versions. A figure read from such a store outlives any input that its key
   misses, and a sign-off that reads it has not simulated it. The store is removed, and each
   bench measures its own block figures, about 1,000 CPU s a corner more in a whole sign-off.

The fast lane finished last alone
   In the CI run of 5f7975e the slow, typical and fast lanes ended 31, 39 and 49 minutes in, and
   the fast lane's two trained segments, 2,121 CPU s each, ran on for ten minutes with most cores
   idle. Typical and fast now run three 88-bit windows of the PRBS7 period side by side (135
   simulated bits each, 176 before), which costs 15 % more CPU and ends each lane about a quarter
   sooner. At slow, three windows gave 264 bits without error but a sampling offset error of
   29.6 ps against 27.7 ps, the worst of six shorter eyes against four, so slow keeps its two
   whole periods. In the CI run of 7480cf1 the slow, typical and fast lanes ended 29, 30
   and 36 minutes into the slice's sign-off, and the whole run took 2,998 s.

Block decks in two halves moved figures by up to 1.3 ps
   The delay and interpolator decks of the block figures now run as two halves side by side, so
   a corner's block figures take the longest chain (transmitter path, clock, one interpolator
   half) rather than the whole delay deck. The low halves give exactly the figures of one run.
   The first codes of the high halves differ by up to 1.3 ps on pad delays and 0.8 ps on
   latencies at typical, although they start after the same slot modes and code step, and the
   later codes agree again; the time steps of a fresh run take a few windows to fall into those
   of the long one. A high half that first ran the windows of codes 4 and 5 unread and read from
   code 6 on still left code 6 1.24 ps off, at 23 % more CPU, so the halves stay as they are and
   the difference stands as the measurement's resolution. In the CI run of 7480cf1 the planted model fault, which
   measures its own block figures at three corners in two rounds, took 12 minutes against 17.

Code-zero run simulated a receiver that it does not read
   The code-zero run gives only the crossing clusters at line A's receiver pad, yet it simulated
   the whole receive slice behind the pad, 1,562 CPU s at typical. It now ends line A in the
   receiver's pad load alone (termination, pad protection, preamp and samplers with their
   clocks held low, Vref at the DAC's measured level), 1,278 fewer transistors. Run alone on the
   same typical block figures and codes (2026-12-21, extracted ``tx_cij_clock``) it took 726 CPU s, and the code-zero spread read 59.2 ps
   against 59.8 ps with the whole receiver, the cluster centres within 0.8 ps.

Runs beyond the cores
   The CI run of 83f6d33 started every run of the slice at once, and each lane and model bench
   kept four ngspice runs going, so some 70 processes shared the 8 cores with the flow's four
   threads. Every run then cost far more CPU than alone. The typical lane bench took 6,288 CPU s
   there against 2,980 in a corner run of 7470a6c (2026-12-22, four runs at once beside two flow
   runs), and the flow 7,729 CPU s against 2,922 for ``make flow`` with 2 threads on the same
   commit. On the forwarded-clock deck, 8 copies at once cost 13 % more CPU each than one alone
   and 16 copies 25 % more, besides sharing the cores. The benches' ngspice runs now queue for
   seven slots (``benches/slots.py``, first come first served) beside the flow's two threads, and
   the logic bench runs its five simulations side by side. The three 88-bit windows at typical
   and fast would then have left a second round of long runs on the slots, so every corner runs
   two whole periods, and the lanes' seven long runs (with the code-zero run) go in one round.
   Corner runs of 29fafd4 (2026-12-22) met every row at typical and fast with two periods: 286
   and 272 bits without error, sampling offset errors of 12.4 and 15.0 ps, pad eyes of 0.88 UI
   and 295 mV and 0.89 UI and 305 mV, and a spread cut of 90.6 % at typical.
   The flow also leaves Metal2 more room in global routing (adjustment 0.75 against 0.5), which
   cut its detailed routing by about 40 % of CPU. The CI run of e8dd953 then took 1,934 s
   (8 cores, empty HOME), with the lanes' trained segments at 4.9, 3.7 and 5.9 CPU s a simulated
   bit at typical, slow and fast and the flow at 1,271 s and 2,007 CPU s.
