* pw_bbamp: the baseband stages' networks (feedback, coupling)
* Stage 1 feedback: Rg 24.6 k (<= 25 k for noise), Rf = 9 equal units of
* Rg in series (ratio by matched units), Cg 100 pF.
.subckt pw_bbamp_fb1 OUT INN VDD VSS
* Rg: rppd 1u x 95.9u = 24.6 k (1u wide: ratio accuracy, low 1/f)
XRG  INN  G    VSS rppd w=1u l=95.9u b=0
* Cg: 16 cmim units 64.6u square (4 x 4, drawn) = 100.3 pF -> Rg Cg = 2.47 us
XCG  G    VSS  cap_cmim w=64.6u l=64.6u m=16
* Rf = 9 x Rg = 221 k
XRF1 OUT  F1   VSS rppd w=1u l=95.9u b=0
XRF2 F1   F2   VSS rppd w=1u l=95.9u b=0
XRF3 F2   F3   VSS rppd w=1u l=95.9u b=0
XRF4 F3   F4   VSS rppd w=1u l=95.9u b=0
XRF5 F4   F5   VSS rppd w=1u l=95.9u b=0
XRF6 F5   F6   VSS rppd w=1u l=95.9u b=0
XRF7 F6   F7   VSS rppd w=1u l=95.9u b=0
XRF8 F7   F8   VSS rppd w=1u l=95.9u b=0
XRF9 F8   INN  VSS rppd w=1u l=95.9u b=0
* clamps: anti-parallel diode-connected PMOS (body VDD: the body effect
* lifts the knee to ~0.45 V); < 0.1 nA at 0.2 V (tt) against 0.9 uA in Rf,
* so they stay out of the signal at -40 dBm and hold the loop when a large
* carrier drives OUT1 away from INN.
* VSG 0.2 V at L 0.5u (tt table, VSB 0): gm/ID 31, ID/W 1.5 mA/m -> 0.44 nA in 0.3u;
* the body at VDD takes it lower: sized for leakage, not gm/ID.
XD1  INN  INN  OUT  VDD sg13_lv_pmos w=0.3u l=0.5u
XD2  OUT  OUT  INN  VDD sg13_lv_pmos w=0.3u l=0.5u
.ends pw_bbamp_fb1

* Stage 2 feedback: Rg 98.5 k, Cg 25.1 pF (DR10: Rg's noise matters only in
* stage 1), Rf = 9 equal units of Rg in series, 0.5u wide (least parasitic C).
.subckt pw_bbamp_fb2 OUT INN VDD VSS
* Rg: rppd 0.5u x 196.6u = 98.5 k (2 x 70 ohm of heads on 0.5u)
XRG  INN  G    VSS rppd w=0.5u l=196.6u b=0
* Cg: 4 cmim units 64.6u square (stage 1's unit) = 25.1 pF -> Rg Cg = 2.47 us
* (Rg measures 98.5 k)
XCG  G    VSS  cap_cmim w=64.6u l=64.6u m=4
* Rf = 9 x Rg = 886 k (9 units carry its ~170 fF to substrate spread along it)
XRF1 OUT  F1   VSS rppd w=0.5u l=196.6u b=0
XRF2 F1   F2   VSS rppd w=0.5u l=196.6u b=0
XRF3 F2   F3   VSS rppd w=0.5u l=196.6u b=0
XRF4 F3   F4   VSS rppd w=0.5u l=196.6u b=0
XRF5 F4   F5   VSS rppd w=0.5u l=196.6u b=0
XRF6 F5   F6   VSS rppd w=0.5u l=196.6u b=0
XRF7 F6   F7   VSS rppd w=0.5u l=196.6u b=0
XRF8 F7   F8   VSS rppd w=0.5u l=196.6u b=0
XRF9 F8   INN  VSS rppd w=0.5u l=196.6u b=0
* Cf: lead across Rf. Rf's own ~170 fF to substrate makes it an RC line
* (R C / 6 ~ 25 ns): without Cf stage 2's loop had PM 48 deg and 2.8 dB of
* peaking (pm bench, tt). 4.7u x 4.7u cmim = 34 fF feeds the edge past the
* line: PM 82 deg at tt, 77 at ff_hot; its pole Rf Cf ~ 5 MHz keeps the
* closed-loop bandwidth at ~4 MHz.
XCF  OUT  INN  cap_cmim w=4.7u l=4.7u
* clamps: as stage 1 but 0.15u x 1u: BB swings +-0.3 V at -40 dBm, where
* they leak 0.4 nA (tt), 9 nA (ff, 85 C) against 0.33 uA in Rf; knee ~0.5 V.
* VSG 0.3 V at L 1u (tt table, VSB 0): gm/ID 29, ID/W 21 mA/m -> 3.2 nA in 0.15u;
* the body at VDD takes it lower: sized for leakage, not gm/ID.
XD1  INN  INN  OUT  VDD sg13_lv_pmos w=0.15u l=1u
XD2  OUT  OUT  INN  VDD sg13_lv_pmos w=0.15u l=1u
.ends pw_bbamp_fb2

* Coupling: C_c 4 pF from OUT1 to P2; Rb from P2 to VREF.
* Rb is a replica-biased MOS pseudo-resistor, not a bare diode pair: the
* OTA's input gate leaks ~5 pA (tt) to ~55 pA (ff, 85 C) into P2, which a
* 1e11-ohm diode pair would turn into a large offset. Here an NMOS (MNR)
* and a PMOS (MPR) sit in parallel from P2 to VREF, each gate set by a
* replica diode whose source is VREF and which carries I_rep ~ 20 nA; each
* conducts g = I_F / U_T with I_F set by the W/L ratio to the replica
* (1/160 drawn; the long narrow devices conduct ~3x more than that).
* Measured small-signal Rb: 26 Mohm tt, 38 Mohm ss_cold, 15.5 Mohm ff_hot,
* so Rb C_c = 102 / 152 / 61 us (>= 50 us), while the input gate's leakage
* shifts P2 by 0.13 mV (tt) to 0.9 mV (ff_hot) at most. The NMOS takes large
* dips of P2 (its source moves), the PMOS large rises, so both directions
* recover fast. The two replica currents cancel at VREF (0.7 nA net, tt).
.subckt pw_bbamp_cpl OUT1 P2 VREF IB VDD VSS
* C_c: 51.4u x 51.4u cmim = 4.0 pF (sized with Rb against the gate
* leakage, above); P2 carries ~60 fF (OTA gate, Rb), so stage 2 sees 99.6 %
* of OUT1 (-0.03 dB, pm bench) and stage 1 is loaded by ~60 fF only.
* top plate on P2, Metal5 plate (more C to substrate) on OUT1
XCC  P2   OUT1 cap_cmim w=51.4u l=51.4u
* I_rep sources: 1/50 of the OTA's reference diode (3.75u/1u at 1 uA,
* gate at IB): W/L 0.075 -> 20 nA
* gm/ID 18 at L 2u (tt table): ID/W 0.135 A/m -> 20 nA in 0.15u, at VSG 0.40 V
* (MB's 0.405 V at L 1u): the W/L ratio gives the current.
XMP1 NG   IB   VDD  VDD sg13_lv_pmos w=0.15u l=2u
XMP2 ND   IB   VDD  VDD sg13_lv_pmos w=0.15u l=2u
* NMOS replica: source at VREF, 20 nA, W/L 4 (deep weak inversion)
* gm/ID 32 at L 1u (tt table): ID/W 5.0 mA/m -> 20 nA in 4u (the table has VSB 0,
* MNQ's source sits at VREF).
XMNQ NG   NG   VREF VSS sg13_lv_nmos w=4u l=1u
* 20 nA sink for the PMOS replica: diode MND, mirror MNS (1:1)
* gm/ID 31 at L 2u (tt table): ID/W 0.019 A/m -> 19 nA in 1u (MND and MNS).
XMND ND   ND   VSS  VSS sg13_lv_nmos w=1u l=2u
XMNS PG   ND   VSS  VSS sg13_lv_nmos w=1u l=2u
* PMOS replica: source and n-well at VREF, 20 nA, W/L 4
* gm/ID 31 at L 1u (tt table): ID/W 5.4 mA/m -> 22 nA in 4u.
XMPQ PG   PG   VREF VREF sg13_lv_pmos w=4u l=1u
* the pseudo-resistor pair: W/L 0.025 = 1/160 of the replicas (l = 6u gave
* 17 Mohm at tt, 9 Mohm at ff_hot: too low for Rb C_c >= 50 us with 4 pF)
* I_F ~3 x 20 nA / 160 ~0.4 nA in 0.3u (1.3 mA/m): gm/ID 32 (NMOS), 31.5 (PMOS) at L 4u,
* the tt table's nearest to 12u; sized for resistance, not gm/ID.
XMNR P2   NG   VREF VSS sg13_lv_nmos w=0.3u l=12u
XMPR P2   PG   VREF VREF sg13_lv_pmos w=0.3u l=12u
.ends pw_bbamp_cpl
