* pw_det: balanced weak-inversion square-law detector (sg13_lv PMOS pair)
*
* Ports: RFP RFN  the transformer's secondary (differential carrier)
*        VCT      centre tap: the gates' DC level (from pw_bias)
*        DET      detector output: DET = VCT + VSG, falls with the carrier
*        IBD      bias input: pw_bias sinks 0.5 uA out of the diode MPD here
*        VDD VSS
*
* A PMOS pair in its own n-well, body at DET (design review DR9), drains at
* VSS, sources joined at DET and fed by a 3 uA PMOS tail. With the body at
* the source, weak inversion gives I = I0 exp(VSG/(n UT)); a differential
* peak v_p (each gate +-v_p/2) raises the pair's mean current by
* I0(v_p/(2 n UT)) ~ 1 + v_p^2/(16 n^2 UT^2), so at a fixed tail DET falls by
* dV_DET = n UT ln I0(.) ~ v_p^2 / (16 n UT).
*
* R_p = 16 kohm across RFP-RFN (second review, case 1: R_p near 16 k with
* C_in <= 20 fF keeps Q_L = w C R_p ~ 5 and lifts A at -40 dBm to ~370 mV),
* split in two 8 k halves whose midpoint is the centre tap VCT: the same
* differential load, and it gives the gates a DC path to VCT on their own.
* rppd (DR8): +-10 % over corners, +170 ppm/K.

.subckt pw_det RFP RFN VCT DET IBD VDD VSS

* --- input pair -------------------------------------------------------------
* The detector's gain is set by (I''/I)/(gm/ID) of the device (for an ideal
* exponential it equals gm/ID = 1/(n UT)): dV_DET = v_p^2 (I''/I)/(16 gm/ID).
* From the tt table, at L 0.2u: W 6u (ID/W 0.25 A/m, gm/ID 25) gives 21.8,
* W 30u (ID/W 0.05 A/m, gm/ID 28.2) gives 27.5, W 72u only 28.4: so deep
* weak inversion, gm/ID 28 at L 0.2u, ID/W 0.05 A/m -> W 30u for 1.5 uA
* each (3 uA tail). (A first cut at W 6u, L 0.3u read 2.26 mV at -40 dBm.)
* Width capped by the input C: the kit's device adds overlap and fringe C
* that the table's cgg_w leaves out: ~1.15 fF/um a device at L 0.2u in all
* (.ac), ~0.57 fF/um differential; W 30u -> ~17 fF, with R_p's ~1 fF
* ~18 fF <= 20 fF, Q_L = w C R_p ~ 4.4 (>= 2.35 needed for a root at k 0.75).
* L 0.2u, not longer: the channel's diffusion time L^2/(2 mu UT) ~ 0.08 ns
* stays below the carrier period (a slower channel rectifies less than the
* quasi-static model says) and Cgg/W stays small; not minimum: at L 0.13u
* the max gm/ID is 26.9 (tt), 21.8 (ff) against 28.8, 23.5 at L 0.2u.
* ng=6 (5u fingers) each, drawn as one diffusion of 12 fingers A B B A ...
* with a dummy at each end: the 6 drain strips (0.38u x 5u) are shared by
* MP1 and MP2. The drain junction (p+ to the well at DET) is what loads DET.
* as/ad/ps/pd: as extracted (pd counts the gate edges, as the kit's own
* default does).
XMP1 VSS RFP DET DET sg13_lv_pmos w=30u l=0.2u ng=6 ad=5.7p pd=32.28u as=5.7p ps=32.28u
XMP2 VSS RFN DET DET sg13_lv_pmos w=30u l=0.2u ng=6 ad=5.7p pd=32.28u as=5.7p ps=32.28u

* --- tail mirror --------------------------------------------------------------
* diode MPD carries IBD = 0.5 uA; tail MPT = 6 units -> 3 uA into DET.
* gm/ID ~11, L 2u (tt table: ID/W 0.68 A/m at gm/ID 10 -> W 0.74u; W 1u
* per unit, gm/ID ~11): strong enough inversion for the mirror ratio,
* long L for output resistance (gm/gds ~ 230), VSG ~ 0.5 V leaves
* VDD - VSG - DET >= 0.2 V of VSD at 1.08 V.
XMPD IBD IBD VDD VDD sg13_lv_pmos w=1u l=2u ng=1
XMPT DET TG  VDD VDD sg13_lv_pmos w=6u l=2u ng=6
* RC on the tail's gate: the noise of the whole reference (pw_bias's core
* and its IBD sink, and MPD) reached DET as 6 x its current noise into
* 1/gm of the pair: 72 % of the output noise in 1 MHz (noise bench at tt,
* split by device in a scratch run). RTG and CTG (2 pF MIM to VDD, 36.5u
* square) put a pole at 1.4 / 8.6 / 13.5 kHz (ss_cold / tt / ff_hot), below
* the chain's band (x100 from ~64 kHz); MPT's gate draws no DC current.
* RTG: a long PMOS held on (gate at VSS, VSG = VDD - VSG(MPD) ~ 0.54..0.92
* V), in strong inversion: 56 M / 9.2 M / 5.9 M ohm (scratch .ac). Its
* own gate tunnels (~50 pA at tt): TG sits 0.2 mV (tt) to 1.3 mV (ff_hot)
* from IBD, the tail +1.3 % at most; L 100u doubled R and moved TG 5 mV
* at ff_hot, and a thick-oxide PMOS (no tunnelling) sat in weak inversion
* at ss_cold (2e10 ohm), where MPT's own 4 pA then moved TG by 0.13 V.
* RTG's noise (kT/C shaped by the pole) reaches DET as gm_T / gm_pair ~0.4
* of it: 1.8 % of the output noise at tt. From 0 V, TG (lifted with VDD by
* CTG) settles within 1 mV in 0.54 / 0.11 / 0.07 ms.
* VSG ~0.71 V at tt (VDD - MPD's 0.49 V): gm/ID 5.3, ID/W 1.34 A/m at L 4u, the tt
* table's nearest to 50u (saturated); here at VSD ~0: sized for resistance, not gm/ID.
XRTG IBD VSS TG VDD sg13_lv_pmos w=0.15u l=50u ng=1
XCTG TG  VDD cap_cmim w=36.5u l=36.5u

* --- no filter capacitor at DET (DR3): the pair, the tail, the well and
* stage 1's input hold the 2f residue; C at DET ~0.17 pF (design notes)

* --- R_p: 2 x 8 kohm rppd, midpoint at VCT ------------------------------------------
* 260 ohm/sq: 8 k ~ 30.8 squares + heads -> w 1u, l 30.9u (tuned in the det bench so
* that the .ac parallel R reads ~16 k). Body terminal to VSS.
XRP1 RFP VCT VSS rppd w=1u l=30.9u b=0
XRP2 VCT RFN VSS rppd w=1u l=30.9u b=0

.ends pw_det
