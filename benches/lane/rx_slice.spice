* rx_slice: line A receiver with its clock path
.subckt rx_slice PAD CKP CKN CQP CQN TD0 TD1 TD2 TD3 TD4 TD5 TD6 TD7 TD8 TD9 TD10 TD11 TD12 TD13 TD14 TD15 SDI SDQ
+ TE0 TE1 TE2 TE3 TE4 TE5 TE6 TE7 TE8 TE9 TE10 TE11 TE12 TE13 TE14 TE15 SEI SEQ
+ VC0 VC1 VC2 VC3 VC4 VC5 RSTB RXD0 RXD1 RXD2 RXD3 RXD4 RXD5 RXD6 RXD7
+ RXE0 RXE1 RXE2 RXE3 RXE4 RXE5 RXE6 RXE7 RXCLK250 VREF OUTP OUTN CLK CLKB VDD VSS

* pad and data path
xterm PAD VDD VSS rx_termination
xesd PAD VDD VSS pad_esd
xbias NBIAS VDD VSS bias_generator
xvref VC0 VC1 VC2 VC3 VC4 VC5 VREF VDD VSS rx_vref_dac
xpre PAD VREF NBIAS OUTP OUTN VDD VSS rx_preamp

* forwarded clocks
xcri CKP CKN NBIAS IP IN VDD VSS rx_clock_receiver
xcrq CQP CQN NBIAS QP QN VDD VSS rx_clock_receiver
xintd IP IN QP QN TD0 TD1 TD2 TD3 TD4 TD5 TD6 TD7 TD8 TD9 TD10 TD11 TD12 TD13 TD14 TD15 SDI SDQ
+ NBIAS CLK CLKB VDD VSS rx_interpolator
xinte IP IN QP QN TE0 TE1 TE2 TE3 TE4 TE5 TE6 TE7 TE8 TE9 TE10 TE11 TE12 TE13 TE14 TE15 SEI SEQ
+ NBIAS ECLK ECLKB VDD VSS rx_interpolator

* samplers and 1:4
xsd0 OUTP OUTN CLK SD0 SD0B VDD VSS rx_sampler
xsd1 OUTP OUTN CLKB SD1 SD1B VDD VSS rx_sampler
xse0 OUTP OUTN ECLK SE0 SE0B VDD VSS rx_sampler
xse1 OUTP OUTN ECLKB SE1 SE1B VDD VSS rx_sampler
xdes SD0 SD1 SE0 SE1 CLK RSTB RXD0 RXD1 RXD2 RXD3 RXD4 RXD5 RXD6 RXD7
+ RXE0 RXE1 RXE2 RXE3 RXE4 RXE5 RXE6 RXE7 RXCLK250 VDD VSS rx_deserializer

* wire
cw1 OUTP VSS 10f
cw2 OUTN VSS 10f
cw3 CLK VSS 10f
cw4 CLKB VSS 10f
cw5 ECLK VSS 10f
cw6 ECLKB VSS 10f
cw7 PAD VSS 20f
.ends
