* a small extracted subcircuit for the pm bench's reader (written here)
* pw_core, extracted by Magic
.subckt pw_core OUT VDD VSS
X0 out1 inn1 VSS VSS sg13_lv_nmos w=1u l=1u
C1 out1 VSS 50f
C2 out1 VDD 5e-15
C3 inn1 out1 2.0e-15
C4 out1 xa1_x
+ 1fF
C5 net_5 out1 0.5f
C6 inn1 VSS 3e-15
C7 xa1_x VSS 4.0f
C8 VDD VSS 100f
C9 inn1 inn1 9f
.ends pw_core
* a schematic one below it
.subckt pw_cmp INP INN CLK OUT VDD VSS
C1 INP VSS 1p
.ends pw_cmp
