* pw_core: the drawn core of puffwake: the detector and the baseband
* amplifier. The transformer's secondary lands on RFP/RFN with its centre tap
* at VCT; BB sits at VREF at DC and falls while the carrier is on.
* Leaf cells pw_det and pw_bbamp come from their own files (a level is never
* listed as a cell, so its children keep their own views).
.subckt pw_core RFP RFN VCT BB VREF IBD IB1 IB2 VDD VSS
xdet RFP RFN VCT DET IBD VDD VSS pw_det
xbb  DET BB  VREF IB1 IB2 VDD VSS pw_bbamp
.ends pw_core
