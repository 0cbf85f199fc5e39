* a garbled extracted subcircuit for the pm bench's reader (written here)
* pw_core, extracted by Magic
.subckt pw_core OUT VDD VSS
C1 out1 VSS 50f
C2 out1 VDD 5e-1x5
.ends pw_core
