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
* the detector's law: -35 to -20 dBm in 5 dB steps of 200 ns from t1 (second run)
.param tl = 200n
.param v35 = '2*sqrt(2*50*1e-3*pow(10, -3.5))'
.param v30 = '2*sqrt(2*50*1e-6)'
.param v25 = '2*sqrt(2*50*1e-3*pow(10, -2.5))'
.param v20 = '2*sqrt(2*50*1e-5)'
* first run: s1 = 1, s2 = 0; second run: s1 = 0, s2 = 1
.param s1 = 1
.param s2 = 0
* trap: gear at 40 ps damps the carrier (DET's step -25 %)
* KLU: the sparse solver's solution, faster
.option method=trap reltol=1e-3 klu

VDD vdd 0 {vdd}
* envelope: -40 dBm from t1, -10 dBm from t2, off at t3
VENV env 0 PWL(0 0 {t1} 0 {t1+te} {v40} {t2} {v40} {t2+te} {v10} {t3} {v10} {t3+te} 0)
VENL envl 0 PWL(0 0 {t1} 0 {t1+te} {v35} {t1+tl} {v35} {t1+tl+te} {v30} {t1+2*tl} {v30} {t1+2*tl+te} {v25} {t1+3*tl} {v25} {t1+3*tl+te} {v20})
BSRC src 0 V = ({s1} * v(env) + {s2} * v(envl)) * sin(2*3.14159265358979*{fc}*time)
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
* CLK through a small buffer's output resistance (500 ohm, as the comparator row)
VCLK clk0 0 PULSE(0 {vdd} 0 100p 100p 62.4n 125n)
RCLK clk0 clk 500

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
* second run: the detector's law at -35, -30, -25 and -20 dBm
alterparam s1 = 0
alterparam s2 = 1
reset
tran 40p 1.05u 0 40p
meas tran det0l avg v(xcore.det) from=50n to=240n
let bad = 1
let bad = abs(det0l - tran1.det0) gt 1m
echo "check: det $&det0l V before the steps (first run $&tran1.det0 V)"
if bad <> 0
  echo "operating point off: no figure"
  quit 1
end
* each level's last 50 ns (ends 0.45, 0.65, 0.85, 1.05 us); settled: its halves within 0.5 mV
meas tran g35 rms v(vd) from=0.40u to=0.45u
meas tran det35 avg v(xcore.det) from=0.40u to=0.45u
meas tran da35 avg v(xcore.det) from=0.40u to=0.425u
meas tran db35 avg v(xcore.det) from=0.425u to=0.45u
meas tran g30 rms v(vd) from=0.60u to=0.65u
meas tran det30 avg v(xcore.det) from=0.60u to=0.65u
meas tran da30 avg v(xcore.det) from=0.60u to=0.625u
meas tran db30 avg v(xcore.det) from=0.625u to=0.65u
meas tran g25 rms v(vd) from=0.80u to=0.85u
meas tran det25 avg v(xcore.det) from=0.80u to=0.85u
meas tran da25 avg v(xcore.det) from=0.80u to=0.825u
meas tran db25 avg v(xcore.det) from=0.825u to=0.85u
meas tran g20 rms v(vd) from=1.00u to=1.05u
meas tran det20 avg v(xcore.det) from=1.00u to=1.05u
meas tran da20 avg v(xcore.det) from=1.00u to=1.025u
meas tran db20 avg v(xcore.det) from=1.025u to=1.05u
let bad = 1
let bad = (abs(db35 - da35) gt 0.5m) or (abs(db30 - da30) gt 0.5m) or (abs(db25 - da25) gt 0.5m) or (abs(db20 - da20) gt 0.5m)
let st35 = db35 - da35
let st30 = db30 - da30
let st25 = db25 - da25
let st20 = db20 - da20
echo "check: det settling $&st35 V at -35 dBm, $&st30 V at -30, $&st25 V at -25, $&st20 V at -20"
if bad <> 0
  echo "operating point off: no figure"
  quit 1
end
echo "rf det0l_v $&det0l"
echo "rf gate35_vrms $&g35"
echo "rf det35_v $&det35"
echo "rf gate30_vrms $&g30"
echo "rf det30_v $&det30"
echo "rf gate25_vrms $&g25"
echo "rf det25_v $&det25"
echo "rf gate20_vrms $&g20"
echo "rf det20_v $&det20"
.endc
.end
