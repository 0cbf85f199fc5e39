det: detector in the core

.param k = 0.8
.param fc = 2.45e9
.param pin_dbm = -40
.param vpk = '2*sqrt(2*50*pwr(10, (pin_dbm - 30)/10))'
* carrier on, off (never), envelope edge
.param ton = 20n
.param toff = 1
.param te = 10n

.include spice/pw_core.spice
* KLU: the sparse solver's solution, faster (no .noise here)
.option method=trap reltol=1e-4 klu

* --- 50 ohm source, pw_xfmr, pw_core, pw_bias ------------------------------
VDD vdd 0 {vdd}
VENV env 0 PWL(0 0 {ton} 0 {ton+te} 1 {toff} 1 {toff+te} 0)
BSRC src 0 V = {vpk} * v(env) * sin(2*3.14159265358979*{fc}*time)
RSRC src rfin 50
XT rfin rfp rfn vct pw_xfmr k={k}
XB vdd 0 ibdb ib1 ib2 ibc vct vref pw_bias
VMD ibd ibdb 0
XCVR vref 0 cap_cmim w=58u l=58u
XCORE rfp rfn vct bb vref ibd ib1 ib2 vdd 0 pw_core
* detector's n-well at 0 V, not extracted
CWELL xcore.det 0 29f

* --- AC probes: Z_L, C at DET ---------------------------------------------------
IZ  rfn rfp DC 0 AC 1
ICD 0 xcore.det DC 0 AC 0
* passive pw_xfmr copy, for de-embedding
RSP rfinp 0 50
XTP rfinp rfpp rfnp 0 pw_xfmr k={k}
IZP rfnp rfpp DC 0 AC 1

.save v(xcore.det) v(rfp) v(rfn) v(rfpp) v(rfnp) i(vdd) i(vmd)

.control
set noaskquit
let ok = 1
op
let det_q = v(xcore.det)
let icore = abs(i(vdd))
let ibd = i(vmd)
echo "check: det $&det_q V, supply $&icore A (core + bias), IBD $&ibd A"
* nominal: core 43.5 + bias 3.2 uA
if abs(icore/46.7e-6 - 1) > 0.3
  let ok = 0
end
if abs(ibd/0.5e-6 - 1) > 0.3
  let ok = 0
end
if det_q < 0.25
  let ok = 0
end
if det_q > 0.45
  let ok = 0
end
if ok = 0
  echo "operating point off: no figures (DR6)"
  quit 1
end
set det_q_s = $&det_q

* Z_L at 2.45 GHz, pw_xfmr removed
ac lin 1 2.45e9 2.45e9
let y = 1 / (v(rfp) - v(rfn)) - 1 / (v(rfpp) - v(rfnp))
let z = 1 / y
let zre = real(z)
let zim = imag(z)
let rp = 1 / real(y)
let cin_ff = 1e15 * imag(y) / (2 * 3.14159265358979 * 2.45e9)
set zre_s = $&zre
set zim_s = $&zim
set rp_s = $&rp
set cin_s = $&cin_ff

* C at DET, 50 MHz
alter @iz[acmag] = 0
alter @izp[acmag] = 0
alter @icd[acmag] = 1
ac lin 1 50e6 50e6
let yd = 1 / v(xcore.det)
let cdet_ff = 1e15 * imag(yd) / (2 * 3.14159265358979 * 50e6)
set cdet_s = $&cdet_ff

* -50 and -40 dBm: DET's step
alterparam pin_dbm = -50
reset
tran 20p 120n 0 20p
meas tran d0 avg v(xcore.det) from=4n to=16n
meas tran d1 avg v(xcore.det) from=80n to=120n
let ddet_m50_mv = (d0 - d1) * 1e3
set m50_s = $&ddet_m50_mv

alterparam pin_dbm = -40
reset
tran 20p 120n 0 20p
meas tran e0 avg v(xcore.det) from=4n to=16n
meas tran e1 avg v(xcore.det) from=80n to=120n
let ddet_m40_mv = (e0 - e1) * 1e3
set m40_s = $&ddet_m40_mv

* -10 dBm: 100 ns burst, recovery
alterparam pin_dbm = -10
alterparam toff = 130n
reset
tran 20p 260n 0 20p
meas tran dlo avg v(xcore.det) from=120n to=130n
let step = $det_q_s - dlo
let l10 = dlo + 0.1 * step
let l90 = dlo + 0.9 * step
meas tran t10 when v(xcore.det)=$&l10 rise=1 td=130n
meas tran t90 when v(xcore.det)=$&l90 rise=1 td=130n
let det_fall_ns = (t90 - t10) * 1e9
let det_rec_ns = (t90 - 130n) * 1e9
let step_mv = step * 1e3

let det_q_mv = $det_q_s * 1e3
let a_est_mv = 100 * $m40_s
echo "zl_re_ohm = $zre_s"
echo "zl_im_ohm = $zim_s"
echo "cin_ff = $cin_s"
echo "rp_ohm = $rp_s"
echo "cdet_ff = $cdet_s"
echo "det_q_mv = $&det_q_mv"
echo "ddet_m50_mv = $m50_s"
echo "ddet_m40_mv = $m40_s"
echo "det_step_m10_mv = $&step_mv"
echo "det_fall_ns = $&det_fall_ns"
echo "det_rec_ns = $&det_rec_ns"
echo "a_est_mv = $&a_est_mv"
.endc
.end
