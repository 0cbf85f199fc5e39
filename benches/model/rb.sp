model rb: the coupler's Rb, large-signal I(V) from P2 to VREF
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
* P2 = VREF + d; i(VD) flows from P2 through VD to VREF
VD xcore.p2 vref DC 0

.control
set noaskquit
* operating point at d = 0
op
let det0 = v(xcore.det)
let vr0 = v(vref)
let dob = v(xcore.out1) - v(xcore.det)
let i00 = -i(vd)
echo "check: det $&det0 V, vref $&vr0 V, out1 - det $&dob V, i(0) $&i00 A"
let bad = 1
let bad = (det0 lt 0.25) or (det0 gt 0.45) or (vr0 lt 0.3) or (vr0 gt 0.6) or (abs(dob) gt 2m)
* the sweep: OUT1 spans 0.02..1.1 V, C_c passes 0.99 of it
dc vd -1.1 1.1 5m
let d = v(xcore.p2) - v(vref)
let ip2 = -i(vd)
let ddmax = vecmax(abs(d - "v-sweep"))
let nd = length(d)
let vrlo = v(vref)[0] - op1.vr0
let vrhi = v(vref)[nd - 1] - op1.vr0
meas dc vrm40 find v(vref) at=-0.4
meas dc vrp40 find v(vref) at=0.4
let dvrm = vrm40 - op1.vr0
let dvrp = vrp40 - op1.vr0
echo "check: |P2 - VREF - d| max $&ddmax V; VREF moves $&dvrm V at -0.4, $&dvrp V at +0.4, $&vrlo V at -1.1, $&vrhi V at +1.1"
let bad2 = 1
let bad2 = op1.bad or (ddmax gt 1u) or (nd lt 441)
if bad2 <> 0
  echo "operating point off: no figure"
  quit 1
end
echo "rb det0_v $&op1.det0"
echo "rb vref_v $&op1.vr0"
echo "rb i0_a $&op1.i00"
echo "rb dvref_m04_v $&dvrm"
echo "rb dvref_p04_v $&dvrp"
* d and the current out of P2 into the coupler (> 0: P2 to VREF through Rb)
wrdata rb_iv.txt ip2
.endc
.end
