* CIJ compensation clock: delay block, select flops on a tap of the block, 3:1 multiplexer

.subckt tx_cij_clock I DC0 DC1 DC2 DC3 DC4 DC5 DC6 DC7 DC8 ME0 ME1 ME2 MO0 MO1 MO2 CLKT CLKTB VDD VSS

xdelay I DC0 DC1 DC2 DC3 DC4 DC5 DC6 DC7 DC8 CLKD_E CLKD_S CLKD_O TAP TAPB VDD VSS tx_delay_block

* flop clocks, a little after the select switch-over
xtd1_n TAPD TAPB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 as=1.05p ad=0.6p ps=8.1u pd=4u   ; four times the kit's inv_2: about 70 fF of extracted clock wire to six flops
xtd1_p TAPD TAPB VDD VDD sg13_lv_pmos w=9u l=0.13u ng=4 as=1.575p ad=0.9p ps=11.1u pd=5.5u
xtd2_n TAPDB TAPD VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 as=1.05p ad=0.6p ps=8.1u pd=4u
xtd2_p TAPDB TAPD VDD VDD sg13_lv_pmos w=9u l=0.13u ng=4 as=1.575p ad=0.9p ps=11.1u pd=5.5u

* Select flops are the kit's standard cell with its reset held off. A hand-drawn transmission-gate
* flop failed once extracted: its 0.3 um devices could not drive some 20 fF of wire on each inner node.

* even-slot mode for rising CLKT edges, captured while the PMOS enables are all off
xsr0 SR0 SR0N TAPD ME0 VDD VDD VSS sg13g2_dfrbp_1
xsr1 SR1 SR1N TAPD ME1 VDD VDD VSS sg13g2_dfrbp_1
xsr2 SR2 SR2N TAPD ME2 VDD VDD VSS sg13g2_dfrbp_1

* odd-slot mode for falling CLKT edges, captured while the NMOS enables are all off
xsf0 SF0 SF0N TAPDB MO0 VDD VDD VSS sg13g2_dfrbp_1
xsf1 SF1 SF1N TAPDB MO1 VDD VDD VSS sg13g2_dfrbp_1
xsf2 SF2 SF2N TAPDB MO2 VDD VDD VSS sg13g2_dfrbp_1

* leg enables, gated by TAPB
* TAPB is low between the last rising copy and the first falling copy, high between the last
* falling copy and the first rising copy. The NMOS enables follow the falling-slot mode while
* TAPB is low and the PMOS enables the rising-slot mode while it is high, so each switch-over
* is one gate after TAPB. A mux of the two modes ahead of the legs took five stages and missed
* the window at code 9 at the slow corner.
* Each enable turns on from TAPB but lets go from TAPBD, two gates later. Drawn, the mux node
* takes some 200 ps to swing at slow, and a leg released before the last copy's edge had
* finished left the node short of the rail, which moved the next edge by 6 ps. A leg held on
* longer is harmless until the first copy of the other edge, which at slow and code 9 still
* comes 150 ps later.
xtb1_n TAPBDB TAPB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtb1_p TAPBDB TAPB VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xtb2_n TAPBD TAPBDB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=1.14p ps=13.16u pd=6.76u   ; six enable gate inputs and their wire
xtb2_p TAPBD TAPBDB VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=3.48p ad=2.28p ps=25.16u pd=12.76u
xen0 SF0N TAPB TAPBD ENN0 VDD VSS tx_cij_clock_nor
xen1 SF1N TAPB TAPBD ENN1 VDD VSS tx_cij_clock_nor
xen2 SF2N TAPB TAPBD ENN2 VDD VSS tx_cij_clock_nor
xep0 SR0 TAPB TAPBD ENPB0 VDD VSS tx_cij_clock_nand
xep1 SR1 TAPB TAPBD ENPB1 VDD VSS tx_cij_clock_nand
xep2 SR2 TAPB TAPBD ENPB2 VDD VSS tx_cij_clock_nand

xmux CLKD_E CLKD_S CLKD_O ENN0 ENN1 ENN2 ENPB0 ENPB1 ENPB2 CLKT CLKTB VDD VSS tx_clock_mux3

.ends tx_cij_clock

* CIJ delay block: even, static and odd copies of I set by switched unit capacitors

.subckt tx_delay_block I DC0 DC1 DC2 DC3 DC4 DC5 DC6 DC7 DC8 CLKD_E CLKD_S CLKD_O TAP TAPB VDD VSS

* code lines, buffered in both polarities
xdc0n DCB0 DC0 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u   ; strong, so the switch gates hold still as the paths swing
xdc0p DCB0 DC0 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xdt0n DCT0 DCB0 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdt0p DCT0 DCB0 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xdc1n DCB1 DC1 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdc1p DCB1 DC1 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xdt1n DCT1 DCB1 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdt1p DCT1 DCB1 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xdc2n DCB2 DC2 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdc2p DCB2 DC2 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xdt2n DCT2 DCB2 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdt2p DCT2 DCB2 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xdc3n DCB3 DC3 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdc3p DCB3 DC3 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xdt3n DCT3 DCB3 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdt3p DCT3 DCB3 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xdc4n DCB4 DC4 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdc4p DCB4 DC4 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xdt4n DCT4 DCB4 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdt4p DCT4 DCB4 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xdc5n DCB5 DC5 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdc5p DCB5 DC5 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xdt5n DCT5 DCB5 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdt5p DCT5 DCB5 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xdc6n DCB6 DC6 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdc6p DCB6 DC6 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xdt6n DCT6 DCB6 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdt6p DCT6 DCB6 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xdc7n DCB7 DC7 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdc7p DCB7 DC7 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xdt7n DCT7 DCB7 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdt7p DCT7 DCB7 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xdc8n DCB8 DC8 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdc8p DCB8 DC8 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xdt8n DCT8 DCB8 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdt8p DCT8 DCB8 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* loaded stages, two a path, with the units split evenly over both nodes. The first node
* falls when the second rises, so every CLKT edge sees one NMOS-driven and one PMOS-driven
* loaded edge and the rising and falling spreads match whatever the P/N balance. Each node
* carries half the load, so it settles within half a clock at slow and at 125 C.
xle1_n E1 I VSS VSS sg13_lv_nmos w=8.7u l=0.13u ng=2 as=2.523p ad=1.653p ps=18.56u pd=9.46u   ; the I buffer is sized for this load
xle1_p E1 I VDD VDD sg13_lv_pmos w=22.8u l=0.13u ng=4 as=5.472p ad=4.332p ps=36.12u pd=24.32u
xle2_n E2 E1 VSS VSS sg13_lv_nmos w=8.7u l=0.13u ng=2 as=2.523p ad=1.653p ps=18.56u pd=9.46u   ; same as the first, so both nodes swing alike
xle2_p E2 E1 VDD VDD sg13_lv_pmos w=22.8u l=0.13u ng=4 as=5.472p ad=4.332p ps=36.12u pd=24.32u
xls1_n S1 I VSS VSS sg13_lv_nmos w=8.7u l=0.13u ng=2 as=2.523p ad=1.653p ps=18.56u pd=9.46u
xls1_p S1 I VDD VDD sg13_lv_pmos w=22.8u l=0.13u ng=4 as=5.472p ad=4.332p ps=36.12u pd=24.32u
xls2_n S2 S1 VSS VSS sg13_lv_nmos w=8.7u l=0.13u ng=2 as=2.523p ad=1.653p ps=18.56u pd=9.46u
xls2_p S2 S1 VDD VDD sg13_lv_pmos w=22.8u l=0.13u ng=4 as=5.472p ad=4.332p ps=36.12u pd=24.32u
xlo1_n O1 I VSS VSS sg13_lv_nmos w=8.7u l=0.13u ng=2 as=2.523p ad=1.653p ps=18.56u pd=9.46u
xlo1_p O1 I VDD VDD sg13_lv_pmos w=22.8u l=0.13u ng=4 as=5.472p ad=4.332p ps=36.12u pd=24.32u
xlo2_n O2 O1 VSS VSS sg13_lv_nmos w=8.7u l=0.13u ng=2 as=2.523p ad=1.653p ps=18.56u pd=9.46u
xlo2_p O2 O1 VDD VDD sg13_lv_pmos w=22.8u l=0.13u ng=4 as=5.472p ad=4.332p ps=36.12u pd=24.32u

* output inverters, so the mux legs see a sharp edge rather than a loaded node
xoe_n CLKD_E E2 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 as=1.45p ad=0.95p ps=11.16u pd=5.76u   ; about 130 fF: mux leg, tap inverter and wire
xoe_p CLKD_E E2 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=3.48p ad=2.28p ps=25.16u pd=12.76u
xos_n CLKD_S S2 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 as=1.45p ad=0.95p ps=11.16u pd=5.76u
xos_p CLKD_S S2 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=3.48p ad=2.28p ps=25.16u pd=12.76u
xoo_n CLKD_O O2 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 as=1.45p ad=0.95p ps=11.16u pd=5.76u
xoo_p CLKD_O O2 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=3.48p ad=2.28p ps=25.16u pd=12.76u

* odd path, two units a code bit on each node
xuo1_00 O1 DCT0 DCB0 VDD VSS tx_delay_unit
xuo1_01 O1 DCT0 DCB0 VDD VSS tx_delay_unit
xuo1_02 O1 DCT1 DCB1 VDD VSS tx_delay_unit
xuo1_03 O1 DCT1 DCB1 VDD VSS tx_delay_unit
xuo1_04 O1 DCT2 DCB2 VDD VSS tx_delay_unit
xuo1_05 O1 DCT2 DCB2 VDD VSS tx_delay_unit
xuo1_06 O1 DCT3 DCB3 VDD VSS tx_delay_unit
xuo1_07 O1 DCT3 DCB3 VDD VSS tx_delay_unit
xuo1_08 O1 DCT4 DCB4 VDD VSS tx_delay_unit
xuo1_09 O1 DCT4 DCB4 VDD VSS tx_delay_unit
xuo1_10 O1 DCT5 DCB5 VDD VSS tx_delay_unit
xuo1_11 O1 DCT5 DCB5 VDD VSS tx_delay_unit
xuo1_12 O1 DCT6 DCB6 VDD VSS tx_delay_unit
xuo1_13 O1 DCT6 DCB6 VDD VSS tx_delay_unit
xuo1_14 O1 DCT7 DCB7 VDD VSS tx_delay_unit
xuo1_15 O1 DCT7 DCB7 VDD VSS tx_delay_unit
xuo1_16 O1 DCT8 DCB8 VDD VSS tx_delay_unit
xuo1_17 O1 DCT8 DCB8 VDD VSS tx_delay_unit
xuo2_00 O2 DCT0 DCB0 VDD VSS tx_delay_unit
xuo2_01 O2 DCT0 DCB0 VDD VSS tx_delay_unit
xuo2_02 O2 DCT1 DCB1 VDD VSS tx_delay_unit
xuo2_03 O2 DCT1 DCB1 VDD VSS tx_delay_unit
xuo2_04 O2 DCT2 DCB2 VDD VSS tx_delay_unit
xuo2_05 O2 DCT2 DCB2 VDD VSS tx_delay_unit
xuo2_06 O2 DCT3 DCB3 VDD VSS tx_delay_unit
xuo2_07 O2 DCT3 DCB3 VDD VSS tx_delay_unit
xuo2_08 O2 DCT4 DCB4 VDD VSS tx_delay_unit
xuo2_09 O2 DCT4 DCB4 VDD VSS tx_delay_unit
xuo2_10 O2 DCT5 DCB5 VDD VSS tx_delay_unit
xuo2_11 O2 DCT5 DCB5 VDD VSS tx_delay_unit
xuo2_12 O2 DCT6 DCB6 VDD VSS tx_delay_unit
xuo2_13 O2 DCT6 DCB6 VDD VSS tx_delay_unit
xuo2_14 O2 DCT7 DCB7 VDD VSS tx_delay_unit
xuo2_15 O2 DCT7 DCB7 VDD VSS tx_delay_unit
xuo2_16 O2 DCT8 DCB8 VDD VSS tx_delay_unit
xuo2_17 O2 DCT8 DCB8 VDD VSS tx_delay_unit

* static path, one unit a code bit on each node, each followed by a dummy. The dummies are
* never switched, so every node carries the same off-state load.
xus1_00 S1 DCT0 DCB0 VDD VSS tx_delay_unit
xus1_01 S1 VSS VDD VDD VSS tx_delay_unit
xus1_02 S1 DCT1 DCB1 VDD VSS tx_delay_unit
xus1_03 S1 VSS VDD VDD VSS tx_delay_unit
xus1_04 S1 DCT2 DCB2 VDD VSS tx_delay_unit
xus1_05 S1 VSS VDD VDD VSS tx_delay_unit
xus1_06 S1 DCT3 DCB3 VDD VSS tx_delay_unit
xus1_07 S1 VSS VDD VDD VSS tx_delay_unit
xus1_08 S1 DCT4 DCB4 VDD VSS tx_delay_unit
xus1_09 S1 VSS VDD VDD VSS tx_delay_unit
xus1_10 S1 DCT5 DCB5 VDD VSS tx_delay_unit
xus1_11 S1 VSS VDD VDD VSS tx_delay_unit
xus1_12 S1 DCT6 DCB6 VDD VSS tx_delay_unit
xus1_13 S1 VSS VDD VDD VSS tx_delay_unit
xus1_14 S1 DCT7 DCB7 VDD VSS tx_delay_unit
xus1_15 S1 VSS VDD VDD VSS tx_delay_unit
xus1_16 S1 DCT8 DCB8 VDD VSS tx_delay_unit
xus1_17 S1 VSS VDD VDD VSS tx_delay_unit
xus2_00 S2 DCT0 DCB0 VDD VSS tx_delay_unit
xus2_01 S2 VSS VDD VDD VSS tx_delay_unit
xus2_02 S2 DCT1 DCB1 VDD VSS tx_delay_unit
xus2_03 S2 VSS VDD VDD VSS tx_delay_unit
xus2_04 S2 DCT2 DCB2 VDD VSS tx_delay_unit
xus2_05 S2 VSS VDD VDD VSS tx_delay_unit
xus2_06 S2 DCT3 DCB3 VDD VSS tx_delay_unit
xus2_07 S2 VSS VDD VDD VSS tx_delay_unit
xus2_08 S2 DCT4 DCB4 VDD VSS tx_delay_unit
xus2_09 S2 VSS VDD VDD VSS tx_delay_unit
xus2_10 S2 DCT5 DCB5 VDD VSS tx_delay_unit
xus2_11 S2 VSS VDD VDD VSS tx_delay_unit
xus2_12 S2 DCT6 DCB6 VDD VSS tx_delay_unit
xus2_13 S2 VSS VDD VDD VSS tx_delay_unit
xus2_14 S2 DCT7 DCB7 VDD VSS tx_delay_unit
xus2_15 S2 VSS VDD VDD VSS tx_delay_unit
xus2_16 S2 DCT8 DCB8 VDD VSS tx_delay_unit
xus2_17 S2 VSS VDD VDD VSS tx_delay_unit

* even path, dummy units only
xue1_00 E1 VSS VDD VDD VSS tx_delay_unit
xue1_01 E1 VSS VDD VDD VSS tx_delay_unit
xue1_02 E1 VSS VDD VDD VSS tx_delay_unit
xue1_03 E1 VSS VDD VDD VSS tx_delay_unit
xue1_04 E1 VSS VDD VDD VSS tx_delay_unit
xue1_05 E1 VSS VDD VDD VSS tx_delay_unit
xue1_06 E1 VSS VDD VDD VSS tx_delay_unit
xue1_07 E1 VSS VDD VDD VSS tx_delay_unit
xue1_08 E1 VSS VDD VDD VSS tx_delay_unit
xue1_09 E1 VSS VDD VDD VSS tx_delay_unit
xue1_10 E1 VSS VDD VDD VSS tx_delay_unit
xue1_11 E1 VSS VDD VDD VSS tx_delay_unit
xue1_12 E1 VSS VDD VDD VSS tx_delay_unit
xue1_13 E1 VSS VDD VDD VSS tx_delay_unit
xue1_14 E1 VSS VDD VDD VSS tx_delay_unit
xue1_15 E1 VSS VDD VDD VSS tx_delay_unit
xue1_16 E1 VSS VDD VDD VSS tx_delay_unit
xue1_17 E1 VSS VDD VDD VSS tx_delay_unit
xue2_00 E2 VSS VDD VDD VSS tx_delay_unit
xue2_01 E2 VSS VDD VDD VSS tx_delay_unit
xue2_02 E2 VSS VDD VDD VSS tx_delay_unit
xue2_03 E2 VSS VDD VDD VSS tx_delay_unit
xue2_04 E2 VSS VDD VDD VSS tx_delay_unit
xue2_05 E2 VSS VDD VDD VSS tx_delay_unit
xue2_06 E2 VSS VDD VDD VSS tx_delay_unit
xue2_07 E2 VSS VDD VDD VSS tx_delay_unit
xue2_08 E2 VSS VDD VDD VSS tx_delay_unit
xue2_09 E2 VSS VDD VDD VSS tx_delay_unit
xue2_10 E2 VSS VDD VDD VSS tx_delay_unit
xue2_11 E2 VSS VDD VDD VSS tx_delay_unit
xue2_12 E2 VSS VDD VDD VSS tx_delay_unit
xue2_13 E2 VSS VDD VDD VSS tx_delay_unit
xue2_14 E2 VSS VDD VDD VSS tx_delay_unit
xue2_15 E2 VSS VDD VDD VSS tx_delay_unit
xue2_16 E2 VSS VDD VDD VSS tx_delay_unit
xue2_17 E2 VSS VDD VDD VSS tx_delay_unit

* select tap from the odd copy, with matching loads on the even and static copies
xto_n TAP CLKD_O VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u   ; P/N as the mux leg, so TAP switches with it
xto_p TAP CLKD_O VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
xte_n DUME CLKD_E VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xte_p DUME CLKD_E VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
xts_n DUMS CLKD_S VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xts_p DUMS CLKD_S VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
xde_n DUMEB DUME VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.9p ps=21.16u pd=10.76u   ; copies of the TAPB inverter
xde_p DUMEB DUME VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=4.8p ad=3.8p ps=30.4u pd=21.4u
xds_n DUMSB DUMS VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.9p ps=21.16u pd=10.76u
xds_p DUMSB DUMS VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=4.8p ad=3.8p ps=30.4u pd=21.4u
xt3_n TAPB TAP VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.9p ps=21.16u pd=10.76u   ; about 120 fF: six enable gates and the flop clocks
xt3_p TAPB TAP VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=4.8p ad=3.8p ps=30.4u pd=21.4u

.ends tx_delay_block

* unit capacitor with its switch, on while GN is high and GP low
.subckt tx_delay_unit NODE GN GP VDD VSS
xsn NODE GN U VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u   ; switch
xsp NODE GP U VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xcn VSS U VSS VSS sg13_lv_nmos w=1.05u l=0.6u as=0.3045p ad=0.3045p ps=2.68u pd=2.68u   ; unit, NMOS half; 1.05 um since the drawn unit's wiring to its node took a fifth of the code-9 spread at fast
xcp VDD U VDD VDD sg13_lv_pmos w=1.05u l=0.6u as=0.3045p ad=0.3045p ps=2.68u pd=2.68u   ; unit, PMOS half
.ends tx_delay_unit

* CIJ clock multiplexer: three tristate legs onto one node, matched CLKT and CLKTB buffers

.subckt tx_clock_mux3 CLKD_E CLKD_S CLKD_O ENN0 ENN1 ENN2 ENPB0 ENPB1 ENPB2 CLKT CLKTB VDD VSS

* legs: enable device next to the output, so an idle leg adds no inner node to it. The NMOS
* enables are on only for the falling copies and the PMOS enables only for the rising ones, so
* Y floats between an edge and the next switch-over and a weak keeper holds it.
xe_n1 Y ENN0 NE VSS sg13_lv_nmos w=15u l=0.13u ng=4 as=3.6p ad=2.85p ps=24.42u pd=16.52u   ; 100x minimum area: mismatch
xe_n2 NE CLKD_E VSS VSS sg13_lv_nmos w=15u l=0.13u ng=4 as=3.6p ad=2.85p ps=24.42u pd=16.52u
xe_p1 Y ENPB0 PE VDD sg13_lv_pmos w=33u l=0.13u ng=6 as=7.37p ad=6.27p ps=46.68u pd=35.28u
xe_p2 PE CLKD_E VDD VDD sg13_lv_pmos w=33u l=0.13u ng=6 as=7.37p ad=6.27p ps=46.68u pd=35.28u
xs_n1 Y ENN1 NS VSS sg13_lv_nmos w=15u l=0.13u ng=4 as=3.6p ad=2.85p ps=24.42u pd=16.52u
xs_n2 NS CLKD_S VSS VSS sg13_lv_nmos w=15u l=0.13u ng=4 as=3.6p ad=2.85p ps=24.42u pd=16.52u
xs_p1 Y ENPB1 PS VDD sg13_lv_pmos w=33u l=0.13u ng=6 as=7.37p ad=6.27p ps=46.68u pd=35.28u
xs_p2 PS CLKD_S VDD VDD sg13_lv_pmos w=33u l=0.13u ng=6 as=7.37p ad=6.27p ps=46.68u pd=35.28u
xo_n1 Y ENN2 NO VSS sg13_lv_nmos w=15u l=0.13u ng=4 as=3.6p ad=2.85p ps=24.42u pd=16.52u
xo_n2 NO CLKD_O VSS VSS sg13_lv_nmos w=15u l=0.13u ng=4 as=3.6p ad=2.85p ps=24.42u pd=16.52u
xo_p1 Y ENPB2 PO VDD sg13_lv_pmos w=33u l=0.13u ng=6 as=7.37p ad=6.27p ps=46.68u pd=35.28u
xo_p2 PO CLKD_O VDD VDD sg13_lv_pmos w=33u l=0.13u ng=6 as=7.37p ad=6.27p ps=46.68u pd=35.28u
xky_n Y YB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; keeper, still weak against the legs; restores the 120 fF of drawn Y wire between edges
xky_p Y YB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* CLKTB through a pass gate and one inverter, CLKT through two inverters
xpg_n Y VDD YT VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u      ; matches the first CLKT inverter
xpg_p Y VSS YT VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xot_n CLKTB YT VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u      ; wider: lines CLKTB up with CLKT
xot_p CLKTB YT VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xb1_n YB Y VSS VSS sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
xb1_p YB Y VDD VDD sg13_lv_pmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.6u pd=10.6u
xob_n CLKT YB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u      ; drives the 2:1 stage
xob_p CLKT YB VDD VDD sg13_lv_pmos w=5.5u l=0.13u as=1.59p ad=1.59p ps=11.6u pd=11.6u

* weak cross-coupled pair pulls CLKT and CLKTB into line
xxa_n CLKTB CLKT VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xxa_p CLKTB CLKT VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xxb_n CLKT CLKTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xxb_p CLKT CLKTB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

.ends tx_clock_mux3

* NMOS enable, Y = not (A or (T and TD)): on from T falling, off from TD rising. T and TD
* switch, so their devices sit next to the output
.subckt tx_cij_clock_nor A T TD Y VDD VSS
xmn1 Y T NM VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=1.14p ps=13.16u pd=6.76u   ; about 30 fF: one wide NMOS enable
xmn2 NM TD VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=1.14p ps=13.16u pd=6.76u
xmn3 Y A VSS VSS sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
xmp1 Y T MID VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=3.48p ad=2.28p ps=25.16u pd=12.76u
xmp2 Y TD MID VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=3.48p ad=2.28p ps=25.16u pd=12.76u
xmp3 MID A VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=3.48p ad=2.28p ps=25.16u pd=12.76u
.ends tx_cij_clock_nor

* PMOS enable, Y = not (A and (T or TD)): on from T rising, off from TD falling
.subckt tx_cij_clock_nand A T TD Y VDD VSS
xmn1 Y T MID VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=1.52p ps=17.16u pd=8.76u   ; about 50 fF: one wide PMOS enable
xmn2 Y TD MID VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=1.52p ps=17.16u pd=8.76u
xmn3 MID A VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=1.52p ps=17.16u pd=8.76u
xmp1 Y T PM VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=3.84p ad=3.04p ps=24.32u pd=17.52u
xmp2 PM TD VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=3.84p ad=3.04p ps=24.32u pd=17.52u
xmp3 Y A VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.52p ps=17.16u pd=8.76u
.ends tx_cij_clock_nand
