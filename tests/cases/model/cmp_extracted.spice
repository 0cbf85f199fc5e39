* pw_cmp as Magic extracts it, cut down: split pair fingers (drain and source
* either way round), split input RC, a shorted dummy (test input)
.subckt pw_cmp INP INN CLK OUT VDD VSS
X0 net_1 net_2 VSS rppd l=19.75u w=0.5u b=0
X1 tail gn q VDD sg13_lv_pmos w=0.5u l=1u
X2 p gp tail VDD sg13_lv_pmos w=0.5u l=1u
X9 q gn tail VDD sg13_lv_pmos w=0.5u l=1u
X10 tail gp p VDD sg13_lv_pmos w=0.5u l=1u
X13 gp VSS cap_cmim l=25.8u w=25.8u
X18 net_2 gp VSS rppd l=19.75u w=0.5u b=0
X19 net_5 INN VSS rppd l=19.75u w=0.5u b=0
X23 tail tail tail VDD sg13_lv_pmos w=0.5u l=1u
X24 VSS x y VSS sg13_lv_nmos w=1u l=0.5u
.ends pw_cmp
