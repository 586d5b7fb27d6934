RX deserializer: rx_deserializer with known sampler streams, three words

* supplies
vdd vdd 0 {vdd}
vdes vdd vdd_des 0

* data interpolator clock, 40 ps ramps through 200 ohm, rising at k ns
vclk csrc 0 pulse(0 {vdd} 0.98n 40p 40p 460p 1n)
rclk csrc clk 200

* reset released 450 ps after the CLK edge at 3 ns
vrst rsrc 0 pwl(0 0 3.425n 0 3.475n {vdd})
rrst rsrc rstb 1k

* sampler output: settles 100 ps after its clock edge, one bit a ns from t0, 1 kohm source
.subckt ssrc out t0=0 b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0 b8=0 b9=0 b10=0 b11=0
vs s 0 pwl(0 0 {t0-25p} 0 {t0+25p} {vdd*b0}
+ {t0+0.975n} {vdd*b0} {t0+1.025n} {vdd*b1} {t0+1.975n} {vdd*b1} {t0+2.025n} {vdd*b2}
+ {t0+2.975n} {vdd*b2} {t0+3.025n} {vdd*b3} {t0+3.975n} {vdd*b3} {t0+4.025n} {vdd*b4}
+ {t0+4.975n} {vdd*b4} {t0+5.025n} {vdd*b5} {t0+5.975n} {vdd*b5} {t0+6.025n} {vdd*b6}
+ {t0+6.975n} {vdd*b6} {t0+7.025n} {vdd*b7} {t0+7.975n} {vdd*b7} {t0+8.025n} {vdd*b8}
+ {t0+8.975n} {vdd*b8} {t0+9.025n} {vdd*b9} {t0+9.975n} {vdd*b9} {t0+10.025n} {vdd*b10}
+ {t0+10.975n} {vdd*b10} {t0+11.025n} {vdd*b11} {t0+11.975n} {vdd*b11} {t0+12.025n} {vdd*(1-b11)})
rs s out 1k
cs out 0 3f
.ends

* words sent, RXD0..RXD7: 10110100 01110010 11001001
* edge words, RXE0..RXE7: 00111001 10010110 01001110
* SD0 and SE0 follow CLK rising from the edge at 4 ns, SD1 and SE1 the falling edges, SE 250 ps later
xsd0 sd0 ssrc t0=4.1n b0=1 b1=1 b2=0 b3=0 b4=0 b5=1 b6=0 b7=1 b8=1 b9=0 b10=1 b11=0
xsd1 sd1 ssrc t0=4.6n b0=0 b1=1 b2=1 b3=0 b4=1 b5=1 b6=0 b7=0 b8=1 b9=0 b10=0 b11=1
xse0 se0 ssrc t0=4.35n b0=0 b1=1 b2=1 b3=0 b4=1 b5=0 b6=0 b7=1 b8=0 b9=0 b10=1 b11=1
xse1 se1 ssrc t0=4.85n b0=0 b1=1 b2=0 b3=1 b4=0 b5=1 b6=1 b7=0 b8=1 b9=0 b10=1 b11=0

* block
xdes sd0 sd1 se0 se1 clk rstb rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7
+ rxe0 rxe1 rxe2 rxe3 rxe4 rxe5 rxe6 rxe7 rxclk250 vdd_des 0 rx_deserializer

* logic inputs and wire
crxd0 rxd0 0 5f
crxd1 rxd1 0 5f
crxd2 rxd2 0 5f
crxd3 rxd3 0 5f
crxd4 rxd4 0 5f
crxd5 rxd5 0 5f
crxd6 rxd6 0 5f
crxd7 rxd7 0 5f
crxe0 rxe0 0 5f
crxe1 rxe1 0 5f
crxe2 rxe2 0 5f
crxe3 rxe3 0 5f
crxe4 rxe4 0 5f
crxe5 rxe5 0 5f
crxe6 rxe6 0 5f
crxe7 rxe7 0 5f
crxclk rxclk250 0 15f

.tran 5p 20n

.control
set num_threads=1
run
rusage time

* RXCLK250 rise 1 after reset reads a partial word, rises 2 to 4 read the three words
compose exp_rxd0 values 1 0 1
compose exp_rxd1 values 0 1 1
compose exp_rxd2 values 1 1 0
compose exp_rxd3 values 1 1 0
compose exp_rxd4 values 0 0 1
compose exp_rxd5 values 1 0 0
compose exp_rxd6 values 0 1 0
compose exp_rxd7 values 0 0 1
compose exp_rxe0 values 0 1 0
compose exp_rxe1 values 0 0 1
compose exp_rxe2 values 1 0 0
compose exp_rxe3 values 1 1 0
compose exp_rxe4 values 1 0 1
compose exp_rxe5 values 0 1 1
compose exp_rxe6 values 0 1 1
compose exp_rxe7 values 1 0 0
meas tran t_rst when v(rstb)=0.6 rise=1
let bits_sent = 0
let bits_ok = 0
let w = 0
while w lt 3
  let nrise = w + 2
  let tread = -1
  meas tran tread when v(rxclk250)=0.6 rise=$&nrise td=$&t_rst
  foreach bit rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rxe0 rxe1 rxe2 rxe3 rxe4 rxe5 rxe6 rxe7
    let level = -10
    meas tran level find v($bit) at=$&tread
    let seen = level gt 0.6
    let sent = exp_{$bit}[$&w]
    let bits_sent = bits_sent + 1
    if (tread gt 0) and (level gt -5) and (seen eq sent)
      let bits_ok = bits_ok + 1
    end
  end
  let w = w + 1
end
echo "bits_sent = $&bits_sent"
echo "bits_ok = $&bits_ok"

* latency of the first word: SD0 sample on the CLK edge at 4 ns to RXD0 and to the reading edge
meas tran t_sample when v(clk)=0.6 rise=1 td=3.9n
meas tran t_word when v(rxd0)=0.6 rise=1 td=8n
meas tran t_read when v(rxclk250)=0.6 rise=2 td=$&t_rst
let latency_to_word = (t_word - t_sample)*1e9
let latency_to_read = (t_read - t_sample)*1e9
let word_setup_to_rxclk250 = (t_read - t_word)*1e12
let rxclk250_after_clk = (t_read - t_sample - 7e-9)*1e12
echo "latency_to_word_ns = $&latency_to_word"
echo "latency_to_read_ns = $&latency_to_read"
echo "word_setup_to_rxclk250_ps = $&word_setup_to_rxclk250"
echo "rxclk250_after_clk_ps = $&rxclk250_after_clk"

* supply power over the three words
meas tran vsupply find v(vdd) at=10n
meas tran i_des avg i(vdes) from=8n to=20n
let power_deserializer = i_des*vsupply*1e6
echo "power_deserializer_uw = $&power_deserializer"
.endc

.end
