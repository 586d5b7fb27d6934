* Phase interpolator: 16 steered units and two quadrant signs, CML buffer, CML-to-CMOS

.subckt rx_interpolator IP IN QP QN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ SI SQ NBIAS CLK CLKB VDD VSS

* Every line comes straight from its own flop in the logic, so the block holds no decoder.
* A step moves one unit line, and the sign that flips at a quadrant boundary is on the side
* that carries no unit current, so whatever the skew between lines, every state on the way is
* within one step of the old or the new code.

* unit currents, 50 uA each; Tn high steers unit n to Q
xu0 U0 NBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u     ; half the reference
xtn0 T0B T0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u      ; 0.5/1u: one switch gate
xtp0 T0B T0 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xi0 TI T0B U0 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u       ; 20 mV on at 50 uA
xq0 TQ T0 U0 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xu1 U1 NBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtn1 T1B T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xtp1 T1B T1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xi1 TI T1B U1 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xq1 TQ T1 U1 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xu2 U2 NBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtn2 T2B T2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xtp2 T2B T2 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xi2 TI T2B U2 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xq2 TQ T2 U2 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xu3 U3 NBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtn3 T3B T3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xtp3 T3B T3 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xi3 TI T3B U3 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xq3 TQ T3 U3 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xu4 U4 NBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtn4 T4B T4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xtp4 T4B T4 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xi4 TI T4B U4 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xq4 TQ T4 U4 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xu5 U5 NBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtn5 T5B T5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xtp5 T5B T5 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xi5 TI T5B U5 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xq5 TQ T5 U5 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xu6 U6 NBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtn6 T6B T6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xtp6 T6B T6 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xi6 TI T6B U6 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xq6 TQ T6 U6 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xu7 U7 NBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtn7 T7B T7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xtp7 T7B T7 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xi7 TI T7B U7 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xq7 TQ T7 U7 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xu8 U8 NBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtn8 T8B T8 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xtp8 T8B T8 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xi8 TI T8B U8 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xq8 TQ T8 U8 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xu9 U9 NBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtn9 T9B T9 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xtp9 T9B T9 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xi9 TI T9B U9 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xq9 TQ T9 U9 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xu10 U10 NBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtn10 T10B T10 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xtp10 T10B T10 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xi10 TI T10B U10 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xq10 TQ T10 U10 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xu11 U11 NBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtn11 T11B T11 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xtp11 T11B T11 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xi11 TI T11B U11 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xq11 TQ T11 U11 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xu12 U12 NBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtn12 T12B T12 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xtp12 T12B T12 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xi12 TI T12B U12 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xq12 TQ T12 U12 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xu13 U13 NBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtn13 T13B T13 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xtp13 T13B T13 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xi13 TI T13B U13 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xq13 TQ T13 U13 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xu14 U14 NBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtn14 T14B T14 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xtp14 T14B T14 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xi14 TI T14B U14 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xq14 TQ T14 U14 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xu15 U15 NBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtn15 T15B T15 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xtp15 T15B T15 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xi15 TI T15B U15 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xq15 TQ T15 U15 VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
cwti TI VSS 10f    ; wire along the unit row
cwtq TQ VSS 10f    ; wire along the unit row

* quadrant signs, SI high inverts the I side and SQ the Q side
xsin1 POSI SI VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u     ; 2/4u: 40 fF of switch gate
xsip1 POSI SI VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsin2 NEGI POSI VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsip2 NEGI POSI VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsqn1 POSQ SQ VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsqp1 POSQ SQ VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsqn2 NEGQ POSQ VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsqp2 NEGQ POSQ VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsip TIP POSI TI VSS sg13_lv_nmos w=4u l=0.13u m=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u   ; 16u: 40 mV at 0.8 mA
xsin TIN NEGI TI VSS sg13_lv_nmos w=4u l=0.13u m=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsqp TQP POSQ TQ VSS sg13_lv_nmos w=4u l=0.13u m=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsqn TQN NEGQ TQ VSS sg13_lv_nmos w=4u l=0.13u m=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* keep-alive current in every pair, so a pair taking its first unit is already switching;
* the plus and minus pairs of one input cancel
xkip TIP NBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u    ; one unit
xkin TIN NBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xkqp TQP NBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xkqn TQN NBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* input pairs, the minus pairs cross-wired
xip1 SN IP TIP VSS sg13_lv_nmos w=4u l=0.13u m=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u   ; 16u: steers 0.8 mA, tail keeps 0.3 V
xip2 SP IN TIP VSS sg13_lv_nmos w=4u l=0.13u m=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xin1 SP IP TIN VSS sg13_lv_nmos w=4u l=0.13u m=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xin2 SN IN TIN VSS sg13_lv_nmos w=4u l=0.13u m=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xqp1 SN QP TQP VSS sg13_lv_nmos w=4u l=0.13u m=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xqp2 SP QN TQP VSS sg13_lv_nmos w=4u l=0.13u m=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xqn1 SP QP TQN VSS sg13_lv_nmos w=4u l=0.13u m=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xqn2 SN QN TQN VSS sg13_lv_nmos w=4u l=0.13u m=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* summing loads; the capacitors slow the edges to about the I-to-Q spacing, so the mix is near linear
xrsp VDD SP VSS rppd w=2u l=5.15u       ; 700 ohm
xrsn VDD SN VSS rppd w=2u l=5.15u
xcsp SP VSS cap_cmim w=11.5u l=11.5u    ; 200 fF: 175 ps with the load
xcsn SN VSS cap_cmim w=11.5u l=11.5u

* CML buffer, 0.4 mA
xb1 BN SP TB VSS sg13_lv_nmos w=4u l=0.13u m=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u     ; 8u: gain of 3 on the summing swing
xb2 BP SN TB VSS sg13_lv_nmos w=4u l=0.13u m=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xrbp VDD BP VSS rppd w=1u l=4.77u       ; 1.3 k: 0.52 V swing
xrbn VDD BN VSS rppd w=1u l=4.77u
xbt TB NBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u m=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u    ; 4x reference

* CML to CMOS, one mirror-loaded amplifier for each polarity, 150 uA each
xca1 MA BN TA VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u        ; switches on the 0.5 V buffer swing
xca2 OA BP TA VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xma1 MA MA VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xma2 OA MA VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xta TA NBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u m=3 as=0.58p ad=0.58p ps=4.58u pd=4.58u    ; 150 uA
xcb1 MB BP TBB VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xcb2 OB BN TBB VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmb1 MB MB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmb2 OB MB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtb TBB NBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u m=3 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* CLK chain
xna1 XA1 OA VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u        ; light load on the amplifier
xpa1 XA1 OA VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xna2 XA2 XA1 VSS VSS sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u       ; drives the CLK stage and the cross-coupling
xpa2 XA2 XA1 VDD VDD sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xna3 CLK XA2 VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u       ; sampler and deserializer, 18 fF
xpa3 CLK XA2 VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u

* CLKB chain
xnb1 XB1 OB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpb1 XB1 OB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xnb2 XB2 XB1 VSS VSS sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
xpb2 XB2 XB1 VDD VDD sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xnb3 CLKB XB2 VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u       ; one sampler, 12 fF
xpb3 CLKB XB2 VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u

* cross-coupling on two stages pulls CLK and CLKB into line, because the mirror-loaded
* amplifiers rise faster than they fall
xxn1 XB1 XA1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u      ; equal to the forward stage
xxp1 XB1 XA1 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xxn2 XA1 XB1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xxp2 XA1 XB1 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xxn3 XB2 XA2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.44p ad=0.44p ps=3.58u pd=3.58u    ; half the second stage
xxp3 XB2 XA2 VDD VDD sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
xxn4 XA2 XB2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.44p ad=0.44p ps=3.58u pd=3.58u
xxp4 XA2 XB2 VDD VDD sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u

* wires
cw1 SP VSS 10f
cw2 SN VSS 10f
cw3 OA VSS 2f
cw4 OB VSS 2f
cw6 CLK VSS 5f
cw7 CLKB VSS 5f

.ends rx_interpolator
