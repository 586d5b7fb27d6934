* CIJ delay block: even, static and odd copies of I set by switched unit capacitors

.subckt tx_delay_block I DC0 DC1 DC2 DC3 DC4 DC5 DC6 DC7 DC8 CLKD_E CLKD_S CLKD_O TAP TAPB VDD VSS

* code complements
xdc0n DCB0 DC0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; static code, minimum size
xdc0p DCB0 DC0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xdc1n DCB1 DC1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xdc1p DCB1 DC1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xdc2n DCB2 DC2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xdc2p DCB2 DC2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xdc3n DCB3 DC3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xdc3p DCB3 DC3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xdc4n DCB4 DC4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xdc4p DCB4 DC4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xdc5n DCB5 DC5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xdc5p DCB5 DC5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xdc6n DCB6 DC6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xdc6p DCB6 DC6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xdc7n DCB7 DC7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xdc7p DCB7 DC7 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xdc8n DCB8 DC8 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xdc8p DCB8 DC8 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u

* loaded stages, one a path
xle_n CLKD_E I VSS VSS sg13_lv_nmos w=8.7u l=0.13u ng=2 as=2.523p ad=1.653p ps=18.56u pd=9.46u   ; wide for the code-0 spread under mismatch
xle_p CLKD_E I VDD VDD sg13_lv_pmos w=22.8u l=0.13u ng=4 as=5.472p ad=4.332p ps=36.12u pd=24.32u   ; P/N sets equal rise and fall steps
xls_n CLKD_S I VSS VSS sg13_lv_nmos w=8.7u l=0.13u ng=2 as=2.523p ad=1.653p ps=18.56u pd=9.46u
xls_p CLKD_S I VDD VDD sg13_lv_pmos w=22.8u l=0.13u ng=4 as=5.472p ad=4.332p ps=36.12u pd=24.32u
xlo_n CLKD_O I VSS VSS sg13_lv_nmos w=8.7u l=0.13u ng=2 as=2.523p ad=1.653p ps=18.56u pd=9.46u
xlo_p CLKD_O I VDD VDD sg13_lv_pmos w=22.8u l=0.13u ng=4 as=5.472p ad=4.332p ps=36.12u pd=24.32u
cwe CLKD_E VSS 6f  ; wire to the mux leg
cws CLKD_S VSS 6f  ; wire
cwo CLKD_O VSS 6f  ; wire

* odd path, two units a code bit
xso0n CLKD_O DC0 UO0 VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=2   ; switch
xso0p CLKD_O DCB0 UO0 VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=2
xco0n VSS UO0 VSS VSS sg13_lv_nmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u m=2   ; unit, NMOS half
xco0p VDD UO0 VDD VDD sg13_lv_pmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u m=2   ; unit, PMOS half
xso1n CLKD_O DC1 UO1 VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=2
xso1p CLKD_O DCB1 UO1 VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=2
xco1n VSS UO1 VSS VSS sg13_lv_nmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u m=2
xco1p VDD UO1 VDD VDD sg13_lv_pmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u m=2
xso2n CLKD_O DC2 UO2 VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=2
xso2p CLKD_O DCB2 UO2 VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=2
xco2n VSS UO2 VSS VSS sg13_lv_nmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u m=2
xco2p VDD UO2 VDD VDD sg13_lv_pmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u m=2
xso3n CLKD_O DC3 UO3 VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=2
xso3p CLKD_O DCB3 UO3 VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=2
xco3n VSS UO3 VSS VSS sg13_lv_nmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u m=2
xco3p VDD UO3 VDD VDD sg13_lv_pmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u m=2
xso4n CLKD_O DC4 UO4 VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=2
xso4p CLKD_O DCB4 UO4 VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=2
xco4n VSS UO4 VSS VSS sg13_lv_nmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u m=2
xco4p VDD UO4 VDD VDD sg13_lv_pmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u m=2
xso5n CLKD_O DC5 UO5 VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=2
xso5p CLKD_O DCB5 UO5 VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=2
xco5n VSS UO5 VSS VSS sg13_lv_nmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u m=2
xco5p VDD UO5 VDD VDD sg13_lv_pmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u m=2
xso6n CLKD_O DC6 UO6 VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=2
xso6p CLKD_O DCB6 UO6 VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=2
xco6n VSS UO6 VSS VSS sg13_lv_nmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u m=2
xco6p VDD UO6 VDD VDD sg13_lv_pmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u m=2
xso7n CLKD_O DC7 UO7 VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=2
xso7p CLKD_O DCB7 UO7 VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=2
xco7n VSS UO7 VSS VSS sg13_lv_nmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u m=2
xco7p VDD UO7 VDD VDD sg13_lv_pmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u m=2
xso8n CLKD_O DC8 UO8 VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=2
xso8p CLKD_O DCB8 UO8 VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=2
xco8n VSS UO8 VSS VSS sg13_lv_nmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u m=2
xco8p VDD UO8 VDD VDD sg13_lv_pmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u m=2

* static path, one unit a code bit
xss0n CLKD_S DC0 US0 VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u   ; switch
xss0p CLKD_S DCB0 US0 VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xcs0n VSS US0 VSS VSS sg13_lv_nmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u   ; unit, NMOS half
xcs0p VDD US0 VDD VDD sg13_lv_pmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u   ; unit, PMOS half
xss1n CLKD_S DC1 US1 VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xss1p CLKD_S DCB1 US1 VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xcs1n VSS US1 VSS VSS sg13_lv_nmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u
xcs1p VDD US1 VDD VDD sg13_lv_pmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u
xss2n CLKD_S DC2 US2 VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xss2p CLKD_S DCB2 US2 VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xcs2n VSS US2 VSS VSS sg13_lv_nmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u
xcs2p VDD US2 VDD VDD sg13_lv_pmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u
xss3n CLKD_S DC3 US3 VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xss3p CLKD_S DCB3 US3 VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xcs3n VSS US3 VSS VSS sg13_lv_nmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u
xcs3p VDD US3 VDD VDD sg13_lv_pmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u
xss4n CLKD_S DC4 US4 VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xss4p CLKD_S DCB4 US4 VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xcs4n VSS US4 VSS VSS sg13_lv_nmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u
xcs4p VDD US4 VDD VDD sg13_lv_pmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u
xss5n CLKD_S DC5 US5 VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xss5p CLKD_S DCB5 US5 VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xcs5n VSS US5 VSS VSS sg13_lv_nmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u
xcs5p VDD US5 VDD VDD sg13_lv_pmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u
xss6n CLKD_S DC6 US6 VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xss6p CLKD_S DCB6 US6 VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xcs6n VSS US6 VSS VSS sg13_lv_nmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u
xcs6p VDD US6 VDD VDD sg13_lv_pmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u
xss7n CLKD_S DC7 US7 VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xss7p CLKD_S DCB7 US7 VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xcs7n VSS US7 VSS VSS sg13_lv_nmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u
xcs7p VDD US7 VDD VDD sg13_lv_pmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u
xss8n CLKD_S DC8 US8 VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xss8p CLKD_S DCB8 US8 VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xcs8n VSS US8 VSS VSS sg13_lv_nmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u
xcs8p VDD US8 VDD VDD sg13_lv_pmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u

* dummy units, never switched, so every path carries the same off-state load
xssdn CLKD_S VSS USd VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=9
xssdp CLKD_S VDD USd VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=9
xcsdn VSS USd VSS VSS sg13_lv_nmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u m=9
xcsdp VDD USd VDD VDD sg13_lv_pmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u m=9
xsedn CLKD_E VSS UEd VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=18
xsedp CLKD_E VDD UEd VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=18
xcedn VSS UEd VSS VSS sg13_lv_nmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u m=18
xcedp VDD UEd VDD VDD sg13_lv_pmos w=4.8u l=0.6u as=1.392p ad=1.392p ps=10.18u pd=10.18u m=18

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
