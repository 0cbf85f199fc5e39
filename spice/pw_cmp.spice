* pw_cmp: StrongARM comparator

.subckt pw_cmp INP INN CLK OUT VDD VSS

* --- input RC: kick common mode ----------------------------------------------
* R 40 k, C 1 pF: tau 40 ns
XRIP  INP  GP   VSS  rppd w=0.5u l=79u b=0
XRIN  INN  GN   VSS  rppd w=0.5u l=79u b=0
XCIP  GP   VSS  cap_cmim w=25.8u l=25.8u
XCIN  GN   VSS  cap_cmim w=25.8u l=25.8u
* antenna: GP, GN reach TopMetal1; an n+ tie on each in the layout (no
* device; its junction is in the extracted C)

* --- clock inverter, minimum devices -------------------------------------------
* as/ad/ps/pd: kit's end diffusion
XMCN  CLKB CLK  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMCP  CLKB CLK  VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* --- tail switch ----------------------------------------------------------------
* L 1u: ~9 uA, pair near gm/ID 9
* W 0.4u (was 0.3u): the drawn wiring doubles P, Q, X, Y; 20 ns at ss_cold
XMT   TAIL CLKB VDD  VDD  sg13_lv_pmos w=0.4u l=1u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* --- input pair -----------------------------------------------------------------
* WL 2 um2: 2.2 mV sigma
* L 1u: less kick, less DIBL
* ng 4: drawn common-centroid, 4 x 0.5u each; junctions as drawn
XM1   P    GP   TAIL VDD  sg13_lv_pmos w=2u l=1u ng=4 as=0.38p ad=0.38p ps=1.52u pd=1.52u
XM2   Q    GN   TAIL VDD  sg13_lv_pmos w=2u l=1u ng=4 as=0.38p ad=0.38p ps=1.52u pd=1.52u

* --- cross-coupled PMOS: P -> X, Q -> Y -----------------------------------------
* W 1u L 0.5u: ~1.1 mV at input
* own diffusions as drawn
XM3   X    Y    P    VDD  sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4   Y    X    Q    VDD  sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* --- cross-coupled NMOS: regeneration ---------------------------------------------
* L 0.5u: ~1 mV at input
XM5   X    Y    VSS  VSS  sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6   Y    X    VSS  VSS  sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* --- resets, minimum NMOS ---------------------------------------------------------
XMR1  P    CLKB VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMR2  Q    CLKB VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMR3  X    CLKB VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMR4  Y    CLKB VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* --- NOR SR latch: S = Y, R = X, minimum devices --------------------------------
* QL = NOR(X, QB)
XNA1  QL   X    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XNA2  QL   QB   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XPA1  NA   X    VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1
XPA2  QL   QB   NA   VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1
* QB = NOR(Y, QL)
XNB1  QB   Y    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XNB2  QB   QL   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XPB1  NB   Y    VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1
XPB2  QB   QL   NB   VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1

* --- output inverter: OUT = QL ---------------------------------------------------
XMON  OUT  QB   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMOP  OUT  QB   VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends pw_cmp
