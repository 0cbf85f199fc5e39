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
* and r ~0.27, DET reads 0.416 / 0.351 / 0.277 V at ss_cold / tt / ff_hot
* with the tail at its nominal current (settled, 5 ms run of the startup
* bench's circuit), 34 and 27 mV inside the window. (With the first cut's
* PTAT sinks, 0.404 / 0.349 / 0.292 V: the tail then rose with VSG.)
*     VREF = AP + 12 mV = 0.45 V at tt (PTAT-like with the currents).
* VCT is filtered by RF-CCT (a ~1e8 ohm pseudo-resistor, pole ~0.5 kHz),
* VREF by CREF (tau ~ 0.8 us).
*
* Sinks: the beta multiplier alone moved its sinks -35 % (ss_cold) and
* +57 % (ff_hot) from tt (startup bench, first cut). The sinks now mirror a
* sum of this PTAT current and a CTAT one, VGS/RC of a low-density NMOS
* (MC1), so that the sum is flat over temperature and the process corners
* (ss raises VGS, so the CTAT share, where the PTAT share falls): see
* "current sinks" below. VREF and VCT still rest on the PTAT core alone.
*
* Supply current of the bias itself (tt): core 2 x 0.37 uA, stack ~1.5 uA,
* CTAT generator and sum ~0.8 uA, start-up trickle: ibias_ua in the startup
* bench (<= 5 uA). The currents it sinks flow
* through the consumers' diodes and are counted there.

.subckt pw_bias VDD VSS IBD IB1 IB2 IBC VCT VREF

* --- core ---------------------------------------------------------------------
* MN1: gm/ID 25, L 2u (tt table): ID/W 0.156 A/m -> W 3.2u for the first
* cut's 0.5 uA; W 3u, which now carries the core's 0.37 uA (gm/ID ~26).
* MN2: 4 units (K = 4, ln K = 1.39), deeper in weak inversion (gm/ID ~30).
*   gm/ID 30 at L 2u (tt table, VSB 0): ID/W 0.029 A/m -> 0.35 uA in 12u.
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
* MSU: VSG 1.2 V at L 4u, the tt table's nearest to 30u: gm/ID 1.8, ID/W 6.4 A/m; at
* L 30u the ~50 nA trickle: sized for a weak pull-up, not gm/ID.
XMSU SU  VSS VDD VDD sg13_lv_pmos w=0.15u l=30u ng=1
* MSD: MN1's point, gm/ID 25 at L 2u (tt table): ID/W 0.156 A/m -> 0.47 uA in 3u;
* sized to outpull MSU, not gm/ID.
XMSD SU  VGN VSS VSS sg13_lv_nmos w=3u l=2u ng=1
* MSK: at L 0.5u (tt table) VGS 1.2 V gives gm/ID 1.5, 237 A/m -> 118 uA in 0.5u;
* VGS 0 gives 0.47 mA/m -> 0.23 nA: a switch, not sized by gm/ID.
XMSK VGP SU  VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* --- CTAT share: VGS / RC ---------------------------------------------------------
* MC1 (gate CA, source VSS) sinks MPX's PTAT copy (W/2 of MP4, ~0.2 uA at
* tt); the follower MC2 (gate CX, source CA) supplies whatever RC needs to
* hold CA at MC1's VGS, so MC2 carries I_C = VGS1 / RC. MC1 is wide for
* its current (ID/W ~0.025 A/m, deep weak inversion): its VGS is
* small and strongly CTAT, 0.20 / 0.14 / 0.06 V (ss_cold / tt / ff_hot,
* with the high, typical and low thresholds), so I_C 0.34 / 0.25 / 0.13 uA
* against the core's 0.25 / 0.37 / 0.54 uA. Local loop CA -> MC1 -> CX ->
* MC2 -> CA is negative; CX is MPX's high-impedance node. It cannot rest at
* zero: with CA = 0, MC1 is off, MPX lifts CX and MC2 conducts.
* RC 560 k: rppd w 0.5u, 2154 sq -> l 1077u.
* MPX: gm/ID 12 at L 2u (tt table): ID/W 0.41 A/m -> 0.21 uA in 0.5u.
* MC1: gm/ID 30 at L 2u (tt table): ID/W 0.025 A/m -> 0.2 uA in 8u.
XMPX CX  VGP VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1
XMC1 CX  CA  VSS VSS sg13_lv_nmos w=8u l=2u ng=1
* MC2: gm/ID 28 at L 1u (tt table): ID/W 0.126 A/m -> 0.25 uA in 2u (the table has
* VSB 0, MC2's source sits at CA).
XMC2 CP  CX  CA  VSS sg13_lv_nmos w=2u l=1u ng=1
XRC  CA  VSS VSS rppd w=0.5u l=1077u b=0
* MC2's current leaves through the PMOS diode MPC (MP4's density, 0.5u).
* MPC: gm/ID 11.4 at L 2u (tt table): ID/W 0.49 A/m -> 0.25 uA in 0.5u.
XMPC CP  CP  VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1

* --- sum and current sinks -----------------------------------------------------------
* MNO (an MN1 copy) takes alpha x the PTAT current (MPP, 0.33u of MP4's 1u)
* plus beta x I_C (MPS, 0.46u of MPC's 0.5u); the sinks copy MNO.
* The weights: the sinks sit at the consumers' VDS (~0.55..0.9 V) where
* MNO sits at its VGS (~0.15..0.3 V), and at L 2u the kit's NMOS conducts
* 1.19 / 1.37 / 1.53x more there (ss_cold / tt / ff_hot; DIBL of the halo
* implants): so MNO's current is tilted a little towards CTAT, alpha 0.66,
* beta 0.93, solved from the corner currents of each share (scratch .op):
* startup bench: IBD 0.488 / 0.519 / 0.547 uA, IB1 and IB2 0.972 / 1.035 /
* 1.090 uA (ss_cold / tt / ff_hot): -2.8 %..+9.4 % of nominal.
* weak inversion: the mirror error is gm/ID x dVT ~ 25 x ~1 mV (W L 6 um2)
* ~ 3 % a unit, well inside the 30 % window.
* MPP: gm/ID 12.8 at L 2u (tt table): ID/W 0.36 A/m -> 0.12 uA in 0.33u (MP4's density).
XMPP VGO VGP VDD VDD sg13_lv_pmos w=0.33u l=2u ng=1
* MPS: gm/ID 11.4 at L 2u (tt table): ID/W 0.49 A/m -> 0.23 uA in 0.46u (MPC's density).
XMPS VGO CP  VDD VDD sg13_lv_pmos w=0.46u l=2u ng=1
* MNO: gm/ID 26 at L 2u (tt table): ID/W 0.121 A/m -> 0.36 uA in 3u (MPP + MPS).
XMNO VGO VGO VSS VSS sg13_lv_nmos w=3u l=2u ng=1
* sinks: gm/ID 24 at L 2u (tt table, |VDS| 0.6 V): ID/W 0.176 A/m -> 0.53 uA in 3u
* (MOD, MOC), 1.05 uA in 6u (MO1, MO2).
XMOD IBD VGO VSS VSS sg13_lv_nmos w=3u l=2u ng=1
XMO1 IB1 VGO VSS VSS sg13_lv_nmos w=6u l=2u ng=2
XMO2 IB2 VGO VSS VSS sg13_lv_nmos w=6u l=2u ng=2
XMOC IBC VGO VSS VSS sg13_lv_nmos w=3u l=2u ng=1

* --- VREF / AP stack ---------------------------------------------------------------
* 4 x MP4 into VREF: ~1.6 uA at tt (MP4 carries the core's ~0.4 uA). Stack VREF -R1- AP -R2- VSS; the replica draws its
* ~0.7 uA from AP, so R2 carries ~0.93 uA.
* MP6: gm/ID 12 at L 2u (tt table): ID/W 0.41 A/m -> 1.6 uA in 4u.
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

* --- VCT: replica of a detector device, then the fraction r, then a filter -----------
* The pair runs at 1.5 uA in W 30u, L 0.2u (0.05 A/m, gm/ID 28); MPR
* carries the 0.5 uA sink plus the divider's ~0.3 uA in W 16u, L 0.2u:
* about the same density, body at its source.
* MPR: gm/ID 28 at L 0.2u (tt table): ID/W 0.049 A/m -> 0.78 uA in 16u.
XMPR VCTI VCTI AP AP sg13_lv_pmos w=16u l=0.2u ng=4
* sink: an MN1 copy, weak inversion: saturated from VDS ~ 4 UT (~90 mV).
* gm/ID 24 at L 2u (tt table): ID/W 0.176 A/m -> 0.53 uA in 3u.
XMOR VCTI VGN VSS VSS sg13_lv_nmos w=3u l=2u ng=1
* divider r = RBT / (RT + RBT) = 0.27 to VCTF: RT 584 k (2246 sq, l 1123u),
* RBT 216 k (831 sq, l 415u), w 0.5u.
XRT VCTI VCTF VSS rppd w=0.5u l=1123u b=0
XRBT VCTF VSS VSS rppd w=0.5u l=415u b=0
* VCT filter: a replica-biased NMOS pseudo-resistor RF from VCTF to VCT and
* CCT. VCT draws no DC current (it only biases the pair's gates through the
* secondary and R_p), so RF can be ~1e8 ohm: the pole moves from ~0.5 MHz
* (first cut: RT || RBT with 2 pF) to ~0.5 kHz (tt), below the chain's
* band (the shelves' zeros ~6 kHz, x100 from ~64 kHz), so the noise of the
* mirror, the stack and the divider no longer reaches DET in band. RF's own
* noise is kT/C shaped by the pole: ~3 uV at DET in 64 kHz..1 MHz at tt.
* Replica: MNQ (3 fingers of 0.5u x 2u, source at VCTF) carries I_rep ~2.1 nA
* (tt) from MPQ, a long narrow copy of MP4 (~1/170); RF is 4 units in
* series of the same finger, 0.5u x 2u, gate at MNQ's gate: each conducts
* g = I_F / UT with I_F = I_rep / 3 (same finger, same L: the short/long
* channel and narrow-width shifts cancel; a first cut with L 5u..30u
* against an L 1u replica conducted 3x..14x more than its W/L said, and
* 0.5u fingers against a 6u replica moved 9x over the corners), and 4 in
* series give I_F / 12. Measured small-signal RF (scratch .op/.ac at VCT):
* 3.0e8 ss_cold, 1.7e8 tt, 4.3e7 ff_hot (I_rep 1.1 / 2.1 / 3.9 nA): the
* pole at 270 Hz / 480 Hz / 1.9 kHz with CCT.
* Large signal: VCT below VCTF (the start from 0 V) makes VCT the sources'
* side, so RF conducts I_F exp(dV / n UT) and VCT catches up; above VCTF
* RF saturates at I_F ~ UT / RF (~150 pA at tt), which bounds the leakage
* that VCT can take: each detector's gates push ~3.5 pA (ss_cold) to ~7.5
* pA (tt) into VCT (they sit ~0.3 V below DET, their source and body):
* VCT sits 0.7 / 1.2 / 0.65 mV above VCTF, and I_rep into VCTF (RT || RBT
* ~158 k) adds 0.2 / 0.3 / 0.5 mV: DET ~1..1.6 mV higher than with the
* first cut's plain RC, at every corner (left so: a ratio trim of RBT
* would move DET by ~-3 mV at ff_hot, where its margin is smallest).
* Start from 0 V (supply step or 1 us ramp): VCT, and DET with it, are
* within 1 mV of their final values after 0.78 ms (ss_cold), 0.95 ms (tt),
* 0.26 ms (ff_hot) (scratch 5 ms transient of the startup bench's circuit);
* the 25 us startup bench reads VCT and DET before they have settled.
* MPQ: 2.1 nA in 0.15u (0.014 A/m): gm/ID 26.5 at L 4u, the tt table's nearest to 60u;
* sized by W/L for a nA current, not gm/ID. MNQ and MF1..MF4 (VSB 0 in the table):
* gm/ID 32 at L 2u (tt table): ID/W 1.5 mA/m -> 2.2 nA in 1.5u, 0.7 nA a 0.5u finger;
* MF1..MF4 sized for resistance (replica match), not gm/ID.
XMPQ NGR VGP VDD VDD sg13_lv_pmos w=0.15u l=60u ng=1
XMNQ NGR NGR VCTF VSS sg13_lv_nmos w=1.5u l=2u ng=3
XMF1 VCTF NGR F1  VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMF2 F1   NGR F2  VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMF3 F2   NGR F3  VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMF4 F3   NGR VCT VSS sg13_lv_nmos w=0.5u l=2u ng=1
* CCT: 2 pF MIM (36.5u x 36.5u).
XCCT VCT VSS cap_cmim w=36.5u l=36.5u

.ends pw_bias
