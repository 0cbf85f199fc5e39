* pw_bias: bias, VREF and VCT

.subckt pw_bias VDD VSS IBD IB1 IB2 IBC VCT VREF

* --- core: beta multiplier, K = 4 ----------------------------------------------
* MN1: gm/ID ~26, weak inversion
* MN2: 4 units, gm/ID ~30
* L 2u for the K ratio's match
XMN1 VGN VGN VSS VSS sg13_lv_nmos w=3u l=2u ng=1
XMN2 VGP VGN NS  VSS sg13_lv_nmos w=12u l=2u ng=4
* RB 156 k: core 0.37 uA (drawn 5 x 60u)
XRB NS VSS VSS rppd w=0.5u l=300u b=0
* PMOS mirror 1:1, gm/ID ~11
XMP3 VGN VGP VDD VDD sg13_lv_pmos w=1u l=2u ng=1
XMP4 VGP VGP VDD VDD sg13_lv_pmos w=1u l=2u ng=1

* --- start-up -------------------------------------------------------------------
* MSU: weak pull-up, ~50 nA
XMSU SU  VSS VDD VDD sg13_lv_pmos w=0.15u l=30u ng=1
* MSD: MN1 copy, outpulls MSU
XMSD SU  VGN VSS VSS sg13_lv_nmos w=3u l=2u ng=1
* MSK: start switch
XMSK VGP SU  VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* --- CTAT share: VGS / RC ---------------------------------------------------------
* MPX: PTAT copy, ~0.2 uA
XMPX CX  VGP VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1
* MC1: gm/ID 30, small CTAT VGS
XMC1 CX  CA  VSS VSS sg13_lv_nmos w=8u l=2u ng=1
* MC2: follower, carries VGS1 / RC
XMC2 CP  CX  CA  VSS sg13_lv_nmos w=2u l=1u ng=1
* RC 560 k (drawn 18 x 59.835u)
XRC  CA  VSS VSS rppd w=0.5u l=1077u b=0
* MPC: diode, MP4's density
XMPC CP  CP  VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1

* --- sum and current sinks -----------------------------------------------------------
* MPP: PTAT weight 0.66
XMPP VGO VGP VDD VDD sg13_lv_pmos w=0.33u l=2u ng=1
* MPS: CTAT weight 0.93
XMPS VGO CP  VDD VDD sg13_lv_pmos w=0.46u l=2u ng=1
* MNO: sum diode, MN1 copy
XMNO VGO VGO VSS VSS sg13_lv_nmos w=3u l=2u ng=1
* sinks: 0.5, 1, 1, 0.5 uA
XMOD IBD VGO VSS VSS sg13_lv_nmos w=3u l=2u ng=1
XMO1 IB1 VGO VSS VSS sg13_lv_nmos w=6u l=2u ng=2
XMO2 IB2 VGO VSS VSS sg13_lv_nmos w=6u l=2u ng=2
XMOC IBC VGO VSS VSS sg13_lv_nmos w=3u l=2u ng=1

* --- VREF / AP stack ---------------------------------------------------------------
* MP6: 4 x MP4, ~1.6 uA
XMP6 VREF VGP VDD VDD sg13_lv_pmos w=4u l=2u ng=4
* R1 7.4 k: VREF = AP + 12 mV
* 14.2u drawn as 4 x 56.8u in parallel (R2's unit)
XR1 VREF AP VSS rppd w=0.5u l=56.8u b=0 m=4
* R2 98 k + 375 k: AP 0.438 V (drawn 16 x 56.8u)
XR2A AP R2M VSS rppd w=0.5u l=188u b=0
XR2 R2M VSS VSS rppd w=0.5u l=721u b=0
* VREF filter, 2 pF: tau ~0.8 us
XCREF VREF VSS cap_cmim w=36.5u l=36.5u

* --- VCT: detector replica, fraction r, filter -----------------------------------
* MPR: the pair's density, L 0.2u
XMPR VCTI VCTI AP AP sg13_lv_pmos w=16u l=0.2u ng=4
* MOR: 0.5 uA sink, MN1 copy
XMOR VCTI VGN VSS VSS sg13_lv_nmos w=3u l=2u ng=1
* divider r = 0.27: RT 584 k, RBT 216 k
* drawn 19 x 59.105u and 7 x 59.285u
XRT VCTI VCTF VSS rppd w=0.5u l=1123u b=0
XRBT VCTF VSS VSS rppd w=0.5u l=415u b=0
* VCT filter: pseudo-resistor RF, CCT
* MPQ: replica current ~2.1 nA
* MNQ: 3 replica fingers
* MF1..MF4: RF, ~1.7e8 ohm at tt
XMPQ NGR VGP VDD VDD sg13_lv_pmos w=0.15u l=60u ng=1
XMNQ NGR NGR VCTF VSS sg13_lv_nmos w=1.5u l=2u ng=3
XMF1 VCTF NGR F1  VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMF2 F1   NGR F2  VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMF3 F2   NGR F3  VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMF4 F3   NGR VCT VSS sg13_lv_nmos w=0.5u l=2u ng=1
* CCT 2 pF: pole ~480 Hz at tt
XCCT VCT VSS cap_cmim w=36.5u l=36.5u

.ends pw_bias
