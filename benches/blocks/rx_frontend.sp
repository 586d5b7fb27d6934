odicij receiver front end check: 2 Gb/s PRBS7 through preamp and samplers, Vref DAC codes

vdd vdd 0 {vdd}

* bias on its own supply, a copy of the reference device, and a second generator
* powered up by a 10 ns supply ramp
vddbias vddbias 0 {vdd}
xbias nbias vddbias 0 bias_generator
xcopy dcopy nbias 0 0 sg13_lv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
vcopy dcopy 0 0.55
vramp vramp 0 pwl(0 0 10n {vdd})
xbias2 nbias2 vramp 0 bias_generator

* Vref DAC for the data path, code 36
vc0 vc0 0 0
vc1 vc1 0 0
vc2 vc2 0 {vdd}
vc3 vc3 0 0
vc4 vc4 0 0
vc5 vc5 0 {vdd}
xdac vc0 vc1 vc2 vc3 vc4 vc5 vref vdd 0 rx_vref_dac

* pad: the line as a 50 ohm source, termination, ESD and 147 fF of pad
* 96 bits of PRBS7 (x^7 + x^6 + 1, seed all ones), VDD high and 450 mV swing at the pad,
* 60 ps 20-80 % edges, bit k from 0.7 ns + k UI
.param srclow = {2*(vdd-0.45)-vdd}
vline src 0 pwl(
+ 0 {srclow} 3650p {srclow} 3750p {vdd} 4150p {vdd} 4250p {srclow} 6650p {srclow} 6750p {vdd} 
+ 7650p {vdd} 7750p {srclow} 9650p {srclow} 9750p {vdd} 10150p {vdd} 10250p {srclow} 
+ 10650p {srclow} 10750p {vdd} 11150p {vdd} 11250p {srclow} 12650p {srclow} 12750p {vdd} 
+ 14650p {vdd} 14750p {srclow} 15650p {srclow} 15750p {vdd} 16150p {vdd} 16250p {srclow} 
+ 17650p {srclow} 17750p {vdd} 18150p {vdd} 18250p {srclow} 18650p {srclow} 18750p {vdd} 
+ 19650p {vdd} 19750p {srclow} 20650p {srclow} 20750p {vdd} 22150p {vdd} 22250p {srclow} 
+ 22650p {srclow} 22750p {vdd} 23150p {vdd} 23250p {srclow} 23650p {srclow} 23750p {vdd} 
+ 24150p {vdd} 24250p {srclow} 25150p {srclow} 25250p {vdd} 27650p {vdd} 27750p {srclow} 
+ 28150p {srclow} 28250p {vdd} 28650p {vdd} 28750p {srclow} 30650p {srclow} 30750p {vdd} 
+ 32150p {vdd} 32250p {srclow} 33650p {srclow} 33750p {vdd} 34150p {vdd} 34250p {srclow} 
+ 35150p {srclow} 35250p {vdd} 35650p {vdd} 35750p {srclow} 36650p {srclow} 36750p {vdd} 
+ 37650p {vdd} 37750p {srclow} 38150p {srclow} 38250p {vdd} 39150p {vdd} 39250p {srclow} 
+ 39650p {srclow} 39750p {vdd} 40150p {vdd} 40250p {srclow} 40650p {srclow} 40750p {vdd} 
+ 41650p {vdd} 41750p {srclow} 42150p {srclow} 42250p {vdd} 44150p {vdd} 44250p {srclow} 
+ 44650p {srclow} 44750p {vdd} 45650p {vdd} 45750p {srclow} 47150p {srclow} 47250p {vdd} 
+ 48150p {vdd} 48250p {srclow}  )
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

* preamp and samplers on their own supply for the power figure
vddrx vddrx 0 {vdd}
xpre pad vref nbias outp outn vddrx 0 rx_preamp
xs0 outp outn clk q0 qb0 vddrx 0 rx_sampler
xs1 outp outn clkb q1 qb1 vddrx 0 rx_sampler
xs2 outp outn clkq q2 qb2 vddrx 0 rx_sampler
xs3 outp outn clkqb q3 qb3 vddrx 0 rx_sampler
xl0 ql0 q0 vdd 0 sg13g2_inv_1
xl1 qbl0 qb0 vdd 0 sg13g2_inv_1
xl2 ql1 q1 vdd 0 sg13g2_inv_1
xl3 qbl1 qb1 vdd 0 sg13g2_inv_1
xl4 ql2 q2 vdd 0 sg13g2_inv_1
xl5 qbl2 qb2 vdd 0 sg13g2_inv_1
xl6 ql3 q3 vdd 0 sg13g2_inv_1
xl7 qbl3 qb3 vdd 0 sg13g2_inv_1

* second DAC for the code sweep and settling: codes from parameters at the operating point,
* then 0 to 63 at 2 ns, 63 to 36 at 18 ns, 36 to 37 at 34 ns, 37 to 31 at 50 ns and 31 to 32
* at 66 ns. The logic moves Vref one step a core clock (8 ns), and 31 to 32 is the step that
* turns every bit of the DAC.
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0
vs0 s0 0 pwl(0 {c0*vdd} 2n {c0*vdd} 2.05n {vdd} 18n {vdd} 18.05n 0 34n 0 34.05n {vdd} 66n {vdd} 66.05n 0)
vs1 s1 0 pwl(0 {c1*vdd} 2n {c1*vdd} 2.05n {vdd} 18n {vdd} 18.05n 0 50n 0 50.05n {vdd} 66n {vdd} 66.05n 0)
vs2 s2 0 pwl(0 {c2*vdd} 2n {c2*vdd} 2.05n {vdd} 66n {vdd} 66.05n 0)
vs3 s3 0 pwl(0 {c3*vdd} 2n {c3*vdd} 2.05n {vdd} 18n {vdd} 18.05n 0 50n 0 50.05n {vdd} 66n {vdd} 66.05n 0)
vs4 s4 0 pwl(0 {c4*vdd} 2n {c4*vdd} 2.05n {vdd} 18n {vdd} 18.05n 0 50n 0 50.05n {vdd} 66n {vdd} 66.05n 0)
vs5 s5 0 pwl(0 {c5*vdd} 2n {c5*vdd} 2.05n {vdd} 50n {vdd} 50.05n 0 66n 0 66.05n {vdd})
xdacs s0 s1 s2 s3 s4 s5 vrefs vdd 0 rx_vref_dac
xcs vrefs 0 cap_cmim w=7u l=7u     ; a preamp input

.control
set num_threads=1

* DAC codes
let vcode = vector(64)
let code = 0
while code < 64
  let b0 = code % 2
  let b1 = floor(code/2) % 2
  let b2 = floor(code/4) % 2
  let b3 = floor(code/8) % 2
  let b4 = floor(code/16) % 2
  let b5 = floor(code/32) % 2
  alterparam c0 = $&b0
  alterparam c1 = $&b1
  alterparam c2 = $&b2
  alterparam c3 = $&b3
  alterparam c4 = $&b4
  alterparam c5 = $&b5
  reset
  op
  let vcode[code] = v(vrefs)
  let code = code + 1
end
let steps = vcode[1,63] - vcode[0,62]
let rising = steps gt 0
let nonmono = length(steps) - mean(rising)*length(steps)
let v0 = vcode[0]*1e3
let v63 = vcode[63]*1e3
let v36 = vcode[36]*1e3
let lsb = mean(steps)*1e3
let lsbmin = vecmin(steps)*1e3
let lsbmax = vecmax(steps)*1e3
echo "vref_code0_mv = $&v0"
echo "vref_code36_mv = $&v36"
echo "vref_code63_mv = $&v63"
echo "vref_step_mv = $&lsb"
echo "vref_step_min_mv = $&lsbmin"
echo "vref_step_max_mv = $&lsbmax"
echo "vref_nonmonotonic_steps = $&nonmono"

* settling targets, half a step inside the final code; kept as variables across plots
let halfstep = mean(steps)/2
let hi63 = vcode[63] - halfstep
let lo36 = vcode[36] + halfstep
let hi37 = vcode[37] - halfstep
let lo31 = vcode[31] + halfstep
let v32 = vcode[32]
set hi63 = $&hi63
set lo36 = $&lo36
set hi37 = $&hi37
set lo31 = $&lo31
set v32 = $&v32
set halfstep = $&halfstep

* back to code 0 for the transient
alterparam c0 = 0
alterparam c1 = 0
alterparam c2 = 0
alterparam c3 = 0
alterparam c4 = 0
alterparam c5 = 0
reset

* bias at the operating point
op
let nbias_mv = v(nbias)*1e3
let iref_ua = -i(vcopy)*1e6
let pbias = -i(vddbias)*v(vddbias)*1e3
echo "nbias_mv = $&nbias_mv"
echo "nbias_reference_ua = $&iref_ua"
echo "bias_power_mw = $&pbias"

tran 1p 82n 0 10p

* settling to half a step of the final code; a step that has not settled by the end of its
* 16 ns window reads 16 ns and is named below
let ts63 = 18n
let ts36 = 34n
let ts37 = 50n
let ts31 = 66n
meas tran ts63 when v(vrefs)=$hi63 rise=1 from=2n to=18n
meas tran ts36 when v(vrefs)=$lo36 fall=1 from=18n to=34n
meas tran ts37 when v(vrefs)=$hi37 rise=1 from=34n to=50n
meas tran ts31 when v(vrefs)=$lo31 fall=1 from=50n to=66n
* every bit of the DAC turns at 31 to 32 and can glitch past code 32, so this step's settling
* is the last instant outside half a step of code 32
let carry_window = time ge 66.025n
let carry_outside = abs(v(vrefs) - $v32) gt $halfstep
let ts32 = vecmax(carry_window * carry_outside * time)
if ts32 lt 66.025n
  let ts32 = 66.025n
end
if ts63 ge 18n
  echo "dac step 0 to 63 not settled within 16 ns"
end
if ts36 ge 34n
  echo "dac step 63 to 36 not settled within 16 ns"
end
if ts37 ge 50n
  echo "dac step 36 to 37 not settled within 16 ns"
end
if ts31 ge 66n
  echo "dac step 37 to 31 not settled within 16 ns"
end
if ts32 ge 81.99n
  echo "dac step 31 to 32 not settled within 16 ns"
end
if ts32 ge 74.025n
  echo "dac step 31 to 32 not settled within one 8 ns update"
end
let settle_full = (ts63 - 2.025n)*1e9
let settle_down = (ts36 - 18.025n)*1e9
let settle_step = (ts37 - 34.025n)*1e9
let settle_back = (ts31 - 50.025n)*1e9
let settle_carry = (ts32 - 66.025n)*1e9
echo "dac_settle_0_to_63_ns = $&settle_full"
echo "dac_settle_63_to_36_ns = $&settle_down"
echo "dac_settle_36_to_37_ns = $&settle_step"
echo "dac_settle_37_to_31_ns = $&settle_back"
echo "dac_settle_31_to_32_ns = $&settle_carry"
meas tran nbias_up find v(nbias2) at=50n
let startup_mv = nbias_up*1e3
echo "nbias_after_ramp_mv = $&startup_mv"

* preamp and samplers
meas tran irx avg i(vddrx) from=2n to=50n
let prx = -irx*1.2e3
echo "preamp_samplers_power_mw = $&prx"

* bits: bit k is sampled at 1.0 ns + k UI, by xs1 (CLKB) for even k and xs0 (CLK) for odd k,
* and read 450 ps later off a 1 ps grid. A read that fails leaves got at 2 and counts as an error.
meas tran vsupply avg v(vdd) from=0 to=1n
let vhalf = vsupply/2
set vhalf = $&vhalf
linearize v(q0) v(q1)
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0
let errors = 0
let checked = 0
let k = 2
while k < 96
  let got = 2
  let index = floor((1.45e-9 + k*0.5e-9)/1e-12 + 0.5)
  if k % 2 = 0
    let got = q1[index] gt $vhalf
  else
    let got = q0[index] gt $vhalf
  end
  if got <> sent[k]
    let errors = errors + 1
  end
  let checked = checked + 1
  let k = k + 1
end
echo "bits_checked = $&checked"
echo "bit_errors = $&errors"
let passed = checked - errors
echo "bits_passed = $&passed"
.endc
.end
