det: pw_det alone at 2.45 GHz (input impedance, detection steps, recovery)
*
* Bias: IBD is an ideal 0.5 uA sink (the tail at its nominal 3 uA at every
* corner, so the detector is judged alone); VCT comes from a real pw_bias
* (XBIAS, its current outputs on diode loads), because the detector's DET
* level rests on pw_bias's VCT tracking the PMOS VSG over corners (with an
* ideal fixed VCT, DET would leave 0.25..0.45 V at ff_hot). Two copies of the detector: XAC for the .ac input impedance
* (a differential test current between its gates, nothing else on them) and
* XDUT for the transients (gates driven by ideal sources). Each copy has a
* pw_bias of its own (XBIAS for XDUT, XBIASA for XAC), as in pw_rx, where
* one pw_bias feeds one detector: VCT comes through pw_bias's ~1e8 ohm
* filter RF, which carries the pair's gate leakage (~7.5 pA a detector at
* tt), so two detectors on one VCT would lift it, and det_q_mv, by twice a
* detector's share (~2.9 mV above the first cut's plain RC instead of ~1.6;
* det_q_mv 350.59 with both on one VCT against 349.35 mV, tt).
*
* Drive: the available power P_in reaches the gates through an ideal
* lossless conjugate match less 2.2 dB of coil loss, so the power delivered
* into R_p is P_in 10^(-0.22), and the differential gate peak is
*     v_p = sqrt(2 * R_p * P_in * 10^(-0.22))
* with R_p the parallel R that the .ac gives (rp_ohm). Each gate swings
* +-v_p/2 about VCT (ideal sources: the match is outside this block).
* Expected (body at DET): dV_DET ~ v_p^2 / (16 n UT).
*
* Prints: zl_re_ohm zl_im_ohm (Z across RFP-RFN at 2.45 GHz, R_p included),
* cin_ff rp_ohm (its parallel C and R), det_q_mv, ddet_m50_mv ddet_m40_mv
* (DET's fall, positive), det_fall_ns (DET's 10-90 % recovery after a
* -10 dBm carrier stops: a rise with the PMOS pair; the architecture's
* "DET fall"), det_rec_ns (carrier stop to 90 % recovered), a_est_mv.
* Nothing is printed when the operating point is off (DR6).

.param ibd_a = 0.5u
.param fc = 2.45e9
.param cnext = 50f
.param vamp = 0
* carrier on after 40 cycles; off time set per run (beyond the end = never)
.param ton = '40/fc'
.param toff = 1

.option method=gear reltol=1e-4

* --- the detector for the transients ------------------------------------------
VDDD vddd 0 {vdd}
* the bias, for VCT only (its sinks loaded as the consumers would load them)
VDDB vddb 0 {vdd}
XBIAS vddb 0 bibd bib1 bib2 bibc vct bvref pw_bias
XLBD bibd bibd vddb vddb sg13_lv_pmos w=1u l=2u ng=1
XLB1 bib1 bib1 vddb vddb sg13_lv_pmos w=2u l=2u ng=1
XLB2 bib2 bib2 vddb vddb sg13_lv_pmos w=2u l=2u ng=1
XLBC bibc bibc vddb vddb sg13_lv_pmos w=1u l=2u ng=1
IBDS ibd 0 {ibd_a}
* carrier envelope: 0/1, 1 ps edges at the on and off instants
VENV env 0 PWL(0 0 {ton} 0 {ton+1p} 1 {toff} 1 {toff+1p} 0)
BP rfp vct V = 0.5*vamp*v(env)*sin(2*3.14159265358979*fc*(time-ton))
BN rfn vct V = -0.5*vamp*v(env)*sin(2*3.14159265358979*fc*(time-ton))
XDUT rfp rfn vct det ibd vddd 0 pw_det
* the next stage's input (a PMOS OTA pair's gate)
CNX det 0 {cnext}

* --- the detector for the input impedance ---------------------------------------
VDDA vdda 0 {vdd}
* its own bias, for its VCT (vcta) only, loaded as XBIAS
VDBA vdba 0 {vdd}
XBIASA vdba 0 aibd aib1 aib2 aibc vcta avref pw_bias
XLAD aibd aibd vdba vdba sg13_lv_pmos w=1u l=2u ng=1
XLA1 aib1 aib1 vdba vdba sg13_lv_pmos w=2u l=2u ng=1
XLA2 aib2 aib2 vdba vdba sg13_lv_pmos w=2u l=2u ng=1
XLAC aibc aibc vdba vdba sg13_lv_pmos w=1u l=2u ng=1
IBDA ibda 0 {ibd_a}
XAC rfpa rfna vcta deta ibda vdda 0 pw_det
CNXA deta 0 {cnext}
* 1 A (ac) into RFP, out of RFN: Z = V(rfpa) - V(rfna)
IZ rfna rfpa DC 0 AC 1

.save v(det) v(deta) v(rfpa) v(rfna) v(vct) v(vcta) i(vddd) i(vdda)

.control
set noaskquit
let ok = 1
op
let det_q = v(det)
let itail = abs(i(vddd)) - @ibds[dc]
let itaila = abs(i(vdda)) - @ibda[dc]
let vct_q = v(vct)
let deta_q = v(deta)
let vcta_q = v(vcta)
echo "check: det_q $&det_q V, vct $&vct_q V, tail $&itail A (XDUT), $&itaila A (XAC)"
echo "check: XAC's det $&deta_q V, vct $&vcta_q V (its own pw_bias)"
if abs(itail/3e-6 - 1) > 0.3
  let ok = 0
end
if abs(itaila/3e-6 - 1) > 0.3
  let ok = 0
end
if det_q < 0.25
  let ok = 0
end
if det_q > 0.45
  let ok = 0
end
* XAC, the .ac copy, on its own bias: the same point within 1 mV
if abs(deta_q - det_q) > 1e-3
  let ok = 0
end
if ok = 0
  echo "operating point off: no figures (DR6)"
  quit
end
set det_q_s = $&det_q

* input impedance at 2.45 GHz
ac lin 1 2.45e9 2.45e9
let z = v(rfpa) - v(rfna)
let y = 1 / z
let zre = real(z)
let zim = imag(z)
let rp = 1 / real(y)
let cin = imag(y) / (2 * 3.14159265358979 * 2.45e9)
let cin_ff = cin * 1e15
set zre_s = $&zre
set zim_s = $&zim
set rp_s = $&rp
set cin_s = $&cin_ff

* -50 and -40 dBm: carrier on at ton, never off; DET's mean over the last
* 40 ns (98 carrier cycles) against its mean before the carrier
let ploss = 10^(-0.22)
let vm50 = sqrt(2 * $rp_s * 1e-3 * 10^(-50/10) * ploss)
let vm40 = sqrt(2 * $rp_s * 1e-3 * 10^(-40/10) * ploss)
let vm10 = sqrt(2 * $rp_s * 1e-3 * 10^(-10/10) * ploss)
echo "v_p at the gates: $&vm50 V (-50 dBm), $&vm40 V (-40), $&vm10 V (-10)"
set vm50_s = $&vm50
set vm40_s = $&vm40
set vm10_s = $&vm10

alterparam vamp = $vm50_s
reset
tran 20p 120n 0 20p
meas tran d0 AVG v(det) from=4n to=16n
meas tran d1 AVG v(det) from=80n to=120n
let ddet_m50_mv = (d0 - d1) * 1e3
set m50_s = $&ddet_m50_mv

alterparam vamp = $vm40_s
reset
tran 20p 120n 0 20p
meas tran e0 AVG v(det) from=4n to=16n
meas tran e1 AVG v(det) from=80n to=120n
let ddet_m40_mv = (e0 - e1) * 1e3
set m40_s = $&ddet_m40_mv

* -10 dBm: 100 ns of carrier (245 cycles), then off
let toffv = 40/2.45e9 + 245/2.45e9
let tlov = toffv - 10n
set toff_s = $&toffv
set tlo_s = $&tlov
alterparam vamp = $vm10_s
alterparam toff = $toff_s
reset
tran 20p 260n 0 20p
meas tran dlo AVG v(det) from=$tlo_s to=$toff_s
let step = $det_q_s - dlo
let l10 = dlo + 0.1 * step
let l90 = dlo + 0.9 * step
meas tran t10 WHEN v(det)=$&l10 RISE=1 TD=$toff_s
meas tran t90 WHEN v(det)=$&l90 RISE=1 TD=$toff_s
let det_fall_ns = (t90 - t10) * 1e9
let det_rec_ns = (t90 - $toff_s) * 1e9
let step_mv = step * 1e3

let det_q_mv = $det_q_s * 1e3
let a_est_mv = 100 * $m40_s
echo "zl_re_ohm = $zre_s"
echo "zl_im_ohm = $zim_s"
echo "cin_ff = $cin_s"
echo "rp_ohm = $rp_s"
echo "det_q_mv = $&det_q_mv"
echo "ddet_m50_mv = $m50_s"
echo "ddet_m40_mv = $m40_s"
echo "det_step_m10_mv = $&step_mv"
echo "det_fall_ns = $&det_fall_ns"
echo "det_rec_ns = $&det_rec_ns"
echo "a_est_mv = $&a_est_mv"
.endc
.end
