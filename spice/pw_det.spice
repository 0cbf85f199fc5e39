* pw_det: balanced detector

.subckt pw_det RFP RFN VCT DET IBD VDD VSS

* --- input pair, body at DET --------------------------------------------------
* gm/ID 28 at L 0.2u, 1.5 uA each
* W 30u: input C <= 20 fF
* ng=6, drawn A B B A; as/ad as extracted
XMP1 VSS RFP DET DET sg13_lv_pmos w=30u l=0.2u ng=6 ad=5.7p pd=32.28u as=5.7p ps=32.28u
XMP2 VSS RFN DET DET sg13_lv_pmos w=30u l=0.2u ng=6 ad=5.7p pd=32.28u as=5.7p ps=32.28u

* --- tail mirror, 1:6 ---------------------------------------------------------
* gm/ID ~11, L 2u for gds
XMPD IBD IBD VDD VDD sg13_lv_pmos w=1u l=2u ng=1
XMPT DET TG  VDD VDD sg13_lv_pmos w=6u l=2u ng=6
* tail gate filter: bias noise
* PMOS held on, ~9 Mohm at tt
XRTG IBD VSS TG VDD sg13_lv_pmos w=0.15u l=50u ng=1
* 2 pF: pole ~8.6 kHz at tt
XCTG TG  VDD cap_cmim w=36.5u l=36.5u

* --- no filter capacitor at DET (DR3)

* --- R_p: 2 x 8 k, midpoint VCT ------------------------------------------------
* 16 k across RFP-RFN: Q_L ~4.4
XRP1 RFP VCT VSS rppd w=1u l=30.9u b=0
XRP2 VCT RFN VSS rppd w=1u l=30.9u b=0

.ends pw_det
