* pw_bias: constant-gm (beta-multiplier) bias with start-up, current sinks,
* VREF and the detector's centre-tap voltage VCT
*
* Ports: VDD VSS
*        IBD  sinks 0.5 uA (pw_det's diode)     IB1  sinks 1 uA (stage 1 OTA)
*        IB2  sinks 1 uA (stage 2 OTA)          IBC  sinks 0.5 uA (spare)
*        VCT  the detector's centre tap (sets DET)
*        VREF 0.45 V: stage 2's DC level and the comparator's threshold
*
* Core: NMOS MN1 (diode) and MN2 (4 x MN1) in weak inversion, RB in MN2's
* source, PMOS 1:1 mirror MP3/MP4 on top. In weak inversion
*     I = n UT ln(4) / RB     (~47 mV / RB; gm of MN1 = ln(4)/RB, constant)
* so every I x R product below is n UT ln 4 times a resistor ratio: PTAT,
* free of the threshold voltages, with all resistors rppd (DR8).
*
* VREF and VCT: a ~1.6 uA mirror feeds the stack VREF -R1- AP -R2- VSS. From
* AP a replica of a detector device (MPR, body at its source) drops to VCTI
* (sunk by 0.5 uA), and VCT is the fraction r of VCTI (divider RT-RBT):
*     VCT = r (AP - VSG_rep),   DET = VCT + VSG_det ~ r AP + (1 - r) VSG.
* Why not VCT = AP - VSG (DET = AP): VCT can't go below ~0 V, and the pair's
* VSG is 0.405 V at ss_cold (DET <= 0.45 leaves VCT 0..0.045 V) but 0.195 V
* at ff_hot (DET >= 0.25 needs VCT >= 0.055 V). VCT must rise ~6x from
* ss_cold to ff_hot; a fixed or PTAT VCT gives 1.4x. With AP ~0.44 V
* and r ~0.27, DET reads 0.40 / 0.35 / 0.29 V at ss_cold / tt / ff_hot
* (startup bench), ~45 mV inside the window at both ends.
*     VREF = AP + 12 mV = 0.45 V at tt (PTAT-like with the currents).
* VCT is filtered by CCT (tau ~ 0.3 us), VREF by CREF (tau ~ 0.8 us).
*
* Known open point: the sinks move -35 % (ss_cold) and +57 % (ff_hot) from
* tt (startup bench), more than the ideal n UT ln4 / RB law's 0.77x..1.32x,
* and 4x wider MN1/MN2 (deeper weak inversion) did not narrow it. The 30 %
* window needs a CTAT share (a VGS/R current) summed with this PTAT one.
*
* Supply current of the bias itself (tt): core 2 x 0.5 uA + stack 1.6 uA
* + start-up pull-up: 2.4 uA in the startup bench (<= 5 uA). The currents it sinks flow
* through the consumers' diodes and are counted there.

.subckt pw_bias VDD VSS IBD IB1 IB2 IBC VCT VREF

* --- core ---------------------------------------------------------------------
* MN1: gm/ID 25, L 2u (tt table): ID/W 0.156 A/m -> W 3.2u for 0.5 uA; W 3u.
* MN2: 4 units (K = 4, ln K = 1.39), deeper in weak inversion (gm/ID ~30).
* L 2u for matching (the K ratio's error is dVT / (n UT) in I) and gds.
XMN1 VGN VGN VSS VSS sg13_lv_nmos w=3u l=2u ng=1
XMN2 VGP VGN NS  VSS sg13_lv_nmos w=12u l=2u ng=4
* RB = n UT ln4 / 0.5 uA ~ 93 k by the weak-inversion law, but MN2's body
* effect (source at I RB) and the two VDS lift I: 91 k gave 0.86 uA in the
* startup bench, so RB ~ 156 k (rppd 260 ohm/sq, w 0.5u, 600 sq -> l 300u).
XRB NS VSS VSS rppd w=0.5u l=300u b=0
* PMOS mirror: gm/ID ~11, L 2u (tt table: ID/W 0.68 A/m at gm/ID 10 ->
* 0.74u; W 1u): strong enough inversion that the mirror copies well.
XMP3 VGN VGP VDD VDD sg13_lv_pmos w=1u l=2u ng=1
XMP4 VGP VGP VDD VDD sg13_lv_pmos w=1u l=2u ng=1

* --- start-up -------------------------------------------------------------------
* At the zero state VGN = 0: MSD is off, MSU (a weak, long PMOS, ~50 nA)
* pulls SU to VDD, MSK turns on and pulls VGP down, the PMOS mirror
* conducts and the core runs. Running, MSD (an MN1 copy, 0.5 uA capability)
* holds SU near VSS and MSK is off; only MSU's trickle remains.
* In simulation the core also leaves the zero state by itself (at near-zero
* current MN2, 4x MN1, has loop gain 4 in weak inversion; leakage starts
* it): MSK is the guaranteed path, kept for slow, cold, low-leakage parts.
XMSU SU  VSS VDD VDD sg13_lv_pmos w=0.15u l=30u ng=1
XMSD SU  VGN VSS VSS sg13_lv_nmos w=3u l=2u ng=1
XMSK VGP SU  VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* --- current sinks (copies of MN1, same density, L 2u) ------------------------------
* weak inversion: the mirror error is gm/ID x dVT ~ 25 x ~1 mV (W L 6 um2)
* ~ 3 % a unit, well inside the 30 % window.
XMOD IBD VGN VSS VSS sg13_lv_nmos w=3u l=2u ng=1
XMO1 IB1 VGN VSS VSS sg13_lv_nmos w=6u l=2u ng=2
XMO2 IB2 VGN VSS VSS sg13_lv_nmos w=6u l=2u ng=2
XMOC IBC VGN VSS VSS sg13_lv_nmos w=3u l=2u ng=1

* --- VREF / AP stack ---------------------------------------------------------------
* 4 x MP4 into VREF: ~1.6 uA at tt (MP4 carries MN2's current, a little
* below MN1's 0.52 uA). Stack VREF -R1- AP -R2- VSS; the replica draws its
* ~0.7 uA from AP, so R2 carries ~0.93 uA.
XMP6 VREF VGP VDD VDD sg13_lv_pmos w=4u l=2u ng=4
* R2 = 0.44 V / 0.93 uA ~ 375 k+ (w 0.5u, 1442 sq -> l 721u + the 98 k
* of the first cut's R1 kept in series, l 188u): AP 0.438 V at tt, which puts
* DET at 0.40 / 0.35 / 0.29 V over ss_cold / tt / ff_hot (startup bench).
* R1 = (0.45 - 0.438) V / 1.6 uA ~ 7.4 k (w 0.5u, 28.5 sq -> l 14.2u).
XR1 VREF AP VSS rppd w=0.5u l=14.2u b=0
XR2A AP R2M VSS rppd w=0.5u l=188u b=0
XR2 R2M VSS VSS rppd w=0.5u l=721u b=0
* VREF filter: 2 pF MIM (36.5u x 36.5u), with ~0.4 M at VREF tau ~ 0.8 us.
XCREF VREF VSS cap_cmim w=36.5u l=36.5u

* --- VCT: replica of a detector device, then the fraction r ---------------------------------
* The pair runs at 1.5 uA in W 30u, L 0.2u (0.05 A/m, gm/ID 28); MPR
* carries the 0.5 uA sink plus the divider's ~0.3 uA in W 16u, L 0.2u:
* about the same density, body at its source.
XMPR VCTI VCTI AP AP sg13_lv_pmos w=16u l=0.2u ng=4
* sink: an MN1 copy, weak inversion: saturated from VDS ~ 4 UT (~90 mV).
XMOR VCTI VGN VSS VSS sg13_lv_nmos w=3u l=2u ng=1
* divider r = RBT / (RT + RBT) = 0.27: RT 584 k (2246 sq, l 1123u),
* RBT 216 k (831 sq, l 415u), w 0.5u. No DC current flows out of VCT.
XRT VCTI VCT VSS rppd w=0.5u l=1123u b=0
XRBT VCT VSS VSS rppd w=0.5u l=415u b=0
* VCT filter: 2 pF MIM; with RT || RBT ~ 160 k, tau ~ 0.3 us.
XCCT VCT VSS cap_cmim w=36.5u l=36.5u

.ends pw_bias
