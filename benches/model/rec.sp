model rec: the baseband's recovery after a -10 dBm burst, DET forced
.include header.spice
.include cells.spice

.param k = 0.8
* DET during a -10 dBm carrier (the bench sets the rf deck's det10)
.param detlo = 0.005
* forcing conductance (1 kohm: DET falls in ~1 ns, as under the carrier)
.param gf = 1m
* KLU: the sparse solver's solution, faster
.option method=gear reltol=1e-4 klu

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

* the burst's on chips (1010 0110 from 1 us, 500 ns a chip): DET pulled
* to detlo; released in the off chips and after, so it recovers itself
VE e 0 PWL(0 0 1.000u 0 1.001u 1 1.500u 1 1.501u 0 2.000u 0 2.001u 1 2.500u 1 2.501u 0
+ 3.500u 0 3.501u 1 4.500u 1 4.501u 0)
BF 0 xcore.det I = {gf} * v(e) * ({detlo} - v(xcore.det))

.save v(bb) v(vref) v(xcore.det) v(xcore.out1) v(xcore.p2)
.control
set noaskquit
tran 2n 16.5u 0 2n
meas tran det0 avg v(xcore.det) from=0.5u to=0.95u
meas tran bb0 avg v(bb) from=0.5u to=0.95u
meas tran vr0 avg v(vref) from=0.5u to=0.95u
meas tran o10 avg v(xcore.out1) from=0.5u to=0.95u
* operating point: settled before the burst
let dbv = bb0 - vr0
let dob = o10 - det0
echo "check: det $&det0 V, bb - vref $&dbv V, out1 - det $&dob V"
if det0 < 0.25 | det0 > 0.45 | abs(dbv) > 30m | abs(dob) > 2m
  echo "operating point off: no figure"
  quit 1
end
echo "rec det0_v $&det0"
echo "rec bb0_v $&bb0"
echo "rec vref_v $&vr0"
echo "rec t_off_s 4.5e-6"
linearize v(xcore.det) v(xcore.out1) v(xcore.p2) v(bb) v(vref)
wrdata rec_wave.txt v(xcore.det) v(xcore.out1) v(xcore.p2) v(bb) v(vref)
.endc
.end
