* pw_rx: analog receiver
* children, read by LVS and extraction
.include pw_core.spice
.include pw_cmp.spice
.include pw_bias.spice
.subckt pw_rx RFP RFN VCT CLK DOUT VDD VSS
xcore RFP RFN VCT BB VREF IBD IB1 IB2 VDD VSS pw_core
* INP = VREF, INN = BB
xcmp  VREF BB CLK DOUT VDD VSS pw_cmp
* IBC: spare sink, open
xbias VDD VSS IBD IB1 IB2 IBC VCT VREF pw_bias
* VREF decoupling, 5.05 pF
XCVR VREF VSS cap_cmim w=58u l=58u
.ends pw_rx
