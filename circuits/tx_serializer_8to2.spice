* tx_serializer_8to2: 8 x 250 Mb/s to even and odd 1 Gb/s streams

.subckt tx_serializer_8to2 D0 D1 D2 D3 D4 D5 D6 D7 CK250 CK500 Q QB DE DO VDD VSS

* load clock
* CK250 is retimed on QB, so the word is loaded on the first QB rising edge after CK250 falls (about
* 2.65 ns after CK250 rises at typical), half a slot away from the select change and from the last
* read of the old word. D0..D7 must hold still from 2.4 to 3.0 ns after CK250 rises, so a launch on
* CK250 rising that reaches the pins within 2.4 ns is safe. D0 leaves on DE at the next QB rising
* edge after the load, then D2, D4 and D6 on the following three.
xfl CK250 ldr ldrn QB Q VDD VSS tx_serializer_8to2_flop
XMNL1 ld ldr VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; eight flop clocks and wire
XMPL1 ld ldr VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMNL2 ldb ldrn VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; from the other flop node, so ld and ldb cross together
XMPL2 ldb ldrn VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* word register
xr0 D0 r0 r0n ld ldb VDD VSS tx_serializer_8to2_flop
xr1 D1 r1 r1n ld ldb VDD VSS tx_serializer_8to2_flop
xr2 D2 r2 r2n ld ldb VDD VSS tx_serializer_8to2_flop
xr3 D3 r3 r3n ld ldb VDD VSS tx_serializer_8to2_flop
xr4 D4 r4 r4n ld ldb VDD VSS tx_serializer_8to2_flop
xr5 D5 r5 r5n ld ldb VDD VSS tx_serializer_8to2_flop
xr6 D6 r6 r6n ld ldb VDD VSS tx_serializer_8to2_flop
xr7 D7 r7 r7n ld ldb VDD VSS tx_serializer_8to2_flop

* 4:1 select, retimed on QB so that it moves just after the QB edge that sampled the old bit and
* has the whole slot to settle; the retimed count (CK250 CK500) 00 01 10 11 reads bits 0 2 4 6
xfs CK500 s0 s0n QB Q VDD VSS tx_serializer_8to2_flop
XMNS1 s1 ldrn VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; S1 from the load flop, which holds CK250 retimed on QB
XMPS1 s1 ldrn VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMNS2 s1n ldr VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; its own inverter, so the select adds no load to ld
XMPS2 s1n ldr VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xme r0 r2 r4 r6 s0 s0n s1 s1n me VDD VSS tx_serializer_8to2_mux
xmo r1 r3 r5 r7 s0 s0n s1 s1n mo VDD VSS tx_serializer_8to2_mux

* even retiming flop on QB rising, Q is its complement clock
XMNE1 me Q ea VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; master pass gate
XMPE1 me QB ea VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMNE2 eb ea VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; drives slave pass gate
XMPE2 eb ea VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMNE3 ea QB ef1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; master hold, clocked inverter
XMNE4 ef1 eb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMPE3 ea Q ef2 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMPE4 ef2 eb VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMNE5 eb QB ec VSS sg13_lv_nmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u ; slave pass gate: sets clock to DE
XMPE5 eb Q ec VDD sg13_lv_pmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u
XMNE6 ed ec VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMPE6 ed ec VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMNE7 ec Q eg1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; slave hold
XMNE8 eg1 ed VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMPE7 ec QB eg2 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMPE8 eg2 ed VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMNE9 DE ec VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u ; drives 15 fF
XMPE9 DE ec VDD VDD sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u

* odd retiming flop, same as even
XMNO1 mo Q oa VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMPO1 mo QB oa VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMNO2 ob oa VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMPO2 ob oa VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMNO3 oa QB of1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMNO4 of1 ob VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMPO3 oa Q of2 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMPO4 of2 ob VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMNO5 ob QB oc VSS sg13_lv_nmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
XMPO5 ob Q oc VDD sg13_lv_pmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u
XMNO6 od oc VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMPO6 od oc VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMNO7 oc Q og1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMNO8 og1 od VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMPO7 oc QB og2 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMPO8 og2 od VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMNO9 DO oc VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMPO9 DO oc VDD VDD sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u

* wire
C1 ld VSS 5f
C4 ldb VSS 5f
C2 me VSS 1f
C3 mo VSS 1f

.ends tx_serializer_8to2

* flop on CK rising, CKB its complement; QN is the slave node
.subckt tx_serializer_8to2_flop D Q QN CK CKB VDD VSS
XMN1 D CKB ma VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; master pass gate
XMP1 D CK ma VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMN2 mb ma VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP2 mb ma VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN3 ma CK mh1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; master hold
XMN4 mh1 mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP3 ma CKB mh2 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMP4 mh2 mb VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMN5 mb CK QN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; slave pass gate
XMP5 mb CKB QN VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMN6 Q QN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; drives two select pass gates
XMP6 Q QN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN7 QN CKB sh1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; slave hold
XMN8 sh1 Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP7 QN CK sh2 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMP8 sh2 Q VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
.ends tx_serializer_8to2_flop

* 4:1 pass-gate tree, X = A(2 S1 + S0)
.subckt tx_serializer_8to2_mux A0 A1 A2 A3 S0 S0N S1 S1N X VDD VSS
XMN1 A0 S0N m01 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP1 A0 S0 m01 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMN2 A1 S0 m01 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP2 A1 S0N m01 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMN3 A2 S0N m23 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP3 A2 S0 m23 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMN4 A3 S0 m23 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP4 A3 S0N m23 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMN5 m01 S1N X VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP5 m01 S1 X VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMN6 m23 S1 X VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP6 m23 S1N X VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
.ends tx_serializer_8to2_mux
