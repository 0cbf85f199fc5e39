* pw_ota: two-stage Miller OTA with a PMOS input pair, for the baseband
* stages of puffwake (pw_core). Input common mode 0.25..0.45 V (DET in
* stage 1, VREF in stage 2), down to VDD = 1.08 V at -20 C, ss.
* Bias: pw_bias sinks 1 uA out of the diode-connected PMOS MB at IB; the
* tail (8 uA) and the second stage (10 uA) mirror it: 19 uA in all. The
* first cut drew 10 uA (tail 4, output 5): its stages came out of the -10
* dBm clip ~240 ns late and the burst's off chips fell to 2 samples; twice
* the current at the same Miller capacitor doubles the GBW and the internal
* slew, and the stages recover in ~130 ns (design notes, baseband bench).
* Loop: INP -> M2 drives node X (non-inverting), X -> M6 (inverting) -> OUT;
* INN sits on the diode side (M1 -> M3), so OUT follows INP.
* Compensation: Miller CC with nulling resistor RZ from X to OUT.
*   GBW = gm1 / (2 pi CC) = 88 uS / (2 pi 0.18 pF) ~ 75 MHz ideal; the
*   10 uA first cut measured 29 MHz at tt (hand deck, open loop into
*   250 k || 0.1 pF). In its shelf loops (pm bench, RZ 40 k) PM is
*   71.8 / 84.2 deg at tt, 74.9 / 95.9 ss_cold, 69.0 / 73.1 ff_hot (CI).
* Sizes from the gm/ID tables (data/gmid/sg13_lv_tt.csv, |VDS| = 0.6 V).
.subckt pw_ota INP INN OUT IB VDD VSS

* reference: gm/ID 18, L 1u (tt): ID/W 0.267 A/m -> W 3.75u for 1 uA;
* L = 1u for mirror accuracy (gm/gds 245) and matching.
XMB   IB   IB   VDD  VDD  sg13_lv_pmos w=3.75u l=1u ng=1
* tail: 8 x MB (8 units of 3.75u) -> 8 uA
* MB's point, gm/ID 18 at L 1u (tt table): ID/W 0.267 A/m -> 8 uA in 30u
XM5   TAIL IB   VDD  VDD  sg13_lv_pmos w=30u   l=1u ng=8
* second-stage load: 10 x MB -> 10 uA
* MB's point, gm/ID 18 at L 1u (tt table): ID/W 0.267 A/m -> 10 uA in 37.5u
XM7   OUT  IB   VDD  VDD  sg13_lv_pmos w=37.5u l=1u ng=10

* input pair, 4 uA each: gm/ID 22, L 1u (tt): ID/W 0.132 A/m -> W 30u;
* weak inversion keeps VSG ~0.37 V (0.45 V at ss, -20 C) so the tail keeps
* its headroom at an input of 0.45 V and VDD 1.08 V; WL = 30 um2 each for
* offset. Body at the common source (own n-well): no body effect on VSG.
* Each gate leaks ~5 pA (tt) to ~55 pA (ff, 85 C) in the kit's model: the
* node that drives INP must not be a bare pseudo-resistor (pw_bbamp_cpl).
XM1   D1   INN  TAIL TAIL sg13_lv_pmos w=30u l=1u ng=4
XM2   X    INP  TAIL TAIL sg13_lv_pmos w=30u l=1u ng=4

* NMOS mirror load, 4 uA each: gm/ID 15, L 2u (tt): ID/W 0.98 A/m -> W 4u;
* long L for gain (gm/gds 42) and matching; X sits at VGS ~0.29 V.
XM3   D1   D1   VSS  VSS  sg13_lv_nmos w=4u l=2u ng=2
XM4   X    D1   VSS  VSS  sg13_lv_nmos w=4u l=2u ng=2

* second stage, 10 uA: same L and current density as M3/M4 (W 2.5 x 4u) so
* X balances at VGS(M3): no systematic offset. gm6 ~150 uS puts the output
* pole far above the closed loop's 6 MHz crossover.
* M3's point, gm/ID 15 at L 2u (tt table): ID/W 0.98 A/m -> 9.8 uA in 10u.
XM6   OUT  X    VSS  VSS  sg13_lv_nmos w=10u l=2u ng=4

* Miller capacitor: 11u x 11u cmim (1.52 fF/um2) = 0.183 pF, kept from the
* first cut, so the doubled gm1 doubles the GBW
XCC   OUT  CZ   cap_cmim w=11u l=11u
* nulling resistor ~40 k (> 1/gm6 = 6.7 k): a LHP zero near 26 MHz,
* lead at the stage crossover (design notes). rppd 0.5u x 78u, 8 units.
XRZ   CZ   X    VSS  rppd w=0.5u l=78u b=0
.ends pw_ota
