* pw_bbamp: baseband networks

* --- stage 1 feedback ---------------------------------------------------------
.subckt pw_bbamp_fb1 OUT INN VDD VSS
* Rg 24.6 k: <= 25 k for noise
XRG  INN  G    VSS rppd w=1u l=95.9u b=0
* Cg 100.3 pF, 16 units: Rg Cg 2.47 us
XCG  G    VSS  cap_cmim w=64.6u l=64.6u m=16
* Rf: 9 Rg units, 221 k
XRF1 OUT  F1   VSS rppd w=1u l=95.9u b=0
XRF2 F1   F2   VSS rppd w=1u l=95.9u b=0
XRF3 F2   F3   VSS rppd w=1u l=95.9u b=0
XRF4 F3   F4   VSS rppd w=1u l=95.9u b=0
XRF5 F4   F5   VSS rppd w=1u l=95.9u b=0
XRF6 F5   F6   VSS rppd w=1u l=95.9u b=0
XRF7 F6   F7   VSS rppd w=1u l=95.9u b=0
XRF8 F7   F8   VSS rppd w=1u l=95.9u b=0
XRF9 F8   INN  VSS rppd w=1u l=95.9u b=0
* clamps: PMOS diodes, body at VDD
* sized for leakage: < 0.1 nA at 0.2 V
XD1  INN  INN  OUT  VDD sg13_lv_pmos w=0.3u l=0.5u
XD2  OUT  OUT  INN  VDD sg13_lv_pmos w=0.3u l=0.5u
.ends pw_bbamp_fb1

* --- stage 2 feedback ---------------------------------------------------------
.subckt pw_bbamp_fb2 OUT INN VDD VSS
* Rg 98.5 k, 0.5u wide
XRG  INN  G    VSS rppd w=0.5u l=196.6u b=0
* Cg 25.1 pF, 4 units: Rg Cg 2.47 us
XCG  G    VSS  cap_cmim w=64.6u l=64.6u m=4
* Rf: 9 Rg units, 886 k
XRF1 OUT  F1   VSS rppd w=0.5u l=196.6u b=0
XRF2 F1   F2   VSS rppd w=0.5u l=196.6u b=0
XRF3 F2   F3   VSS rppd w=0.5u l=196.6u b=0
XRF4 F3   F4   VSS rppd w=0.5u l=196.6u b=0
XRF5 F4   F5   VSS rppd w=0.5u l=196.6u b=0
XRF6 F5   F6   VSS rppd w=0.5u l=196.6u b=0
XRF7 F6   F7   VSS rppd w=0.5u l=196.6u b=0
XRF8 F7   F8   VSS rppd w=0.5u l=196.6u b=0
XRF9 F8   INN  VSS rppd w=0.5u l=196.6u b=0
* Cf 34 fF: lead across Rf's RC line
XCF  OUT  INN  cap_cmim w=4.7u l=4.7u
* clamps: as stage 1, 0.4 nA at tt
XD1  INN  INN  OUT  VDD sg13_lv_pmos w=0.15u l=1u
XD2  OUT  OUT  INN  VDD sg13_lv_pmos w=0.15u l=1u
.ends pw_bbamp_fb2

* --- coupling: C_c, pseudo-resistor Rb -----------------------------------------
.subckt pw_bbamp_cpl OUT1 P2 VREF IB VDD VSS
* C_c 4.0 pF: Rb C_c >= 50 us
* top plate on P2
XCC  P2   OUT1 cap_cmim w=51.4u l=51.4u
* I_rep sources, 20 nA: MB's W/L / 50
XMP1 NG   IB   VDD  VDD sg13_lv_pmos w=0.15u l=2u
XMP2 ND   IB   VDD  VDD sg13_lv_pmos w=0.15u l=2u
* NMOS replica, source at VREF
* gm/ID 32, weak inversion
XMNQ NG   NG   VREF VSS sg13_lv_nmos w=4u l=1u
* 20 nA sink, 1:1 mirror
XMND ND   ND   VSS  VSS sg13_lv_nmos w=1u l=2u
XMNS PG   ND   VSS  VSS sg13_lv_nmos w=1u l=2u
* PMOS replica, well at VREF
XMPQ PG   PG   VREF VREF sg13_lv_pmos w=4u l=1u
* Rb pair: 1/160 of the replicas
* L 12u: 15..38 Mohm over corners
XMNR P2   NG   VREF VSS sg13_lv_nmos w=0.3u l=12u
XMPR P2   PG   VREF VREF sg13_lv_pmos w=0.3u l=12u
.ends pw_bbamp_cpl
