odicij rx_interpolator: phase per code, least step, INL, edges while the code crosses quadrants

* supplies, one for each block under test
vdd vdd 0 {vdd}
vrx vrx 0 {vdd}
vpi vpi 0 {vdd}
xbias nbias vdd 0 bias_generator

* forwarded I and Q as they reach the RX pads: 0.28 V a side at the termination, 40 ps 20-80 %
* edges, 50 ohm. The series PWL holds both sides at mid-level until 0.5 ns, so the receivers'
* coupling capacitors start discharged. I crosses rising at 1.0325 ns + k ns, Q 250 ps later.
vip sip1 0 pulse(0.32 0.88 1n 65p 65p 435p 1n)
vips sip sip1 pwl(0 0.28 0.5n 0.28 0.55n 0)
vin sin1 0 pulse(0.88 0.32 1n 65p 65p 435p 1n)
vins sin sin1 pwl(0 -0.28 0.5n -0.28 0.55n 0)
vqp sqp1 0 pulse(0.32 0.88 1.25n 65p 65p 435p 1n)
vqps sqp sqp1 pwl(0 0.28 0.5n 0.28 0.55n 0)
vqn sqn1 0 pulse(0.88 0.32 1.25n 65p 65p 435p 1n)
vqns sqn sqn1 pwl(0 -0.28 0.5n -0.28 0.55n 0)
rip sip ip 50
rin sin in 50
rqp sqp qp 50
rqn sqn qn 50

* receivers and the data interpolator
xri ip in nbias ri rib vrx 0 rx_clock_receiver
xrq qp qn nbias rq rqb vrx 0 rx_clock_receiver
xpi ri rib rq rqb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 si sq
+ nbias clk clkb vpi 0 rx_interpolator

* sampler and deserializer clock inputs
cclk clk 0 18f
cclkb clkb 0 12f

* Unit and sign lines. Code k is held from 6 ns + k*2 ns + floor(k/16)*14 ns, and the 14 ns
* after codes 15, 31, 47 and 63 toggle across the quadrant boundary eight times, at 1.618 ns
* spacing so the toggles fall at unrelated clock phases, with the sign line 40 or 200 ps before
* or after the unit line.
.include $ROOT/benches/interp_lines.spice

.control
set num_threads=1
save v(clk) v(clkb) v(ri) v(xpi.sp) v(xpi.bp) v(vdd) i(vrx) i(vpi)
tran 20p 193.5n
let vsup = v(vdd)[0]
set bad = 0

* phase of each code: the first CLK rise 1 ns or more after the code starts; code 64 is 0
let phase = vector(65)
let k = 0
let prev = 0
while k < 65
  let tfrom = 6n + k*2n + floor(k/16)*14n + 1n
  let tk = -1
  meas tran tk when v(clk)=0.6 rise=1 from=$&tfrom
  if tk < 0
    set bad = 1
  end
  let x = (tk - 1.0325n)/1n
  let p = 360*(x - floor(x))
  if k > 0
    if p < prev - 180
      let p = p + 360
    end
  end
  let phase[$&k] = p
  let prev = p
  let k = k + 1
end

* least step over 64 codes and the wrap, and INL against the best-fit line
let step = phase[1,64] - phase[0,63]
let code = vector(64)
let ph = phase[0,63]
let slope = (mean(code*ph) - mean(code)*mean(ph))/(mean(code*code) - mean(code)^2)
let fit = mean(ph) + slope*(code - mean(code))
let step_min = vecmin(step)
let step_max = vecmax(step)
let inl_max = vecmax(abs(ph - fit))
let phase0 = phase[0]
if $bad > 0
  let step_min = -999
  let inl_max = 999
end

* CML swings: receiver output, summing node and buffer, at code 0 and at code 8 (mid-quadrant)
meas tran rx_hi max v(ri) from=6.5n to=8n
meas tran rx_lo min v(ri) from=6.5n to=8n
meas tran s0_hi max v(xpi.sp) from=6.5n to=8n
meas tran s0_lo min v(xpi.sp) from=6.5n to=8n
meas tran s8_hi max v(xpi.sp) from=22.5n to=24n
meas tran s8_lo min v(xpi.sp) from=22.5n to=24n
meas tran b8_hi max v(xpi.bp) from=22.5n to=24n
meas tran b8_lo min v(xpi.bp) from=22.5n to=24n
let rx_swing = 1000*(rx_hi - rx_lo)
let sum_swing = 1000*(s8_hi - s8_lo)
if s0_hi - s0_lo < s8_hi - s8_lo
  let sum_swing = 1000*(s0_hi - s0_lo)
end
let buf_swing = 1000*(b8_hi - b8_lo)
let swings = vector(3)
let swings[0] = rx_swing
let swings[1] = sum_swing
let swings[2] = buf_swing
let cml_swing = vecmin(swings)

* supply power of both receivers and one interpolator over the run
meas tran irx avg i(vrx) from=7n to=192n
meas tran ipi avg i(vpi) from=7n to=192n
let rx_power = -1000*vsup*irx
let pi_power = -1000*vsup*ipi

* Every CLK rise and CLKB fall at 30, 50 and 70 % of VDD from 5.5 to 192 ns, sweep and
* boundary toggles alike. The code moves two steps at most between edges, so every period
* lies within 1 ns +- 0.25 ns unless an edge is extra or missing, and the phase grows by one
* period over the run, so there is one edge fewer than whole periods. The largest period
* error shows how far a boundary toggle's mixed states move the phase.
let glitch = 0
let bad_periods = 0
let deviation = 0
foreach rising 1 0
  foreach frac 0.3 0.5 0.7
    let level = $frac*vsup
    let tprev = -1
    if $rising > 0
      meas tran tprev when v(clk)=$&level rise=1 from=5.5n
    else
      meas tran tprev when v(clkb)=$&level fall=1 from=5.5n
    end
    if tprev < 0
      set bad = 1
    end
    let tfirst = tprev
    let count = 1
    let short_long = 0
    while tprev < 190.5n
      let tf = tprev + 1p
      let tnext = -1
      if $rising > 0
        meas tran tnext when v(clk)=$&level rise=1 from=$&tf
      else
        meas tran tnext when v(clkb)=$&level fall=1 from=$&tf
      end
      if tnext < 0
        set bad = 1
        break
      end
      let period = tnext - tprev
      if (period lt 0.75n) or (period gt 1.25n)
        let short_long = short_long + 1
      end
      if abs(period - 1n) > deviation
        let deviation = abs(period - 1n)
      end
      let tprev = tnext
      let count = count + 1
    end
    let expect = floor((tprev - tfirst)/1n + 0.5)
    let miss = abs(count - expect)
    if short_long > 2*miss
      let miss = ceil(short_long/2)
    end
    if miss > glitch
      let glitch = miss
    end
    let bad_periods = bad_periods + short_long
    echo "edges counted at $frac of VDD (rising $rising): $&count, expected $&expect"
  end
end

let glitch_edges = glitch
let period_deviation = 1e12*deviation
if $bad > 0
  let glitch_edges = 999
end

echo "step_min_deg = $&step_min"
echo "step_max_deg = $&step_max"
echo "inl_max_deg = $&inl_max"
echo "phase_code0_deg = $&phase0"
echo "cml_swing_mv = $&cml_swing"
echo "rx_swing_mv = $&rx_swing"
echo "sum_swing_mv = $&sum_swing"
echo "buf_swing_mv = $&buf_swing"
echo "rx_power_mw = $&rx_power"
echo "interp_power_mw = $&pi_power"
echo "bad_periods = $&bad_periods"
echo "period_deviation_max_ps = $&period_deviation"
echo "glitch_edges = $&glitch_edges"
let k = 0
while k < 65
  let p = phase[$&k]
  echo "phase_deg_$&k = $&p"
  let k = k + 1
end
rusage time
.endc

.end
