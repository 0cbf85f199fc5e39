model rf: the receiver's carrier steps, for the model's detector
.include header.spice
.include cells.spice

.param k = 0.8
.param fc = 2.45e9
.param t1 = 0.25u
.param t2 = 0.85u
.param t3 = 1.05u
.param te = 10n
* source peaks: -40 and -10 dBm available from 50 ohm
.param v40 = '2*sqrt(2*50*1e-7)'
.param v10 = '2*sqrt(2*50*1e-4)'
* trap: gear at 40 ps damps the carrier (DET's step -25 %)
.option method=trap reltol=1e-3

VDD vdd 0 {vdd}
* envelope: -40 dBm from t1, -10 dBm from t2, off at t3
VENV env 0 PWL(0 0 {t1} 0 {t1+te} {v40} {t2} {v40} {t2+te} {v10} {t3} {v10} {t3+te} 0)
BSRC src 0 V = v(env) * sin(2*3.14159265358979*{fc}*time)
RSRC src rfin 50
XT rfin rfp rfn vct pw_xfmr k={k}
BVD vd 0 V = v(rfp) - v(rfn)

* the receiver, wired as pw_rx
XCORE rfp rfn vct bb vref ibd ib1 ib2 vdd 0 pw_core
* detector well (not extracted)
CWELL xcore.det 0 29f
XBIAS vdd 0 ibd ib1 ib2 ibc vct vref pw_bias
XCVR vref 0 cap_cmim w=58u l=58u
XCMP vref bb clk dout vdd 0 pw_cmp
.nodeset v(xcmp.ql)=0 v(xcmp.qb)={vdd}
.ic v(xcmp.ql)=0 v(xcmp.qb)={vdd}
VCLK clk 0 PULSE(0 {vdd} 0 100p 100p 62.4n 125n)

.save v(bb) v(vref) v(xcore.det) v(xcore.out1) v(xcore.p2) v(vd)

.control
set noaskquit
tran 40p 1.35u 0 40p
let bad = 0
* operating point: settled before the carrier
meas tran det0 avg v(xcore.det) from=50n to=240n
meas tran bb0 avg v(bb) from=50n to=240n
meas tran vr0 avg v(vref) from=50n to=240n
meas tran o10 avg v(xcore.out1) from=50n to=240n
meas tran p20 avg v(xcore.p2) from=50n to=240n
* settling: BB's mean over the same clock phase of the first and second cycles
meas tran bba avg v(bb) from=12.5n to=62.5n
meas tran bbb avg v(bb) from=137.5n to=187.5n
let dbb = bbb - bba
let dob = o10 - det0
echo "check: det $&det0 V, bb settling $&dbb V, out1 - det $&dob V"
if abs(dbb) > 2m
  let bad = 1
end
if abs(o10 - det0) > 2m
  let bad = 1
end
if det0 < 0.25
  let bad = 1
end
if det0 > 0.45
  let bad = 1
end
* -40 dBm: gates and DET
meas tran g40 rms v(vd) from=0.45u to=0.55u
meas tran det40 avg v(xcore.det) from=0.45u to=0.55u
meas tran o140 avg v(xcore.out1) from=0.45u to=0.55u
* BB's step before the droop (150 and 450 ns into the carrier)
meas tran bbs1 find v(bb) at=0.40u
meas tran bbs2 find v(bb) at=0.70u
* -10 dBm
meas tran g10 rms v(vd) from=1.00u to=1.05u
meas tran det10 avg v(xcore.det) from=1.00u to=1.05u
meas tran o1min min v(xcore.out1) from=0.85u to=1.06u
meas tran bbmin min v(bb) from=0.85u to=1.35u
meas tran bbmax max v(bb) from=0.85u to=1.35u
* DET's recovery after the carrier
let dstep = det0 - det10
let l10 = det10 + 0.1 * dstep
let l50 = det10 + 0.5 * dstep
let l90 = det10 + 0.9 * dstep
meas tran t10 when v(xcore.det)=$&l10 rise=1 td=1.05u
meas tran t50 when v(xcore.det)=$&l50 rise=1 td=1.05u
meas tran t90 when v(xcore.det)=$&l90 rise=1 td=1.05u
let s1 = bb0 - bbs1
let s2 = bb0 - bbs2
let a_tr = (s1 + (s1 - s2) * 145n / 300n) * 1000
if bad = 1
  echo "operating point off: no figure"
  quit 1
end
echo "rf det0_v $&det0"
echo "rf bb0_v $&bb0"
echo "rf vref_v $&vr0"
echo "rf gate40_vrms $&g40"
echo "rf det40_v $&det40"
echo "rf out1_40_v $&o140"
echo "rf gate10_vrms $&g10"
echo "rf det10_v $&det10"
echo "rf out1min_v $&o1min"
echo "rf bbmin_v $&bbmin"
echo "rf bbmax_v $&bbmax"
echo "rf t10_s $&t10"
echo "rf t50_s $&t50"
echo "rf t90_s $&t90"
echo "rf a_tr_mv $&a_tr"
* the -10 dBm clip and its recovery, for the stages' recovery fit
linearize v(xcore.det) v(xcore.out1) v(xcore.p2) v(bb)
wrdata rf_wave.txt v(xcore.det) v(xcore.out1) v(xcore.p2) v(bb)
.endc
.end
