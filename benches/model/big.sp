model big: the stages forced out of their linear range
.include header.spice
.include cells.spice

.param k = 0.8
* DET's settled level (set from the operating point)
.param det0 = 0.35
* forcing conductance (1 kohm source)
.param gf = 1m
* KLU: the sparse solver's solution, faster
.option method=gear reltol=1e-3 klu

VDD vdd 0 {vdd}
RSRC 0 rfin 50
XT rfin rfp rfn vct pw_xfmr k={k}
XCORE rfp rfn vct bb vref ibd ib1 ib2 vdd 0 pw_core
CWELL xcore.det 0 29f
XBIAS vdd 0 ibd ib1 ib2 ibc vct vref pw_bias
XCVR vref 0 cap_cmim w=58u l=58u
XCMP vref bb clk dout vdd 0 pw_cmp
.nodeset v(xcmp.ql)=0 v(xcmp.qb)={vdd}
.ic v(xcmp.ql)=0 v(xcmp.qb)={vdd}
VCLK clk 0 0

* windows of 1 us every 12 us: DET forced at 12..48 us, P2 at 60..96 us
VE1 e1 0 PWL(0 0 12.000u 0 12.001u 1 13.000u 1 13.001u 0 24.000u 0 24.001u 1 25.000u 1 25.001u 0 36.000u 0 36.001u 1 37.000u 1 37.001u 0 48.000u 0 48.001u 1 49.000u 1 49.001u 0)
VO1 o1 0 PWL(0.000u 0.1 18.000u 0.1 18.001u -0.1 30.000u -0.1 30.001u -0.45 42.000u -0.45 42.001u 0.3)
VE2 e2 0 PWL(0 0 60.000u 0 60.001u 1 61.000u 1 61.001u 0 72.000u 0 72.001u 1 73.000u 1 73.001u 0 84.000u 0 84.001u 1 85.000u 1 85.001u 0 96.000u 0 96.001u 1 97.000u 1 97.001u 0)
VO2 o2 0 PWL(0.000u 0.1 66.000u 0.1 66.001u -0.1 78.000u -0.1 78.001u 0.3 90.000u 0.3 90.001u -0.3)
* forcing sources, 0 A outside their windows
BF1 0 xcore.det I = {gf} * v(e1) * ({det0} + v(o1) - v(xcore.det))
BF2 0 xcore.p2 I = {gf} * v(e2) * (v(vref) + v(o2) - v(xcore.p2))

.save v(bb) v(vref) v(xcore.det) v(xcore.out1) v(xcore.p2)
.control
set noaskquit
op
let d = v(xcore.det)
alterparam det0 = $&d
reset
tran 5n 108u 0 5n
let s1 = v(xcore.out1) - v(xcore.det)
let s2 = v(bb) - v(xcore.p2)
let o1 = v(xcore.out1)
let o2 = v(bb)
let do1 = deriv(v(xcore.out1))
let do2 = deriv(v(bb))
meas tran vclp1 max s1 from=12u to=13u
meas tran vcln1 min s1 from=24u to=25u
meas tran lo1 min o1 from=36u to=37u
meas tran hi1 max o1 from=48u to=49u
meas tran srf1 min do1 from=36u to=36.5u
meas tran srr1 max do1 from=48u to=48.5u
meas tran vclp2 max s2 from=60u to=61u
meas tran vcln2 min s2 from=72u to=73u
meas tran hi2 max o2 from=84u to=85u
meas tran lo2 min o2 from=96u to=97u
meas tran srr2 max do2 from=84u to=84.5u
meas tran srf2 min do2 from=96u to=96.5u
echo "big vclp1_v $&vclp1"
echo "big vcln1_v $&vcln1"
echo "big lo1_v $&lo1"
echo "big hi1_v $&hi1"
echo "big srf1_vps $&srf1"
echo "big srr1_vps $&srr1"
echo "big vclp2_v $&vclp2"
echo "big vcln2_v $&vcln2"
echo "big hi2_v $&hi2"
echo "big lo2_v $&lo2"
echo "big srr2_vps $&srr2"
echo "big srf2_vps $&srf2"
.endc
.end
