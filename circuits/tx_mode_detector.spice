* CIJ mode detector: even, static or odd for each bit slot of the coupled pair, registered one-hot

.subckt tx_mode_detector AE AO BE BO Q QB ME0 ME1 ME2 MO0 MO1 MO2 VDD VSS

* input complements
xiae_n AEN AE VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; four XOR legs
xiae_p AEN AE VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xiao_n AON AO VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xiao_p AON AO VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xibe_n BEN BE VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xibe_p BEN BE VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xibo_n BON BO VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xibo_p BON BO VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u

* previous odd bits
* AO and BO change about 100 ps after the same QB edge, which is the hold margin of these two flops.
xpa AO AOP AOPN QB Q VDD VSS tx_mode_flop
xpb BO BOP BOPN QB Q VDD VSS tx_mode_flop

* even slot, odd bit k-1 to even bit k
xeta AOP AOPN AE AEN TAE VDD VSS tx_mode_xor
xetb BOP BOPN BE BEN TBE VDD VSS tx_mode_xor
xedf AE AEN BE BEN DIFE VDD VSS tx_mode_xor
xesm AE AEN BEN BE SAME VDD VSS tx_mode_xor
xeon TAE TBE RE1 VDD VSS tx_mode_nand
xeev RE1 DIFE RE0 VDD VSS tx_mode_nor
xeod RE1 SAME RE2 VDD VSS tx_mode_nor

* odd slot, even bit k to odd bit k
xota AE AEN AO AON TAO VDD VSS tx_mode_xor
xotb BE BEN BO BON TBO VDD VSS tx_mode_xor
xodf AO AON BO BON DIFO VDD VSS tx_mode_xor
xosm AO AON BON BO SAMO VDD VSS tx_mode_xor
xoon TAO TBO RO1 VDD VSS tx_mode_nand
xoev RO1 DIFO RO0 VDD VSS tx_mode_nor
xood RO1 SAMO RO2 VDD VSS tx_mode_nor

* decoded mode registered on QB, with the same edge that retimes DE and DO for the 2:1 stage
xme0 RE0 ME0 ME0N QB Q VDD VSS tx_mode_flop
xme1 RE1 ME1 ME1N QB Q VDD VSS tx_mode_flop
xme2 RE2 ME2 ME2N QB Q VDD VSS tx_mode_flop
xmr0 RO0 MR0 MR0N QB Q VDD VSS tx_mode_flop
xmr1 RO1 MR1 MR1N QB Q VDD VSS tx_mode_flop
xmr2 RO2 MR2 MR2N QB Q VDD VSS tx_mode_flop

* odd-slot mode passed on while Q is high, so it changes half a clock after the even-slot mode
* and is stable around the later tap edge that captures it
xmo0 MR0 MO0 Q QB VDD VSS tx_mode_latch
xmo1 MR1 MO1 Q QB VDD VSS tx_mode_latch
xmo2 MR2 MO2 Q QB VDD VSS tx_mode_latch

* wire
cwme0 ME0 VSS 3f
cwme1 ME1 VSS 3f
cwme2 ME2 VSS 3f
cwmo0 MO0 VSS 3f
cwmo1 MO1 VSS 3f
cwmo2 MO2 VSS 3f

.ends tx_mode_detector

* flop on CK rising, CKB its complement; QN is the slave node
.subckt tx_mode_flop D Q QN CK CKB VDD VSS
xmn1 D CKB MA VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; master pass gate
xmp1 D CK MA VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmn2 MB MA VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmp2 MB MA VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmn3 MA CK MH1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; master hold
xmn4 MH1 MB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmp3 MA CKB MH2 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmp4 MH2 MB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmn5 MB CK QN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; slave pass gate
xmp5 MB CKB QN VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmn6 Q QN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmp6 Q QN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmn7 QN CKB SH1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; slave hold
xmn8 SH1 Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmp7 QN CK SH2 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmp8 SH2 Q VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
.ends tx_mode_flop

* latch, transparent while EN is high
.subckt tx_mode_latch D Q EN ENB VDD VSS
xmn1 D EN LA VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; pass gate
xmp1 D ENB LA VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmn2 LB LA VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmp2 LB LA VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmn3 LA ENB LH1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; hold
xmn4 LH1 LB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmp3 LA EN LH2 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmp4 LH2 LB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmn5 Q LB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; drives the select flop and wire
xmp5 Q LB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
.ends tx_mode_latch

* Y = A xor B from both polarities of each, two pass gates
.subckt tx_mode_xor A AN B BN Y VDD VSS
xmn1 B AN Y VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmp1 B A Y VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmn2 BN A Y VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmp2 BN AN Y VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
.ends tx_mode_xor

.subckt tx_mode_nand A B Y VDD VSS
xmn1 Y A MID VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmn2 MID B VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmp1 Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmp2 Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
.ends tx_mode_nand

.subckt tx_mode_nor A B Y VDD VSS
xmn1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmn2 Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmp1 Y A MID VDD sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xmp2 MID B VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
.ends tx_mode_nor
