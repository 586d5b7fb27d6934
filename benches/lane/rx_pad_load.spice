* lane: line A's far-end load alone, for the code-zero run that reads only the pad. Vref is a bench
* source at the DAC's measured level, and the samplers load the preamp with their clocks held low.

.subckt rx_pad_load PAD VREF OUTP OUTN VDD VSS
xterm PAD VDD VSS rx_termination
xesd PAD VDD VSS pad_esd
xbias NBIAS VDD VSS bias_generator
xpre PAD VREF NBIAS OUTP OUTN VDD VSS rx_preamp
xsd0 OUTP OUTN VSS SD0 SD0B VDD VSS rx_sampler
xsd1 OUTP OUTN VSS SD1 SD1B VDD VSS rx_sampler
xse0 OUTP OUTN VSS SE0 SE0B VDD VSS rx_sampler
xse1 OUTP OUTN VSS SE1 SE1B VDD VSS rx_sampler
cw1 OUTP VSS 10f
cw2 OUTN VSS 10f
cw7 PAD VSS 20f
.ends

xrxp PAD_A_RX VREF PRE_P PRE_N VDD_RX 0 rx_pad_load
