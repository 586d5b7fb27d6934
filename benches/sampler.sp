odicij sampler: preamp and data sampler offset from a slow ramp at the pad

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
* The pad sits at (source + VDD)/2. It starts at Vref for the operating point,
* steps 40 mV down, ramps 80 mV up over 48 ns (1.67 mV a clock) and back down,
* then steps 100 mV above Vref for the clock-to-Q figure.
vline src 0 dc {vnom*2-vdd} ac 1 pwl(0 {vnom*2-vdd} 1n {vnom*2-vdd} 2n {(vnom-0.04)*2-vdd}
+ 5n {(vnom-0.04)*2-vdd} 53n {(vnom+0.04)*2-vdd} 101n {(vnom-0.04)*2-vdd}
+ 101.6n {(vnom-0.04)*2-vdd} 101.65n {(vnom+0.1)*2-vdd})
rline src pad 50
xterm pad vdd 0 rx_termination
xesd pad vdd 0 pad_esd
cpad pad 0 147f

* 1 GHz clocks through 50 ohm, 30 ps 20-80 % edges; edge samplers a quarter period later
vck ck0 0 pulse(0 {vdd} 475p 50p 50p 450p 1n)
vckb ckb0 0 pulse({vdd} 0 475p 50p 50p 450p 1n)
vckq ckq0 0 pulse(0 {vdd} 725p 50p 50p 450p 1n)
vckqb ckqb0 0 pulse({vdd} 0 725p 50p 50p 450p 1n)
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
ac dec 20 1e7 2e10
let gain = vdb(outp,outn) - vdb(pad)
meas ac gain_lf find gain at=1e7
let gain_3db = gain_lf - 3
meas ac f3db when gain=gain_3db fall=1
let bw_ghz = f3db/1e9
echo "preamp_gain_db = $&gain_lf"
echo "preamp_bw_ghz = $&bw_ghz"

* ramp: Q rises at the first clock edge above the threshold on the way up,
* and falls at the first edge below it on the way down
tran 1p 104n 0 10p
rusage time
let half = vdd/2
meas tran tclk0 when v(clk)=half rise=1
meas tran tup when v(q)=half rise=1 from=5n
meas tran tdown when v(q)=half fall=1 from=53n
meas tran tstep when v(clk)=half rise=1 from=102n
meas tran tq when v(q)=half rise=1 from=102n
let edge_up = tclk0 + floor((tup - tclk0)/1n)*1n
let edge_down = tclk0 + floor((tdown - tclk0)/1n)*1n
meas tran pad_up find v(pad) at=edge_up
meas tran vref_up find v(vref) at=edge_up
meas tran pad_down find v(pad) at=edge_down
meas tran vref_down find v(vref) at=edge_down
let up_mv = (pad_up - vref_up)*1e3
let down_mv = (pad_down - vref_down)*1e3
let offset = abs(up_mv + down_mv)/2
let hysteresis = up_mv - down_mv
let c2q = (tq - tstep)*1e12
let vref_mv = vref_up*1e3
echo "offset_up_mv = $&up_mv"
echo "offset_down_mv = $&down_mv"
echo "hysteresis_mv = $&hysteresis"
echo "clock_to_q_ps = $&c2q"
echo "vref_mv = $&vref_mv"
echo "offset_mv = $&offset"
.endc
.end
