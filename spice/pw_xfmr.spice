* pw_xfmr: lumped transformer of the match, outside the core.
* Generated file: do not edit. Made by
*   python3 -m puffwake.xfmr netlist --f 2.45e9 --k 0.8 --zs 50 --zl 710.02-3295.8j --coil-q 10
* f = 2.45e+09 Hz, design k = 0.8; L1 = 1.80716e-09 H, L2 = 2.56378e-07 H
* (Q_XL1 = 0.5892, Q_XL2 = 3.573); coil series R 2.7819 ohm and
* 394.66 ohm (coil Q at f). The secondary is split at its centre tap VCT
* into two halves coupled by 0.99; each half is L2/(2(1+0.99)) and couples
* to the primary by k*sqrt((1+0.99)/2), so the whole winding is L2 at k.
* The primary returns to ground (node 0). k is a parameter: X.. pw_xfmr k={k}.
.subckt pw_xfmr RFIN RFP RFN VCT k=0.8
L1  RFIN n1 1.80716e-09
R1  n1   0  2.78191
L2A RFP  na 6.44167e-08
R2A na   VCT 197.332
L2B VCT  nb 6.44167e-08
R2B nb   RFN 197.332
K1A L1 L2A {k*sqrt((1+0.99)/2)}
K1B L1 L2B {k*sqrt((1+0.99)/2)}
KAB L2A L2B 0.99
.ends pw_xfmr
