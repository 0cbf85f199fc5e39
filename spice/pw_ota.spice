* pw_ota: two-stage Miller OTA with a PMOS input pair, for the baseband
* stages of puffwake (pw_bbamp). Input common mode 0.25..0.45 V (DET in
* stage 1, VREF in stage 2), down to VDD = 1.08 V at -20 C, ss.
* Bias: pw_bias sinks 1 uA out of the diode-connected PMOS MB at IB; the
* tail (4 uA) and the second stage (5 uA) mirror it: 10 uA in all (<= 12).
* Loop: INP -> M2 drives node X (non-inverting), X -> M6 (inverting) -> OUT;
* INN sits on the diode side (M1 -> M3), so OUT follows INP.
* Compensation: Miller CC with nulling resistor RZ from X to OUT.
*   GBW = gm1 / (2 pi CC) = 44 uS / (2 pi 0.18 pF) ~ 37 MHz ideal; measured
*   (hand deck, open loop into 250 k || 0.1 pF, input CM 0.25 / 0.45 V):
*   29 / 28 MHz tt, 32 / 30 ss_cold, 27 / 26 ff_hot; A0 51 dB; 10.3 uA tt.
*   In its shelf loops (pm bench, beta ~0.1) the crossover is 3.2 MHz with
*   PM 78 deg. As a unity-gain buffer (clamps fully on) its PM is only
*   42..48 deg (tt), 32..38 (ff_hot).
* Sizes from the gm/ID tables (data/gmid/sg13_lv_tt.csv, |VDS| = 0.6 V).
.subckt pw_ota INP INN OUT IB VDD VSS

* reference: gm/ID 18, L 1u (tt): ID/W 0.267 A/m -> W 3.75u for 1 uA;
* L = 1u for mirror accuracy (gm/gds 245) and matching.
XMB   IB   IB   VDD  VDD  sg13_lv_pmos w=3.75u l=1u ng=1
* tail: 4 x MB (4 units of 3.75u) -> 4 uA
XM5   TAIL IB   VDD  VDD  sg13_lv_pmos w=15u   l=1u ng=4
* second-stage load: 5 x MB -> 5 uA
XM7   OUT  IB   VDD  VDD  sg13_lv_pmos w=18.75u l=1u ng=5

* input pair, 2 uA each: gm/ID 22, L 1u (tt): ID/W 0.132 A/m -> W 15u;
* weak inversion keeps VSG ~0.37 V (0.45 V at ss, -20 C) so the tail keeps
* its headroom at an input of 0.45 V and VDD 1.08 V; WL = 15 um2 each for
* offset. Body at the common source (own n-well): no body effect on VSG.
* Each gate leaks ~5 pA (tt) to ~55 pA (ff, 85 C) in the kit's model: the
* node that drives INP must not be a bare pseudo-resistor (pw_bbamp_cpl).
XM1   D1   INN  TAIL TAIL sg13_lv_pmos w=15u l=1u ng=2
XM2   X    INP  TAIL TAIL sg13_lv_pmos w=15u l=1u ng=2

* NMOS mirror load, 2 uA each: gm/ID 15, L 2u (tt): ID/W 0.98 A/m -> W 2u;
* long L for gain (gm/gds 42) and matching; X sits at VGS ~0.29 V.
XM3   D1   D1   VSS  VSS  sg13_lv_nmos w=2u l=2u ng=1
XM4   X    D1   VSS  VSS  sg13_lv_nmos w=2u l=2u ng=1

* second stage, 5 uA: same L and current density as M3/M4 (W 2.5 x 2u) so
* X balances at VGS(M3): no systematic offset. gm6 ~75 uS puts the output
* pole far above the closed loop's 3 MHz crossover.
XM6   OUT  X    VSS  VSS  sg13_lv_nmos w=5u l=2u ng=2

* Miller capacitor: 11u x 11u cmim (1.52 fF/um2) = 0.183 pF -> GBW 30 MHz
* (0.233 pF gave 23 MHz into 250 k || 0.1 pF)
XCC   OUT  CZ   cap_cmim w=11u l=11u
* nulling resistor ~20 k (> 1/gm6 = 13 k): moves the RHP zero to the LHP,
* near the output pole. rppd 0.5u x 39u (508 ohm/um).
XRZ   CZ   X    VSS  rppd w=0.5u l=39u b=0
.ends pw_ota
