* CIJ compensation clock: delay block, select flops on a tap of the block, 3:1 multiplexer

.subckt tx_cij_clock I DC0 DC1 DC2 DC3 DC4 DC5 DC6 DC7 DC8 ME0 ME1 ME2 MO0 MO1 MO2 CLKT CLKTB VDD VSS

xdelay I DC0 DC1 DC2 DC3 DC4 DC5 DC6 DC7 DC8 CLKD_E CLKD_S CLKD_O TAP TAPB VDD VSS tx_delay_block

* flop clocks, a little after the select switch-over
xtd1 TAPD TAPB VDD VSS sg13g2_inv_2
xtd2 TAPDB TAPD VDD VSS sg13g2_inv_2
cwtd TAPD VSS 3f    ; wire to six flops
cwtdb TAPDB VSS 3f  ; wire to six flops

* even-slot mode for rising CLKT edges, captured while the mux is on the odd-slot flops
xsr0 ME0 SR0N TAPD TAPDB VDD VSS tx_cij_clock_flop
xsr1 ME1 SR1N TAPD TAPDB VDD VSS tx_cij_clock_flop
xsr2 ME2 SR2N TAPD TAPDB VDD VSS tx_cij_clock_flop

* odd-slot mode for falling CLKT edges
xsf0 MO0 SF0N TAPDB TAPD VDD VSS tx_cij_clock_flop
xsf1 MO1 SF1N TAPDB TAPD VDD VSS tx_cij_clock_flop
xsf2 MO2 SF2N TAPDB TAPD VDD VSS tx_cij_clock_flop

* TAPB is low between the last rising copy and the first falling copy, high between the last
* falling copy and the first rising copy, so SEL moves only while the three copies agree. Pass
* gates on TAPB and TAP, then one inverter, keep the switch-over short: at code 9 the window
* after TAPB is under 300 ps at typical and the wide mux legs load SEL heavily.
xsel0 SR0N SF0N TAPB TAP SEL0 VDD VSS tx_cij_clock_select
xsel1 SR1N SF1N TAPB TAP SEL1 VDD VSS tx_cij_clock_select
xsel2 SR2N SF2N TAPB TAP SEL2 VDD VSS tx_cij_clock_select
cwsel0 SEL0 VSS 3f  ; wire
cwsel1 SEL1 VSS 3f  ; wire
cwsel2 SEL2 VSS 3f  ; wire

xmux CLKD_E CLKD_S CLKD_O SEL0 SEL1 SEL2 CLKT CLKTB VDD VSS tx_clock_mux3

.ends tx_cij_clock

* select flop on CK rising, CKB its complement; QB is the inverted output
.subckt tx_cij_clock_flop D QB CK CKB VDD VSS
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
xmn6 Q SA VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmp6 Q SA VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmn7 SA CKB SH1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; slave hold
xmn8 SH1 Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmp7 SA CK SH2 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmp8 SH2 Q VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmn9 QB Q VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u   ; drives a select pass gate
xmp9 QB Q VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
.ends tx_cij_clock_flop

* SEL = not (S ? AN : BN), with S and SB from the tap
.subckt tx_cij_clock_select AN BN S SB SEL VDD VSS
xmn1 AN S X VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmp1 AN SB X VDD sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xmn2 BN SB X VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmp2 BN S X VDD sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xmn3 SEL X VSS VSS sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u   ; about 40 fF: a wide enable gate and its complement inverter
xmp3 SEL X VDD VDD sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
.ends tx_cij_clock_select
