odicij sampler: preamp and data sampler offset from a threshold search at the pad

vdd vdd 0 {vdd}

* bias, and Vref as rx_vref_dac at code 36 (0.96 V) looks from the preamp:
* 6.3 kohm out of the switch tree and the DAC's own 0.34 pF. The DAC itself
* would triple the run time of every mismatch sample.
xbias nbias vdd 0 bias_generator
.param vnom = {0.7994*vdd}
vdac dac 0 {vnom}
xrdac dac vref 0 rppd w=1u l=24u
xcdac vref 0 cap_cmim w=15u l=15u

* pad: the line as a 50 ohm source, receiver termination, ESD and 147 fF of pad
* The pad sits at (source + VDD)/2. The waveform below is the clock-to-Q step,
* 40 mV below Vref and then 100 mV above it. The search rewrites it each run.
vline src 0 dc {vnom*2-vdd} ac 1 pwl(0 {(vnom-0.04)*2-vdd} 0.2n {(vnom-0.04)*2-vdd}
+ 0.25n {(vnom+0.1)*2-vdd})
rline src pad 50
xterm pad vdd 0 rx_termination
xesd pad vdd 0 pad_esd
cpad pad 0 147f

* 1 GHz clocks through 50 ohm, 30 ps 20-80 % edges; edge samplers a quarter period later
* The first data edge comes 100 ps after the operating point, to keep every run short.
vck ck0 0 pulse(0 {vdd} 75p 50p 50p 450p 1n)
vckb ckb0 0 pulse({vdd} 0 75p 50p 50p 450p 1n)
vckq ckq0 0 pulse(0 {vdd} 325p 50p 50p 450p 1n)
vckqb ckqb0 0 pulse({vdd} 0 325p 50p 50p 450p 1n)
rck ck0 clk 50
rckb ckb0 clkb 50
rckq ckq0 clkq 50
rckqb ckqb0 clkqb 50

* preamp, the data sampler under test and three more samplers as its real load
xpre pad vref nbias outp outn vdd 0 rx_preamp
xs0 outp outn clk q qb vdd 0 rx_sampler
xs1 outp outn clkb q1 qb1 vdd 0 rx_sampler
xs2 outp outn clkq q2 qb2 vdd 0 rx_sampler
xs3 outp outn clkqb q3 qb3 vdd 0 rx_sampler

* deserializer inputs
xl0 ql0 q vdd 0 sg13g2_inv_1
xl1 qbl0 qb vdd 0 sg13g2_inv_1
xl2 ql1 q1 vdd 0 sg13g2_inv_1
xl3 qbl1 qb1 vdd 0 sg13g2_inv_1
xl4 ql2 q2 vdd 0 sg13g2_inv_1
xl5 qbl2 qb2 vdd 0 sg13g2_inv_1
xl6 ql3 q3 vdd 0 sg13g2_inv_1
xl7 qbl3 qb3 vdd 0 sg13g2_inv_1

.control
set num_threads=1

* preamp gain and bandwidth at the balanced operating point, samplers in reset
op
let supply = v(vdd)
let center = v(dac)
set supply = $&supply
set center = $&center
ac dec 20 1e7 2e10
let gain = vdb(outp,outn) - vdb(pad)
meas ac gain_lf find gain at=1e7
let gain_3db = gain_lf - 3
meas ac f3db when gain=gain_3db fall=1
let bw_ghz = f3db/1e9
echo "preamp_gain_db = $&gain_lf"
echo "preamp_bw_ghz = $&bw_ghz"

* clock to Q: one decision 40 mV low, then the pad steps 850 ps ahead of the next edge
tran 1p 1.3n 0 10p
let half = $supply/2
meas tran tstep when v(clk)=half rise=2
meas tran tq when v(q)=half rise=1 from=0.8n
let c2q = (tq - tstep)*1e12
set c2q = $&c2q

* Threshold search in pad levels around the DAC level, to 1 mV in 7 runs.
* Each run tests level a from below, after a decision 12 mV under it, and
* level b from above, after a decision 12 mV over it. The mean of the two
* thresholds cancels the sampler's memory, as a slow ramp up and down would.
* A first decision can only land on the wrong side far from the threshold,
* where memory does not matter. The last nanosecond before each test follows
* a slow ramp (1.67 mV a clock), so the other three samplers see what they
* would on one. The reading is pad minus Vref at the data edge, so the kick
* into Vref is part of it.
set margin = 0.012
set slope = 1.6667e6
set low_below = -0.064
set low_above = 0.064
set high_below = -0.064
set high_above = 0.064
set dlow_below = -0.064
set dlow_above = 0.064
set dhigh_below = -0.064
set dhigh_above = 0.064
set low_ones = 0
set low_zeros = 0
set high_ones = 0
set high_zeros = 0

repeat 7
  let level_a = (($low_below) + ($low_above))/2
  let level_b = (($high_below) + ($high_above))/2
  let source_a = 2*($center + level_a) - $supply
  let source_b = 2*($center + level_b) - $supply
  let first_a = source_a - 2*$margin
  let first_b = source_b + 2*$margin
  let start_a = source_a - 2*$slope*0.85e-9
  let end_a = source_a + 2*$slope*0.4e-9
  let start_b = source_b + 2*$slope*0.85e-9
  let end_b = source_b - 2*$slope*0.4e-9
  set level_a = $&level_a
  set level_b = $&level_b
  alter @vline[pwl] = [ 0 $&first_a 0.2e-9 $&first_a 0.25e-9 $&start_a 1.5e-9 $&end_a 1.55e-9 $&first_b 2.2e-9 $&first_b 2.25e-9 $&start_b 3.5e-9 $&end_b ]
  tran 1p 3.5n 0 10p

  * decisions, and what the sampler saw at its edges
  * Q is read just before reset, 350 to 400 ps after the edge, because a
  * decision close to the threshold is still resolving 200 ps after it.
  let half = $supply/2
  let decision = v(q) - v(qb)
  meas tran edge_a when v(clk)=half rise=2
  meas tran edge_b when v(clk)=half rise=4
  meas tran pad_a find v(pad) at=edge_a
  meas tran vref_a find v(vref) at=edge_a
  meas tran pad_b find v(pad) at=edge_b
  meas tran vref_b find v(vref) at=edge_b
  meas tran q_first_a find decision at=1.05n
  meas tran q_a find decision at=1.45n
  meas tran q_first_b find decision at=3.05n
  meas tran q_b find decision at=3.5n
  let diff_a = pad_a - vref_a
  let diff_b = pad_b - vref_b
  let vref_mv = vref_a*1e3
  set vref_mv = $&vref_mv

  * a one moves the upper end of its bracket down, a zero the lower end up
  if q_a > 0
    set low_above = $level_a
    set dlow_above = $&diff_a
    set low_ones = 1
  else
    set low_below = $level_a
    set dlow_below = $&diff_a
    set low_zeros = 1
  end
  if q_b > 0
    set high_above = $level_b
    set dhigh_above = $&diff_b
    set high_ones = 1
  else
    set high_below = $level_b
    set dhigh_below = $&diff_b
    set high_zeros = 1
  end
end

* A bracket that never moved off an end of the range holds no threshold, and
* in the last run both first decisions must have gone their way.
let found = $low_ones*$low_zeros*$high_ones*$high_zeros
if found < 1
  echo "Error: the sampler threshold lies outside the 64 mV search range"
end
if q_first_a > 0
  echo "Error: the decision 12 mV under the last level a was a one"
end
if q_first_b < 0
  echo "Error: the decision 12 mV over the last level b was a zero"
end

let up_mv = (($dlow_below) + ($dlow_above))/2*1e3
let down_mv = (($dhigh_below) + ($dhigh_above))/2*1e3
let offset = abs(up_mv + down_mv)/2
let hysteresis = up_mv - down_mv
* The hysteresis belongs to this stimulus: a slow ramp reads a different one.
rusage time
echo "offset_up_mv = $&up_mv"
echo "offset_down_mv = $&down_mv"
echo "hysteresis_mv = $&hysteresis"
echo "clock_to_q_ps = $c2q"
echo "vref_mv = $vref_mv"
echo "offset_mv = $&offset"
.endc
.end
