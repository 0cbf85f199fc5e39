model lin: the stages' small-signal response and the chain's noise
.include header.spice
.include cells.spice

.param k = 0.8
.option method=gear reltol=1e-4

VDD vdd 0 {vdd}
RSRC 0 rfin 50
XT rfin rfp rfn vct pw_xfmr k={k}
XCORE rfp rfn vct bb vref ibd ib1 ib2 vdd 0 pw_core
CWELL xcore.det 0 29f
XBIAS vdd 0 ibd ib1 ib2 ibc vct vref pw_bias
XCVR vref 0 cap_cmim w=58u l=58u
XCMP vref bb clk dout vdd 0 pw_cmp
VCLK clk 0 0
* test current into DET
ICD 0 xcore.det DC 0 AC 1

.control
set noaskquit
op
let det0 = v(xcore.det)
let vos2 = v(bb) - v(vref)
let o1 = v(xcore.out1) - v(xcore.det)
let p2 = v(xcore.p2) - v(vref)
echo "lin det0_v $&det0"
echo "lin bbvref_v $&vos2"
echo "lin out1det_v $&o1"
echo "lin p2vref_v $&p2"
ac dec 40 1e2 1e8
let h1 = mag(v(xcore.out1) / v(xcore.det))
let hc = mag(v(xcore.p2) / v(xcore.out1))
let h2 = mag(v(bb) / v(xcore.p2))
let fr = frequency
wrdata lin_ac.txt real(fr) h1 hc h2
noise v(bb, vref) icd dec 40 1e3 1e8 1
setplot previous
let tmp = integ(onoise_spectrum^2)
let onb = sqrt(tmp[length(tmp)-1])
echo "lin vn_bb_vrms $&onb"
.endc
.end
