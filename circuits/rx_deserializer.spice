* rx_deserializer: 1:4 of the four sampler streams with its own divide by 4, hand-written flops

.subckt rx_deserializer SD0 SD1 SE0 SE1 CLK RSTB RXD0 RXD1 RXD2 RXD3 RXD4 RXD5 RXD6 RXD7
+ RXE0 RXE1 RXE2 RXE3 RXE4 RXE5 RXE6 RXE7 RXCLK250 VDD VSS

* clock input
XMNC1 cka CLK VSS VSS sg13_lv_nmos w=0.7u l=0.13u as=0.203p ad=0.203p ps=1.98u pd=1.98u ; light load on the interpolator
XMPC1 cka CLK VDD VDD sg13_lv_pmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u

* complementary split
XMNC2 ckb cka VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; fanout 3 into drivers
XMPC2 ckb cka VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMNC3 cka VDD ckc VSS sg13_lv_nmos w=1.3u l=0.13u as=0.377p ad=0.377p ps=3.18u pd=3.18u ; pass gate matched to MNC2 inverter
XMPC3 cka VSS ckc VDD sg13_lv_pmos w=2.6u l=0.13u as=0.754p ad=0.754p ps=5.78u pd=5.78u
XMNC4 ckb ckc VSS VSS sg13_lv_nmos w=0.35u l=0.13u as=0.1015p ad=0.1015p ps=1.28u pd=1.28u ; split latch
XMPC4 ckb ckc VDD VDD sg13_lv_pmos w=0.7u l=0.13u as=0.203p ad=0.203p ps=1.98u pd=1.98u
XMNC5 ckc ckb VSS VSS sg13_lv_nmos w=0.35u l=0.13u as=0.1015p ad=0.1015p ps=1.28u pd=1.28u
XMPC5 ckc ckb VDD VDD sg13_lv_pmos w=0.7u l=0.13u as=0.203p ad=0.203p ps=1.98u pd=1.98u

* clock drivers: ckp follows CLK, ckn is its complement
XMNC6 ckn ckb VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; about 60 fF: 21 flops and wire
XMPC6 ckn ckb VDD VDD sg13_lv_pmos w=4.2u l=0.13u as=1.218p ad=1.218p ps=8.98u pd=8.98u
XMNC7 ckp ckc VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMPC7 ckp ckc VDD VDD sg13_lv_pmos w=4.2u l=0.13u as=1.218p ad=1.218p ps=8.98u pd=8.98u
XMNC8 ckp ckn VSS VSS sg13_lv_nmos w=0.7u l=0.13u as=0.203p ad=0.203p ps=1.98u pd=1.98u ; output latch keeps the pair overlap short
XMPC8 ckp ckn VDD VDD sg13_lv_pmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u
XMNC9 ckn ckp VSS VSS sg13_lv_nmos w=0.7u l=0.13u as=0.203p ad=0.203p ps=1.98u pd=1.98u
XMPC9 ckn ckp VDD VDD sg13_lv_pmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u

* divide by 4 on CLK rising: a two-flop Johnson counter, cleared on the clock edges while RSTB
* is low, so the clock must run during reset (it does, from the interpolator)
XMNR1 rst RSTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; two gate loads
XMPR1 rst RSTB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMNA1 d0 n1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; d0 = not n1, held low in reset
XMNA2 d0 rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMPA1 d0a n1 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMPA2 d0 rst d0a VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMNB0 n0b n0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMPB0 n0b n0 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMNB1 d1 n0b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; d1 = n0, held low in reset
XMNB2 d1 rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMPB1 d1a n0b VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMPB2 d1 rst d1a VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdv0 d0 n0 ckp ckn VDD VSS rx_deserializer_flop
xdv1 d1 n1 ckp ckn VDD VSS rx_deserializer_flop

* word register load pair, from n1
XMNL1 ldb n1 VSS VSS sg13_lv_nmos w=0.7u l=0.13u as=0.203p ad=0.203p ps=1.98u pd=1.98u
XMPL1 ldb n1 VDD VDD sg13_lv_pmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u
XMNL2 ldp ldb VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; sixteen flops and wire
XMPL2 ldp ldb VDD VDD sg13_lv_pmos w=4.2u l=0.13u as=1.218p ad=1.218p ps=8.98u pd=8.98u
XMNL3 ldn ldp VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMPL3 ldn ldp VDD VDD sg13_lv_pmos w=4.2u l=0.13u as=1.218p ad=1.218p ps=8.98u pd=8.98u

* RXCLK250 rises 2 ns after the word register loads
XMNK1 RXCLK250 n1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; logic clock input and wire
XMPK1 RXCLK250 n1 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* capture on CLK rising
* SD1 and SE0 change 100 ps after the falling CLK edge and 100 ps after the edge clock, so they
* are taken on CLK rising and handed to the falling-edge chains half a cycle later.
xcd1 SD1 sd1r ckp ckn VDD VSS rx_deserializer_flop
xce0 SE0 se0r ckp ckn VDD VSS rx_deserializer_flop

* data chains on CLK falling
xa0 SD0 a0 ckn ckp VDD VSS rx_deserializer_flop
xa1 a0 a1 ckn ckp VDD VSS rx_deserializer_flop
xa2 a1 a2 ckn ckp VDD VSS rx_deserializer_flop
xa3 a2 a3 ckn ckp VDD VSS rx_deserializer_flop
xa4 a3 a4 ckn ckp VDD VSS rx_deserializer_flop
xb0 sd1r b0 ckn ckp VDD VSS rx_deserializer_flop
xb1 b0 b1 ckn ckp VDD VSS rx_deserializer_flop
xb2 b1 b2 ckn ckp VDD VSS rx_deserializer_flop
xb3 b2 b3 ckn ckp VDD VSS rx_deserializer_flop

* edge chains on CLK falling
xe0 se0r e0 ckn ckp VDD VSS rx_deserializer_flop
xe1 e0 e1 ckn ckp VDD VSS rx_deserializer_flop
xe2 e1 e2 ckn ckp VDD VSS rx_deserializer_flop
xe3 e2 e3 ckn ckp VDD VSS rx_deserializer_flop
xf0 SE1 f0 ckn ckp VDD VSS rx_deserializer_flop
xf1 f0 f1 ckn ckp VDD VSS rx_deserializer_flop
xf2 f1 f2 ckn ckp VDD VSS rx_deserializer_flop
xf3 f2 f3 ckn ckp VDD VSS rx_deserializer_flop

* word register
* The word register loads on CLK rising edges 4j+2 after RSTB rises and settles about 0.7 ns
* later. It has no reset, so the word read at the first RXCLK250 rise after reset is not valid.
* It holds the SD0 samples of CLK rising edges 4j-3 to 4j and the SD1 samples of the falling
* edges after each, and the edge samples taken 250 ps after each of those. RXCLK250 rises about
* 0.45 ns after CLK rising edge 4j+4 and reads it, 7.5 ns after the RXD0 sample (typical).
xwd0 a4 RXD0 ldp ldn VDD VSS rx_deserializer_flop
xwd1 b3 RXD1 ldp ldn VDD VSS rx_deserializer_flop
xwd2 a3 RXD2 ldp ldn VDD VSS rx_deserializer_flop
xwd3 b2 RXD3 ldp ldn VDD VSS rx_deserializer_flop
xwd4 a2 RXD4 ldp ldn VDD VSS rx_deserializer_flop
xwd5 b1 RXD5 ldp ldn VDD VSS rx_deserializer_flop
xwd6 a1 RXD6 ldp ldn VDD VSS rx_deserializer_flop
xwd7 b0 RXD7 ldp ldn VDD VSS rx_deserializer_flop
xwe0 e3 RXE0 ldp ldn VDD VSS rx_deserializer_flop
xwe1 f3 RXE1 ldp ldn VDD VSS rx_deserializer_flop
xwe2 e2 RXE2 ldp ldn VDD VSS rx_deserializer_flop
xwe3 f2 RXE3 ldp ldn VDD VSS rx_deserializer_flop
xwe4 e1 RXE4 ldp ldn VDD VSS rx_deserializer_flop
xwe5 f1 RXE5 ldp ldn VDD VSS rx_deserializer_flop
xwe6 e0 RXE6 ldp ldn VDD VSS rx_deserializer_flop
xwe7 f0 RXE7 ldp ldn VDD VSS rx_deserializer_flop

* wire
C1 ckp VSS 8f
C2 ckn VSS 8f
C3 ldp VSS 8f
C4 ldn VSS 8f

.ends rx_deserializer

* chain flop on a shared clock pair, rising edge of CK
* The clock pair comes from the block's own drivers, so each flop carries no clock inverters.
.subckt rx_deserializer_flop D Q CK CKB VDD VSS
XMN1 D CKB ma VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; master pass gate
XMP1 D CK ma VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMN2 mb ma VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP2 mb ma VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN3 ma CK mh1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; master hold
XMN4 mh1 mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP3 ma CKB mh2 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMP4 mh2 mb VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMN5 mb CK sa VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; slave pass gate
XMP5 mb CKB sa VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMN6 Q sa VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; next flop and word register
XMP6 Q sa VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN7 sa CKB sh1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; slave hold
XMN8 sh1 Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP7 sa CK sh2 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMP8 sh2 Q VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
.ends rx_deserializer_flop
