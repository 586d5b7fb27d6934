* Known netlist for layout/net_caps.py: A 3.5, B 502.5, OUT 504.25, VSS 2.25, VDD 5, G 0 fF
.subckt known A B G OUT VDD VSS
X1 OUT A VSS VSS sg13_lv_nmos w=1u l=0.13u
X2 OUT A VDD VDD sg13_lv_pmos w=2u l=0.13u
X3 VSS G VSS VSS sg13_lv_nmos w=1u l=0.13u
Cw0 A B 1.5f
Cw1 A VSS 2e-15
Cw2 b out 0.5p
Cw3 OUT VSS 250a
Cw4 B VDD 1e-21meg
Cw5 OUT VDD
+ 0.004pF
.ends known
