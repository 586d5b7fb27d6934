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
cwy Y VSS 6f       ; wire joining the legs
xky_n Y YB VSS VSS sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; keeper, weak against the wide legs
xky_p Y YB VDD VDD sg13_lv_pmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u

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
cwt CLKT VSS 5f    ; wire to the 2:1 stage
cwtb CLKTB VSS 5f  ; wire

.ends tx_clock_mux3
