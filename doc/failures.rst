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
   500 ps, CLKT insertion 259 against 263 ps).
