odicij forwarded clock path: tx_clock_driver, 120 mm clock_channel, rx_clock_receiver, rx_interpolator

* supplies, one for each group of blocks
vdd vdd 0 {vdd}
vtx vtx 0 {vdd}
vrx vrx 0 {vdd}
vpi vpi 0 {vdd}
xbias nbias vdd 0 bias_generator

* CMOS I, IB, Q, QB as tx_clock_buffer gives them: 30 ps 20-80 % edges through 200 ohm.
* The series PWL holds every input at VDD/2 until 0.5 ns, so the line starts balanced and
* the receiver's coupling capacitors start discharged. I crosses rising at 1.025 ns + k ns.
vi si1 0 pulse(0 {vdd} 1n 50p 50p 450p 1n)
vis si si1 pwl(0 {vdd/2} 0.5n {vdd/2} 0.55n 0)
vib sib1 0 pulse({vdd} 0 1n 50p 50p 450p 1n)
vibs sib sib1 pwl(0 {-vdd/2} 0.5n {-vdd/2} 0.55n 0)
vq sq1 0 pulse(0 {vdd} 1.25n 50p 50p 450p 1n)
vqs sq sq1 pwl(0 {vdd/2} 0.5n {vdd/2} 0.55n 0)
vqb sqb1 0 pulse({vdd} 0 1.25n 50p 50p 450p 1n)
vqbs sqb sqb1 pwl(0 {-vdd/2} 0.5n {-vdd/2} 0.55n 0)
ri1 si i 200
ri2 sib ib 200
rq1 sq q 200
rq2 sqb qb 200

* drivers and TX pads, 147 fF pad and package beside the ESD diodes
xdi i ib txip txin vtx 0 tx_clock_driver
xdq q qb txqp txqn vtx 0 tx_clock_driver
xe1 txip vdd 0 pad_esd
xe2 txin vdd 0 pad_esd
xe3 txqp vdd 0 pad_esd
xe4 txqn vdd 0 pad_esd
cp1 txip 0 147f
cp2 txin 0 147f
cp3 txqp 0 147f
cp4 txqn 0 147f

* forwarded clock pairs
.include $ROOT/channel/clock_pair.spice
xchi txip txin rxip rxin 0 clock_channel
xchq txqp txqn rxqp rxqn 0 clock_channel

* RX pads
xe5 rxip vdd 0 pad_esd
xe6 rxin vdd 0 pad_esd
xe7 rxqp vdd 0 pad_esd
xe8 rxqn vdd 0 pad_esd
cp5 rxip 0 147f
cp6 rxin 0 147f
cp7 rxqp 0 147f
cp8 rxqn 0 147f

* receivers and the data interpolator, loaded by two samplers and the deserializer
xri rxip rxin nbias ri rib vrx 0 rx_clock_receiver
xrq rxqp rxqn nbias rq rqb vrx 0 rx_clock_receiver
xpi ri rib rq rqb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 li lq
+ nbias clk clkb vpi 0 rx_interpolator
cclk clk 0 18f
cclkb clkb 0 12f

* unit and sign lines through 1 kohm, as from the logic's flops: codes 0, 8, 16 ... 56,
* each held for ts from tstart. T0..T7 are high at every code but 0 and 32, T8..T15 at 16 and 48,
* the SI line (li) from 16 to 40 and the SQ line (lq) from 32 on.
.param ts=4n tstart=8n
vlo slo 0 pwl(0 0 {tstart+ts} 0 {tstart+ts+50p} {vdd} {tstart+4*ts} {vdd} {tstart+4*ts+50p} 0
+ {tstart+5*ts} 0 {tstart+5*ts+50p} {vdd})
vhi shi 0 pwl(0 0 {tstart+2*ts} 0 {tstart+2*ts+50p} {vdd} {tstart+3*ts} {vdd} {tstart+3*ts+50p} 0
+ {tstart+6*ts} 0 {tstart+6*ts+50p} {vdd} {tstart+7*ts} {vdd} {tstart+7*ts+50p} 0)
vli sli 0 pwl(0 0 {tstart+2*ts} 0 {tstart+2*ts+50p} {vdd} {tstart+6*ts} {vdd} {tstart+6*ts+50p} 0)
vlq slq 0 pwl(0 0 {tstart+4*ts} 0 {tstart+4*ts+50p} {vdd})
rt0 slo t0 1k
ct0 t0 0 5f
rt1 slo t1 1k
ct1 t1 0 5f
rt2 slo t2 1k
ct2 t2 0 5f
rt3 slo t3 1k
ct3 t3 0 5f
rt4 slo t4 1k
ct4 t4 0 5f
rt5 slo t5 1k
ct5 t5 0 5f
rt6 slo t6 1k
ct6 t6 0 5f
rt7 slo t7 1k
ct7 t7 0 5f
rt8 shi t8 1k
ct8 t8 0 5f
rt9 shi t9 1k
ct9 t9 0 5f
rt10 shi t10 1k
ct10 t10 0 5f
rt11 shi t11 1k
ct11 t11 0 5f
rt12 shi t12 1k
ct12 t12 0 5f
rt13 shi t13 1k
ct13 t13 0 5f
rt14 shi t14 1k
ct14 t14 0 5f
rt15 shi t15 1k
ct15 t15 0 5f
rli sli li 1k
cli li 0 5f
rlq slq lq 1k
clq lq 0 5f

.control
set num_threads=1
save v(i) v(txip) v(txin) v(rxip) v(rxin) v(ri) v(rib) v(clk) v(clkb) v(vdd) i(vtx) i(vrx) i(vpi)
tran 20p 41.5n
rusage time
let vsup = v(vdd)[0]
set bad = 0
let dtx = v(txip) - v(txin)
let dpad = v(rxip) - v(rxin)

* swings and power at code 0, after the coupling capacitors settle
meas tran tx_hi max dtx from=5n to=8n
meas tran tx_lo min dtx from=5n to=8n
meas tran pad_hi max dpad from=5n to=8n
meas tran pad_lo min dpad from=5n to=8n
meas tran rx_hi max v(ri) from=5n to=8n
meas tran rx_lo min v(ri) from=5n to=8n
meas tran itx avg i(vtx) from=5n to=8n
meas tran irx avg i(vrx) from=5n to=8n
meas tran ipi avg i(vpi) from=5n to=8n
let tx_swing = 1000*(tx_hi - tx_lo)
let pad_swing = 1000*(pad_hi - pad_lo)
let rx_swing = 1000*(rx_hi - rx_lo)
let tx_power = -1000*vsup*itx
let rx_power = -1000*vsup*irx
let pi_power = -1000*vsup*ipi

* The line is 0.65 ns long and the driver adds tens of ps, so the pad crossing of an IN edge
* is the first one 0.3 ns after it.
let tin = 7.025n
let tfrom = tin + 0.3n
let tpad = -1
meas tran tpad when dpad=0 rise=1 from=$&tfrom
if tpad < 0
  set bad = 1
end
let tx_to_pad = 1e12*(tpad - tin)

* pad to CLK per code; code 0 is taken as under one period, later codes add their phase
let s = 0
let base = 0
while s < 8
  let tfrom = 8n + s*4n + 2n
  let tclk = -1
  meas tran tclk when v(clk)=0.6 rise=1 from=$&tfrom
  let tp = -1
  let tback = tfrom - 1.2n
  meas tran tp when dpad=0 rise=1 from=$&tback
  if tclk < 0
    set bad = 1
  end
  if tp < 0
    set bad = 1
  end
  let x = (tclk - tp)/1n
  let lat = 1000*(x - floor(x))
  if s eq 0
    let base = lat
  end
  if lat < base - 1
    let lat = lat + 1000
  end
  let code = 8*s
  echo "pad_to_clk_ps_code$&code = $&lat"
  if s eq 0
    let tcb = -1
    let tcf = -1
    let tfb = tclk - 0.2n
    meas tran tcb when v(clkb)=0.6 fall=1 from=$&tfb
    meas tran tcf when v(clk)=0.6 fall=1 from=$&tclk
    let skew = 1e12*(tcb - tclk)
    let high = 1e12*(tcf - tclk)
    if tcb < 0
      set bad = 1
    end
    if tcf < 0
      set bad = 1
    end
  end
  let s = s + 1
end
let pad_to_clk0 = base
let latency = tx_to_pad + base
if $bad > 0
  let latency = -999
  let pad_to_clk0 = -999
end

echo "driver_swing_mv = $&tx_swing"
echo "rx_pad_swing_mv = $&pad_swing"
echo "rx_cml_swing_mv = $&rx_swing"
echo "driver_power_mw = $&tx_power"
echo "rx_power_mw = $&rx_power"
echo "interp_power_mw = $&pi_power"
echo "tx_to_pad_ps = $&tx_to_pad"
echo "pad_to_clk_ps = $&pad_to_clk0"
echo "latency_in_to_clk_ps = $&latency"
echo "clkb_skew_ps = $&skew"
echo "clk_high_ps = $&high"
.endc

.end
