* pw_core: detector and baseband amplifier
* children, read by LVS and extraction
.include pw_det.spice
.include pw_ota.spice
.include pw_bbamp.spice
.subckt pw_core RFP RFN VCT BB VREF IBD IB1 IB2 VDD VSS
* detector
xdet RFP  RFN  VCT DET IBD VDD VSS pw_det
* stage 1: x10 shelf
xa1  DET  INN1 OUT1 IB1 VDD VSS pw_ota
xf1  OUT1 INN1 VDD VSS pw_bbamp_fb1
* C_c and Rb to VREF
xc   OUT1 P2   VREF IB2 VDD VSS pw_bbamp_cpl
* stage 2: x10 shelf
xa2  P2   INN2 BB  IB2 VDD VSS pw_ota
xf2  BB   INN2 VDD VSS pw_bbamp_fb2
.ends pw_core
