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
cwe1 E1 VSS 4f
cwe2 E2 VSS 4f
cws1 S1 VSS 4f
cws2 S2 VSS 4f
cwo1 O1 VSS 4f
cwo2 O2 VSS 4f

* output inverters, so the mux legs see a sharp edge rather than a loaded node
xoe_n CLKD_E E2 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 as=1.45p ad=0.95p ps=11.16u pd=5.76u   ; about 130 fF: mux leg, tap inverter and wire
xoe_p CLKD_E E2 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=3.48p ad=2.28p ps=25.16u pd=12.76u
xos_n CLKD_S S2 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 as=1.45p ad=0.95p ps=11.16u pd=5.76u
xos_p CLKD_S S2 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=3.48p ad=2.28p ps=25.16u pd=12.76u
xoo_n CLKD_O O2 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 as=1.45p ad=0.95p ps=11.16u pd=5.76u
xoo_p CLKD_O O2 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=3.48p ad=2.28p ps=25.16u pd=12.76u
cwe CLKD_E VSS 6f  ; wire to the mux leg
cws CLKD_S VSS 6f  ; wire
cwo CLKD_O VSS 6f  ; wire

* odd path, two units a code bit on each node
xso01n O1 DCT0 UO0A VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2   ; switch
xso01p O1 DCB0 UO0A VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xco01n VSS UO0A VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2   ; unit, NMOS half
xco01p VDD UO0A VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2   ; unit, PMOS half
xso02n O2 DCT0 UO0B VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xso02p O2 DCB0 UO0B VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xco02n VSS UO0B VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2
xco02p VDD UO0B VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2
xso11n O1 DCT1 UO1A VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xso11p O1 DCB1 UO1A VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xco11n VSS UO1A VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2
xco11p VDD UO1A VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2
xso12n O2 DCT1 UO1B VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xso12p O2 DCB1 UO1B VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xco12n VSS UO1B VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2
xco12p VDD UO1B VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2
xso21n O1 DCT2 UO2A VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xso21p O1 DCB2 UO2A VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xco21n VSS UO2A VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2
xco21p VDD UO2A VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2
xso22n O2 DCT2 UO2B VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xso22p O2 DCB2 UO2B VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xco22n VSS UO2B VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2
xco22p VDD UO2B VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2
xso31n O1 DCT3 UO3A VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xso31p O1 DCB3 UO3A VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xco31n VSS UO3A VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2
xco31p VDD UO3A VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2
xso32n O2 DCT3 UO3B VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xso32p O2 DCB3 UO3B VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xco32n VSS UO3B VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2
xco32p VDD UO3B VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2
xso41n O1 DCT4 UO4A VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xso41p O1 DCB4 UO4A VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xco41n VSS UO4A VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2
xco41p VDD UO4A VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2
xso42n O2 DCT4 UO4B VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xso42p O2 DCB4 UO4B VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xco42n VSS UO4B VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2
xco42p VDD UO4B VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2
xso51n O1 DCT5 UO5A VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xso51p O1 DCB5 UO5A VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xco51n VSS UO5A VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2
xco51p VDD UO5A VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2
xso52n O2 DCT5 UO5B VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xso52p O2 DCB5 UO5B VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xco52n VSS UO5B VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2
xco52p VDD UO5B VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2
xso61n O1 DCT6 UO6A VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xso61p O1 DCB6 UO6A VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xco61n VSS UO6A VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2
xco61p VDD UO6A VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2
xso62n O2 DCT6 UO6B VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xso62p O2 DCB6 UO6B VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xco62n VSS UO6B VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2
xco62p VDD UO6B VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2
xso71n O1 DCT7 UO7A VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xso71p O1 DCB7 UO7A VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xco71n VSS UO7A VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2
xco71p VDD UO7A VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2
xso72n O2 DCT7 UO7B VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xso72p O2 DCB7 UO7B VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xco72n VSS UO7B VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2
xco72p VDD UO7B VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2
xso81n O1 DCT8 UO8A VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xso81p O1 DCB8 UO8A VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xco81n VSS UO8A VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2
xco81p VDD UO8A VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2
xso82n O2 DCT8 UO8B VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xso82p O2 DCB8 UO8B VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=2
xco82n VSS UO8B VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2
xco82p VDD UO8B VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=2

* static path, one unit a code bit on each node
xss01n S1 DCT0 US0A VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u   ; switch
xss01p S1 DCB0 US0A VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xcs01n VSS US0A VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u   ; unit, NMOS half
xcs01p VDD US0A VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u   ; unit, PMOS half
xss02n S2 DCT0 US0B VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xss02p S2 DCB0 US0B VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xcs02n VSS US0B VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xcs02p VDD US0B VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xss11n S1 DCT1 US1A VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xss11p S1 DCB1 US1A VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xcs11n VSS US1A VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xcs11p VDD US1A VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xss12n S2 DCT1 US1B VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xss12p S2 DCB1 US1B VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xcs12n VSS US1B VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xcs12p VDD US1B VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xss21n S1 DCT2 US2A VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xss21p S1 DCB2 US2A VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xcs21n VSS US2A VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xcs21p VDD US2A VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xss22n S2 DCT2 US2B VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xss22p S2 DCB2 US2B VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xcs22n VSS US2B VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xcs22p VDD US2B VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xss31n S1 DCT3 US3A VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xss31p S1 DCB3 US3A VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xcs31n VSS US3A VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xcs31p VDD US3A VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xss32n S2 DCT3 US3B VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xss32p S2 DCB3 US3B VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xcs32n VSS US3B VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xcs32p VDD US3B VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xss41n S1 DCT4 US4A VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xss41p S1 DCB4 US4A VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xcs41n VSS US4A VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xcs41p VDD US4A VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xss42n S2 DCT4 US4B VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xss42p S2 DCB4 US4B VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xcs42n VSS US4B VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xcs42p VDD US4B VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xss51n S1 DCT5 US5A VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xss51p S1 DCB5 US5A VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xcs51n VSS US5A VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xcs51p VDD US5A VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xss52n S2 DCT5 US5B VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xss52p S2 DCB5 US5B VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xcs52n VSS US5B VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xcs52p VDD US5B VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xss61n S1 DCT6 US6A VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xss61p S1 DCB6 US6A VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xcs61n VSS US6A VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xcs61p VDD US6A VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xss62n S2 DCT6 US6B VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xss62p S2 DCB6 US6B VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xcs62n VSS US6B VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xcs62p VDD US6B VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xss71n S1 DCT7 US7A VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xss71p S1 DCB7 US7A VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xcs71n VSS US7A VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xcs71p VDD US7A VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xss72n S2 DCT7 US7B VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xss72p S2 DCB7 US7B VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xcs72n VSS US7B VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xcs72p VDD US7B VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xss81n S1 DCT8 US8A VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xss81p S1 DCB8 US8A VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xcs81n VSS US8A VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xcs81p VDD US8A VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xss82n S2 DCT8 US8B VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xss82p S2 DCB8 US8B VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u
xcs82n VSS US8B VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xcs82p VDD US8B VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u

* dummy units, never switched, so every node carries the same off-state load
xssd1n S1 VSS USd1 VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=9
xssd1p S1 VDD USd1 VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=9
xcsd1n VSS USd1 VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=9
xcsd1p VDD USd1 VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=9
xssd2n S2 VSS USd2 VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=9
xssd2p S2 VDD USd2 VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=9
xcsd2n VSS USd2 VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=9
xcsd2p VDD USd2 VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=9
xsed1n E1 VSS UEd1 VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=18
xsed1p E1 VDD UEd1 VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=18
xced1n VSS UEd1 VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=18
xced1p VDD UEd1 VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=18
xsed2n E2 VSS UEd2 VSS sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=18
xsed2p E2 VDD UEd2 VDD sg13_lv_pmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u m=18
xced2n VSS UEd2 VSS VSS sg13_lv_nmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=18
xced2p VDD UEd2 VDD VDD sg13_lv_pmos w=0.8u l=0.6u as=0.232p ad=0.232p ps=2.18u pd=2.18u m=18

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
cwtap TAP VSS 1f   ; wire
cwtapb TAPB VSS 6f  ; wire to the enable gates

.ends tx_delay_block
