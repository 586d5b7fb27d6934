TX clock path: tx_clock_buffer, tx_clock_divider and two tx_serializer_8to2, three words

* supplies, one per block for power
vdd vdd 0 {vdd}
vbuf vdd vdd_buf 0
vdiv vdd vdd_div 0
vsera vdd vdd_sera 0
vserb vdd vdd_serb 0

* bench I and Q, 50 ps ramps (30 ps 20-80 %) through 50 ohm, I rises at k ns, Q 250 ps later
vi isrc 0 pulse(0 {vdd} 0.975n 50p 50p 450p 1n)
vq qsrc 0 pulse(0 {vdd} 1.225n 50p 50p 450p 1n)
ri isrc i_in 50
rq qsrc q_in 50

* reset released 750 ps after the I_IN edge at 3 ns
vrst rsrc 0 pwl(0 0 3.725n 0 3.775n {vdd})
rrst rsrc rstb 1k

* data from the logic, 50 ps edges through 1 kohm, changing 1 ns after CK250 rises
.subckt dsrc out w0=0 w1=0 w2=0
vd s 0 pwl(0 {vdd*(1-w0)} 6.5n {vdd*(1-w0)} 6.55n {vdd*w0} 10.5n {vdd*w0} 10.55n {vdd*w1}
+ 14.5n {vdd*w1} 14.55n {vdd*w2} 18.5n {vdd*w2} 18.55n {vdd*(1-w2)})
rd s out 1k
cd out 0 5f
.ends

* line A words (D0..D7): 10110010 01101001 11001101
xa0 da0 dsrc w0=1 w1=0 w2=1
xa1 da1 dsrc w0=0 w1=1 w2=1
xa2 da2 dsrc w0=1 w1=1 w2=0
xa3 da3 dsrc w0=1 w1=0 w2=0
xa4 da4 dsrc w0=0 w1=1 w2=1
xa5 da5 dsrc w0=0 w1=0 w2=1
xa6 da6 dsrc w0=1 w1=0 w2=0
xa7 da7 dsrc w0=0 w1=1 w2=1

* line B words: 01001101 11100010 00111010
xb0 db0 dsrc w0=0 w1=1 w2=0
xb1 db1 dsrc w0=1 w1=1 w2=0
xb2 db2 dsrc w0=0 w1=1 w2=1
xb3 db3 dsrc w0=0 w1=0 w2=1
xb4 db4 dsrc w0=1 w1=0 w2=1
xb5 db5 dsrc w0=1 w1=0 w2=0
xb6 db6 dsrc w0=0 w1=1 w2=1
xb7 db7 dsrc w0=1 w1=0 w2=0

* blocks
xbuf i_in q_in i ib q qb vdd_buf 0 tx_clock_buffer
xdiv i ib rstb ck500 ck500b ck250 ck250b ck125 ck125b vdd_div 0 tx_clock_divider
xsera da0 da1 da2 da3 da4 da5 da6 da7 ck250 ck500 q qb ae ao vdd_sera 0 tx_serializer_8to2
xserb db0 db1 db2 db3 db4 db5 db6 db7 ck250 ck500 q qb be bo vdd_serb 0 tx_serializer_8to2

* loads of the other blocks: the compensation clock and the mode detector as transistors at
* code 5, the clock drivers 15 fF on each phase, the 2:1 stage's retiming flops 4 fF on Q and QB
vdc5 dc5s 0 {vdd}
rdc5 dc5s dch 1k
xcij i dch dch dch dch dch 0 0 0 0 me0 me1 me2 mo0 mo1 mo2 clkt clktb vdd 0 tx_cij_clock
cwt clkt 0 5f    ; wire to the 2:1 stage, outside the drawn block
cwtb clktb 0 5f  ; wire to the 2:1 stage, outside the drawn block
xmode ae ao be bo q qb me0 me1 me2 mo0 mo1 mo2 vdd 0 tx_mode_detector
ci_drv i 0 15f
cib_drv ib 0 15f
cq_drv q 0 15f
cqb_drv qb 0 15f
cq_ser q 0 4f
cqb_ser qb 0 4f
* DE and DO: 2:1 retiming flop and wire
cae ae 0 5f
cao ao 0 5f
cbe be 0 5f
cbo bo 0 5f
* divider outputs: logic clock on CK125, mode detector on the complements
cck125 ck125 0 15f
cck125b ck125b 0 5f
cck250b ck250b 0 5f
cck500b ck500b 0 5f

* wire
cw_i i 0 10f
cw_ib ib 0 10f
cw_q q 0 10f
cw_qb qb 0 10f
cw_ck500 ck500 0 10f
cw_ck250 ck250 0 10f

.tran 5p 21n

.control
set num_threads=1
run

* buffer delay and crossings at the I_IN edge at 10 ns
meas tran t_iin when v(i_in)=0.6 rise=10
meas tran t_ir when v(i)=0.6 rise=10
meas tran t_ibf when v(ib)=0.6 fall=10
meas tran t_if when v(i)=0.6 fall=10
meas tran t_ibr when v(ib)=0.6 rise=10
meas tran t_qr when v(q)=0.6 rise=10
meas tran t_qbf when v(qb)=0.6 fall=10
meas tran t_qf when v(q)=0.6 fall=10
meas tran t_qbr when v(qb)=0.6 rise=10
let delay_iin_to_i = (t_ir - t_iin)*1e12
let skew_i_ib_rise = (t_ir - t_ibf)*1e12
let skew_i_ib_fall = (t_if - t_ibr)*1e12
let skew_q_qb_rise = (t_qr - t_qbf)*1e12
let skew_q_qb_fall = (t_qf - t_qbr)*1e12
let skew_i_ib = max(abs(skew_i_ib_rise), abs(skew_i_ib_fall))
let skew_q_qb = max(abs(skew_q_qb_rise), abs(skew_q_qb_fall))
let q_after_i = (t_qr - t_ir)*1e12
meas tran t_qbr10 when v(qb)=0.6 rise=10
let qb_after_i = (t_qbr10 - t_ir)*1e12
echo "delay_iin_to_i_ps = $&delay_iin_to_i"
echo "skew_i_ib_rise_ps = $&skew_i_ib_rise"
echo "skew_i_ib_fall_ps = $&skew_i_ib_fall"
echo "skew_q_qb_rise_ps = $&skew_q_qb_rise"
echo "skew_q_qb_fall_ps = $&skew_q_qb_fall"
echo "skew_i_ib_ps = $&skew_i_ib"
echo "skew_q_qb_ps = $&skew_q_qb"
echo "q_after_i_ps = $&q_after_i"
echo "qb_after_i_ps = $&qb_after_i"

* divider phase after reset: which I rising edge after RSTB makes each output rise
meas tran t_rst when v(rstb)=0.6 rise=1
meas tran t_i1 when v(i)=0.6 rise=1 td=$&t_rst
meas tran t_c500 when v(ck500)=0.6 rise=1 td=$&t_rst
meas tran t_c250 when v(ck250)=0.6 rise=1 td=$&t_rst
meas tran t_c125 when v(ck125)=0.6 rise=1 td=$&t_rst
let ck500_rise_edge = floor((t_c500 - t_i1)/1e-9) + 1
let ck250_rise_edge = floor((t_c250 - t_i1)/1e-9) + 1
let ck125_rise_edge = floor((t_c125 - t_i1)/1e-9) + 1
let delay_i_to_ck500 = (t_c500 - t_i1)*1e12
let delay_i_to_ck250 = (t_c250 - t_i1 - 1e-9)*1e12
let d_change_after_ck250 = (6.525e-9 - t_c250)*1e12
echo "ck500_rise_edge = $&ck500_rise_edge"
echo "ck250_rise_edge = $&ck250_rise_edge"
echo "ck125_rise_edge = $&ck125_rise_edge"
echo "delay_i_to_ck500_ps = $&delay_i_to_ck500"
echo "delay_i_to_ck250_ps = $&delay_i_to_ck250"
echo "d_change_after_ck250_ps = $&d_change_after_ck250"

* DE and DO against the words sent
* QB rise n follows the I_IN edge at n ns. D0 of the first word leaves on the QB rise of the
* fifth I edge after reset, the I_IN edge at 8 ns.
compose exp_ae values 1 1 0 1 0 1 1 0 1 0 1 0
compose exp_ao values 0 1 0 0 1 0 0 1 1 0 1 1
compose exp_be values 0 0 1 0 1 1 0 1 0 1 1 1
compose exp_bo values 1 0 1 1 1 0 0 0 0 1 0 0
let bits_sent = 0
let bits_ok = 0
let change_min = 1
let change_max = -1
let j = 0
while j lt 12
  let nrise = 8 + j
  let tq = -1
  meas tran tq when v(qb)=0.6 rise=$&nrise
  let tsample = tq + 0.5e-9
  foreach line ae ao be bo
    let level = -10
    meas tran level find v($line) at=$&tsample
    let bit = level gt 0.6
    let sent = exp_{$line}[$&j]
    let bits_sent = bits_sent + 1
    if (level gt -5) and (bit eq sent)
      let bits_ok = bits_ok + 1
    end
    if j > 0
      let jp = j - 1
      let before = exp_{$line}[$&jp]
      if before ne sent
        let tc = -1
        meas tran tc when v($line)=0.6 cross=1 td=$&tq
        let change = tc - tq
        if tc lt 0
          let change = 1
        end
        if change lt change_min
          let change_min = change
        end
        if change gt change_max
          let change_max = change
        end
      end
    end
  end
  let j = j + 1
end
let de_do_change_min = change_min*1e12
let de_do_change_max = change_max*1e12
echo "bits_sent = $&bits_sent"
echo "bits_ok = $&bits_ok"
echo "de_do_change_min_ps = $&de_do_change_min"
echo "de_do_change_max_ps = $&de_do_change_max"

* supply power over the three words
meas tran vsupply find v(vdd) at=10n
meas tran i_buf avg i(vbuf) from=8n to=20n
meas tran i_div avg i(vdiv) from=8n to=20n
meas tran i_sera avg i(vsera) from=8n to=20n
meas tran i_serb avg i(vserb) from=8n to=20n
let power_buffer = i_buf*vsupply*1e6
let power_divider = i_div*vsupply*1e6
let power_serializer_a = i_sera*vsupply*1e6
let power_serializer_b = i_serb*vsupply*1e6
let power_buffer_divider = power_buffer + power_divider
echo "power_buffer_uw = $&power_buffer"
echo "power_divider_uw = $&power_divider"
echo "power_buffer_divider_uw = $&power_buffer_divider"
echo "power_serializer_a_uw = $&power_serializer_a"
echo "power_serializer_b_uw = $&power_serializer_b"
rusage time
.endc

.end
