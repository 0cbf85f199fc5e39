* pw_rx: the analog IP of puffwake: core, comparator and bias.
* The carrier makes BB fall, so the comparator takes VREF on INP and BB on
* INN: DOUT (1 when INP > INN) is 1 while the carrier is on, as the
* correlator's preamble template expects. IBC (a spare 0.5 uA sink of the
* bias) is left open: the StrongARM takes no static bias.
.subckt pw_rx RFP RFN VCT CLK DOUT VDD VSS
xcore RFP RFN VCT BB VREF IBD IB1 IB2 VDD VSS pw_core
xcmp  VREF BB CLK DOUT VDD VSS pw_cmp
xbias VDD VSS IBD IB1 IB2 IBC VCT VREF pw_bias
* VREF decoupled at the comparator (architecture: >= 5 pF there, so the
* StrongARM's kick on the high-impedance VREF stays under 2 mV):
* cmim 58u x 58u = 5.05 pF
XCVR VREF VSS cap_cmim w=58u l=58u
.ends pw_rx
