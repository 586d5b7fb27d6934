* Half-rate 2:1 serializer retimed on the CIJ clock, one clock behind the mode detector

.subckt tx_serializer_2to1 DE DO Q QB CLKT CLKTB DOUT VDD VSS

* DE and DO retimed once more on QB, on the edge that registers the mode of the same bits
xrde DE DER QB Q VDD VSS tx_serializer_2to1_flop
xrdo DO DOR QB Q VDD VSS tx_serializer_2to1_flop

* local clock for the storage cells, keeps their load off CLKT
xck1 CKLB CLKT VDD VSS sg13g2_inv_1
xck2 CKL CKLB VDD VSS sg13g2_inv_2
cwck CKL VSS 3f     ; wire to four cells
cwckb CKLB VSS 1f   ; wire to the even latch

* even bit: capture, then hold through the high phase
xfe QE CKL DER VDD VDD VSS sg13g2_dfrbpq_1
xle LE QE CKLB VDD VSS sg13g2_dlhq_1    ; on CKLB and without reset, so LE leads CLKT by 144 ps at slow (35 ps as a dllrq on CKL)

* odd bit: capture, then two latches to hold it through the following low phase
xfo QO CKL DOR VDD VDD VSS sg13g2_dfrbpq_1
xlo1 LO1 QO CKL VDD VDD VSS sg13g2_dllrq_1
xlo2 LO2 LO1 CKL VDD VSS sg13g2_dlhq_1

* output mux on CLKT itself
xie_n EB LE VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xie_p EB LE VDD VDD sg13_lv_pmos w=2.5u l=0.13u as=0.725p ad=0.725p ps=5.58u pd=5.58u
xio_n OB LO2 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xio_p OB LO2 VDD VDD sg13_lv_pmos w=2.5u l=0.13u as=0.725p ad=0.725p ps=5.58u pd=5.58u
xge_n EB CLKT M VSS sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
xge_p EB CLKTB M VDD sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
xgo_n OB CLKTB M VSS sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
xgo_p OB CLKT M VDD sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
xout_n DOUT M VSS VSS sg13_lv_nmos w=2.8u l=0.13u as=0.812p ad=0.812p ps=6.18u pd=6.18u      ; drives the 20 fF predriver
xout_p DOUT M VDD VDD sg13_lv_pmos w=4.5u l=0.13u as=1.31p ad=1.31p ps=9.58u pd=9.58u
cwm M VSS 1f        ; wire
cwd DOUT VSS 5f     ; wire to the driver

.ends tx_serializer_2to1

* input flop on CK rising, CKB its complement
.subckt tx_serializer_2to1_flop D Q CK CKB VDD VSS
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
xmn6 Q SA VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; one flop input and wire
xmp6 Q SA VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmn7 SA CKB SH1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; slave hold
xmn8 SH1 Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmp7 SA CK SH2 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmp8 SH2 Q VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
.ends tx_serializer_2to1_flop
