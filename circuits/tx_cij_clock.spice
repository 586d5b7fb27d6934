* CIJ compensation clock: delay block, select flops on a tap of the block, 3:1 multiplexer

.subckt tx_cij_clock I DC0 DC1 DC2 DC3 DC4 DC5 DC6 DC7 DC8 ME0 ME1 ME2 MO0 MO1 MO2 CLKT CLKTB VDD VSS

xdelay I DC0 DC1 DC2 DC3 DC4 DC5 DC6 DC7 DC8 CLKD_E CLKD_S CLKD_O TAP TAPB VDD VSS tx_delay_block

* flop clocks, a little after the select switch-over
xtd1 TAPD TAPB VDD VSS sg13g2_inv_2
xtd2 TAPDB TAPD VDD VSS sg13g2_inv_2
cwtd TAPD VSS 3f    ; wire to six flops
cwtdb TAPDB VSS 3f  ; wire to six flops

* even-slot mode for rising CLKT edges, captured while the PMOS enables are all off
xsr0 ME0 SR0 SR0N TAPD TAPDB VDD VSS tx_cij_clock_flop
xsr1 ME1 SR1 SR1N TAPD TAPDB VDD VSS tx_cij_clock_flop
xsr2 ME2 SR2 SR2N TAPD TAPDB VDD VSS tx_cij_clock_flop

* odd-slot mode for falling CLKT edges, captured while the NMOS enables are all off
xsf0 MO0 SF0 SF0N TAPDB TAPD VDD VSS tx_cij_clock_flop
xsf1 MO1 SF1 SF1N TAPDB TAPD VDD VSS tx_cij_clock_flop
xsf2 MO2 SF2 SF2N TAPDB TAPD VDD VSS tx_cij_clock_flop

* leg enables, gated by TAPB
* TAPB is low between the last rising copy and the first falling copy, high between the last
* falling copy and the first rising copy. The NMOS enables follow the falling-slot mode while
* TAPB is low and the PMOS enables the rising-slot mode while it is high, so each switch-over
* is one gate after TAPB. A mux of the two modes ahead of the legs took five stages and missed
* the window at code 9 at the slow corner.
xen0 SF0N TAPB ENN0 VDD VSS tx_cij_clock_nor
xen1 SF1N TAPB ENN1 VDD VSS tx_cij_clock_nor
xen2 SF2N TAPB ENN2 VDD VSS tx_cij_clock_nor
xep0 SR0 TAPB ENPB0 VDD VSS tx_cij_clock_nand
xep1 SR1 TAPB ENPB1 VDD VSS tx_cij_clock_nand
xep2 SR2 TAPB ENPB2 VDD VSS tx_cij_clock_nand
cwen0 ENN0 VSS 3f   ; wire
cwen1 ENN1 VSS 3f   ; wire
cwen2 ENN2 VSS 3f   ; wire
cwep0 ENPB0 VSS 3f  ; wire
cwep1 ENPB1 VSS 3f  ; wire
cwep2 ENPB2 VSS 3f  ; wire

xmux CLKD_E CLKD_S CLKD_O ENN0 ENN1 ENN2 ENPB0 ENPB1 ENPB2 CLKT CLKTB VDD VSS tx_clock_mux3

.ends tx_cij_clock

* select flop on CK rising, CKB its complement
.subckt tx_cij_clock_flop D Q QB CK CKB VDD VSS
xmn1 D CKB MA VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; master pass gate
xmp1 D CK MA VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmn2 MB MA VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmp2 MB MA VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmn3 MA CK MH1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; master hold
xmn4 MH1 MB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmp3 MA CKB MH2 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmp4 MH2 MB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmn5 MB CK SA VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; slave pass gate
xmp5 MB CKB SA VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmn6 Q SA VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmp6 Q SA VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmn7 SA CKB SH1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; slave hold
xmn8 SH1 Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmp7 SA CK SH2 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmp8 SH2 Q VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmn9 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmp9 QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
.ends tx_cij_clock_flop

* NMOS enable, Y = not (A or T); T switches, so its devices sit next to the output
.subckt tx_cij_clock_nor A T Y VDD VSS
xmn1 Y T VSS VSS sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u   ; about 30 fF: one wide NMOS enable
xmn2 Y A VSS VSS sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
xmp1 Y T MID VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=3.48p ad=2.28p ps=25.16u pd=12.76u
xmp2 MID A VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=3.48p ad=2.28p ps=25.16u pd=12.76u
.ends tx_cij_clock_nor

* PMOS enable, Y = not (A and T)
.subckt tx_cij_clock_nand A T Y VDD VSS
xmn1 Y T MID VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=1.52p ps=17.16u pd=8.76u   ; about 50 fF: one wide PMOS enable
xmn2 MID A VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=1.52p ps=17.16u pd=8.76u
xmp1 Y T VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.52p ps=17.16u pd=8.76u
xmp2 Y A VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.52p ps=17.16u pd=8.76u
.ends tx_cij_clock_nand
