* tx_slice: line A transmitter with its clock path; line B's half-rate streams come from the bench
.subckt tx_slice I_IN Q_IN RSTB DA0 DA1 DA2 DA3 DA4 DA5 DA6 DA7 BE BO
+ DC0 DC1 DC2 DC3 DC4 DC5 DC6 DC7 DC8 PAD CKP CKN CQP CQN VDD VSS

* clocks
xbuf I_IN Q_IN I IB Q QB VDD VSS tx_clock_buffer
xdiv I IB RSTB CK500 CK500B CK250 CK250B CK125 CK125B VDD VSS tx_clock_divider

* serializer and mode detector
xsera DA0 DA1 DA2 DA3 DA4 DA5 DA6 DA7 CK250 CK500 Q QB AE AO VDD VSS tx_serializer_8to2
xmode AE AO BE BO Q QB ME0 ME1 ME2 MO0 MO1 MO2 VDD VSS tx_mode_detector

* line B's 8:2 tree is left out, so its clock and select pins stay here as gate load: the two
* retiming flops and the load flop on Q and QB, the pass-gate selects on CK500 and CK250
xldqn VSS Q VSS VSS sg13_lv_nmos w=2.2u l=0.13u as=0.638p ad=0.638p ps=4.98u pd=4.98u
xldqp VDD Q VDD VDD sg13_lv_pmos w=5.6u l=0.13u as=1.624p ad=1.624p ps=11.78u pd=11.78u
xldqbn VSS QB VSS VSS sg13_lv_nmos w=2.8u l=0.13u as=0.812p ad=0.812p ps=6.18u pd=6.18u
xldqbp VDD QB VDD VDD sg13_lv_pmos w=4.4u l=0.13u as=1.276p ad=1.276p ps=9.38u pd=9.38u
xld5n VSS CK500 VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
xld5p VDD CK500 VDD VDD sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
xld2n VSS CK250 VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xld2p VDD CK250 VDD VDD sg13_lv_pmos w=1.8u l=0.13u as=0.522p ad=0.522p ps=4.18u pd=4.18u

* compensation clock, 2:1 stage and driver
xcij I DC0 DC1 DC2 DC3 DC4 DC5 DC6 DC7 DC8 ME0 ME1 ME2 MO0 MO1 MO2 CLKT CLKTB VDD VSS tx_cij_clock
cwt CLKT VSS 5f    ; wire to the 2:1 stage, outside the drawn block
cwtb CLKTB VSS 5f  ; wire to the 2:1 stage, outside the drawn block
x21 AE AO Q QB CLKT CLKTB DOUT VDD VSS tx_serializer_2to1
xpod DOUT PAD VDD VSS tx_pod_driver
xesd PAD VDD VSS pad_esd

* forwarded clocks
xcki I IB CKP CKN VDD VSS tx_clock_driver
xckq Q QB CQP CQN VDD VSS tx_clock_driver
xbias NBIAS VDD VSS bias_generator

* wire
cw1 I VSS 10f
cw2 IB VSS 10f
cw3 Q VSS 10f
cw4 QB VSS 10f
cw5 CLKT VSS 5f
cw6 CLKTB VSS 5f
cw7 DOUT VSS 5f
cw8 PAD VSS 20f
cw9 BE VSS 5f
cw10 BO VSS 5f
.ends
