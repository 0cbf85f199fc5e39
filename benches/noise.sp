puffwake noise: sensitivity for 12 dB SNR in 1 MHz, from .noise
*
* The chain as in the product: the 50 ohm source -> pw_xfmr (k = {k}) ->
* pw_rx (pw_core, with pw_bias for its bias, VCT and VREF, and the
* comparator pw_cmp loading BB, held in reset: CLK = 0). The noise of every
* part counts, pw_bias's on VCT, IBD, IB1, IB2 and VREF among them.
*
* Method (three analyses at one operating point, and one transient):
*   1. .noise with the output BB - VREF. The noise input is IINJ, a noiseless
*      AC current into VCT (a pw_rx port): VCT reaches BB only through DET
*      (DET = VCT + VSG: the pair follows its gates at baseband), so the
*      same source gives the gain from DET to BB in .ac (step 3). IINJ and
*      the RF source carry no DC; the RF source's AC is 0.
*      vn_bb_uv: the output noise integrated from 1 kHz to 1 MHz, the 1 MHz
*      band that the specification names ("12 dB SNR in 1 MHz"). 1 kHz is
*      below the chain's lowest corners (Rb C_c ~1.5 kHz, the shelves'
*      zeros ~6 kHz), so the lower end hardly matters; the chain is flat
*      (x100) from ~64 kHz to its ~2-4 MHz roll-off, so this is the noise
*      of a 1 MHz noise bandwidth.
*      vn_bb_full_uv: the same from 1 kHz to 10 MHz, the whole baseband as
*      the comparator sees it (the chain's own roll-off sets the band);
*      printed for the burst and model benches, not the row.
*   2. the detector's gain: a transient of the same circuit with the carrier
*      (2.45 GHz, available power pin_dbm = -50 dBm from the 50 ohm source,
*      open-circuit peak sqrt(8 R P)) switched on after 40 cycles; DET's
*      on-off step is its mean over 40 ns, 40 ns after the start, against its
*      mean before. A second run 10 dB higher checks the square law
*      (sq_ratio ~ 10: the step is proportional to P_in).
*   3. .ac from IINJ: the in-band gain from DET to BB - VREF at 500 kHz
*      (above the shelves, below the roll-off), g_bb_db.
* Then, with the step proportional to P_in (square law):
*   step_BB(P) = G * k_det * P,  k_det = step_DET(-50 dBm) / P(-50 dBm)
*   SNR = step_BB / vn_bb, 12 dB = a ratio of 4 (amplitude), so
*   P_sens = 4 * vn_bb / (G * k_det) = 4 * vn_det / k_det,
*   sens_dbm = 10 log10(P_sens / 1 mW); vn_det_uv = vn_bb / G (input-referred
*   at DET). sens_full_dbm: the same with vn_bb_full.
* Shares: onoise of the parts that keep their names in every view (the
* source, the transformer's coil R, pw_bias with all its devices, pw_cmp)
* and, with shares = 1, of the core's own devices (detector pair, the
* detector's tail mirror MPD-MPT with its gate filter RTG-CTG, R_p, OTA 1,
* stage 1's Rg and Rf, stage 2): each as a percentage of the output noise
* power in the 1 MHz band; share_core_other_pct is what the core's listed
* devices leave over (its devices not named here). The core's device names
* exist only in the schematic view (the extracted core's devices are
* renumbered), so the signoff row runs with
* shares = 0; run `--at shares=1` on the schematic for the breakdown.
*
* Not in .noise: noise near 2.45 GHz (the source, the coil R, R_p) that the
* detector mixes down by beating with the carrier. At -50 dBm the carrier
* stands ~60 dB above kT in 1 MHz, so that beat is far below the baseband
* noise found here; the source's share at baseband is ~0.
*
* Checks (no figure printed when one fails, DR6):
*   - operating point: IBD 0.5 uA, IB1 and IB2 1 uA within 30 % (read on
*     pw_bias's sinks); BB - VREF, OUT1 - DET and P2 - VREF within 2 mV;
*   - rppd makes thermal noise in .noise (design review): a lone rppd of
*     stage 1's Rg size (XRT, fed 1 uA DC by IRT, on its own nets) must give
*     4 k T R within 20 % at 1 MHz (rppd_noise_ratio);
*   - square law: sq_ratio within 8..12;
*   - DET before the carrier within 2 mV of the operating point.

.param k = 0.8
.param pin_dbm = -50
.param fc = 2.45e9
* carrier start: 40 whole cycles in
.param ton = '40/fc'
* open-circuit peak of the 50 ohm source for pin_dbm available
.param vsrc = 'sqrt(8*50*1e-3*pow(10, pin_dbm/10))'
.param shares = 0
.csparam shares_c = {shares}
.csparam pin_c = {pin_dbm}

* the levels are not cells: include them (the leaf cells come by name)
.include spice/pw_core.spice
.include spice/pw_rx.spice

VDD  vdd  0 {vdd}
* 50 ohm source: 0 V at DC, no AC, the carrier from ton
VRF  src  0 dc 0 ac 0 sin(0 {vsrc} {fc} {ton})
RS   src  rfin 50
XX   rfin rfp rfn vct pw_xfmr k={k}
XDUT rfp  rfn vct clk dout vdd 0 pw_rx
* the comparator in reset: its input RC loads BB, it draws nothing
VCLK clk  0 0
COUT dout 0 5f
* noiseless AC test current into the centre tap (no DC)
IINJ 0 vct dc 0 ac 1

* rppd noise fixture: stage 1's Rg (w 1u, l 95.9u), alone on its own nets
IRT  0 rt dc 1u ac 1
XRT  rt 0 0 rppd w=1u l=95.9u b=0
* the simulator's temperature, for 4 k T R
BTK  tk 0 V=temper

.option method=gear reltol=1e-4

.control
set noaskquit
let bad = 0
let kb = 1.380649e-23
let g_inband = 0
let vn_bb = 0
let vn_bb_full = 0
let en_det = 0
let det0 = 0
let step1 = 0
let step2 = 0
let rppd_ratio = 0
let tkel = 0
let rrt = 0
let onb = 0
let p_rs = 0
let p_xf = 0
let p_bias = 0
let p_cmp = 0
let p_pair = 0
let p_rp = 0
let p_ota1 = 0
let p_rg1 = 0
let p_rf1 = 0
let p_st2 = 0
let p_tail = 0
let en500 = 0
let g_db = 0
let g_max_db = 0
let sq_ratio = 0
let dd0 = 0

* ---- operating point ----
op
let ibd = @n.xdut.xbias.xmod.nsg13_lv_nmos[ids]
let ib1 = @n.xdut.xbias.xmo1.nsg13_lv_nmos[ids]
let ib2 = @n.xdut.xbias.xmo2.nsg13_lv_nmos[ids]
let dbb = v(xdut.bb) - v(xdut.vref)
let dout1 = v(xdut.xcore.out1) - v(xdut.xcore.det)
let dp2 = v(xdut.xcore.p2) - v(xdut.vref)
let det0 = v(xdut.xcore.det)
let tkel = v(tk) + 273.15
let rrt = v(rt) / 1e-6
echo "op: sinks ibd $&ibd ib1 $&ib1 ib2 $&ib2 A; det $&det0 V"
echo "op: bb - vref $&dbb, out1 - det $&dout1, p2 - vref $&dp2 V; rppd fixture $&rrt ohm"
if abs(ibd/0.5e-6 - 1) > 0.3
  echo "OPCHECK FAIL: IBD = $&ibd"
  let bad = 1
end
if abs(ib1/1e-6 - 1) > 0.3
  echo "OPCHECK FAIL: IB1 = $&ib1"
  let bad = 1
end
if abs(ib2/1e-6 - 1) > 0.3
  echo "OPCHECK FAIL: IB2 = $&ib2"
  let bad = 1
end
if abs(dbb) > 2e-3
  echo "OPCHECK FAIL: BB - VREF = $&dbb"
  let bad = 1
end
if abs(dout1) > 2e-3
  echo "OPCHECK FAIL: OUT1 - DET = $&dout1"
  let bad = 1
end
if abs(dp2) > 2e-3
  echo "OPCHECK FAIL: P2 - VREF = $&dp2"
  let bad = 1
end

* ---- rppd thermal noise: the lone fixture at 1 MHz ----
noise v(rt) irt lin 2 1e6 1.01e6
setplot previous
let rppd_ratio = mean(onoise_spectrum)^2 / (4 * kb * tkel * rrt)
echo "rppd fixture: R $&rrt ohm, T $&tkel K, noise/4kTR $&rppd_ratio"
if abs(rppd_ratio - 1) > 0.2
  echo "NOISECHECK FAIL: rppd noise / 4kTR = $&rppd_ratio"
  let bad = 1
end

* ---- 1: output noise, the 1 MHz band (1 kHz .. 1 MHz) ----
* Each part's share is its output spectrum squared, integrated over the
* band (integ, trapezoids on the analysis points) and summed over the part's
* devices (every noise source of a device is in its total).
* (the trailing 1 makes ngspice keep each device's spectrum)
noise v(xdut.bb, xdut.vref) iinj dec 50 1e3 1e6 1
setplot previous
let tmp = integ(onoise_spectrum^2)
let onb = tmp[length(tmp)-1]
let vn_bb = sqrt(onb)
* the parts that keep their names in every view
let tmp = integ(onoise_rs^2)
let p_rs = tmp[length(tmp)-1]
foreach d r.xx.r1 r.xx.r2a r.xx.r2b
  let tmp = integ(onoise_$d^2)
  let p_xf = p_xf + tmp[length(tmp)-1]
end
* pw_bias: every device of it (core, start-up, CTAT share, sum and sinks,
* VREF stack, VCT replica, divider and filter; the MIMs' 55 mohm series R)
* core and start-up
foreach d n.xdut.xbias.xmn1.nsg13_lv_nmos n.xdut.xbias.xmn2.nsg13_lv_nmos n.xdut.xbias.xmsd.nsg13_lv_nmos n.xdut.xbias.xmsk.nsg13_lv_nmos n.xdut.xbias.xmp3.nsg13_lv_pmos n.xdut.xbias.xmp4.nsg13_lv_pmos n.xdut.xbias.xmsu.nsg13_lv_pmos n.xdut.xbias.xrb.nr1
  let tmp = integ(onoise_$d^2)
  let p_bias = p_bias + tmp[length(tmp)-1]
end
* CTAT share, the sum and the sinks
foreach d n.xdut.xbias.xmpx.nsg13_lv_pmos n.xdut.xbias.xmc1.nsg13_lv_nmos n.xdut.xbias.xmc2.nsg13_lv_nmos n.xdut.xbias.xrc.nr1 n.xdut.xbias.xmpc.nsg13_lv_pmos n.xdut.xbias.xmpp.nsg13_lv_pmos n.xdut.xbias.xmps.nsg13_lv_pmos n.xdut.xbias.xmno.nsg13_lv_nmos n.xdut.xbias.xmod.nsg13_lv_nmos n.xdut.xbias.xmo1.nsg13_lv_nmos n.xdut.xbias.xmo2.nsg13_lv_nmos n.xdut.xbias.xmoc.nsg13_lv_nmos
  let tmp = integ(onoise_$d^2)
  let p_bias = p_bias + tmp[length(tmp)-1]
end
* VREF stack, VCT replica and divider, VCT filter and its replica
foreach d n.xdut.xbias.xmp6.nsg13_lv_pmos n.xdut.xbias.xr1.nr1 n.xdut.xbias.xr2a.nr1 n.xdut.xbias.xr2.nr1 r.xdut.xbias.xcref.r1 n.xdut.xbias.xmpr.nsg13_lv_pmos n.xdut.xbias.xmor.nsg13_lv_nmos n.xdut.xbias.xrt.nr1 n.xdut.xbias.xrbt.nr1
  let tmp = integ(onoise_$d^2)
  let p_bias = p_bias + tmp[length(tmp)-1]
end
foreach d n.xdut.xbias.xmpq.nsg13_lv_pmos n.xdut.xbias.xmnq.nsg13_lv_nmos n.xdut.xbias.xmf1.nsg13_lv_nmos n.xdut.xbias.xmf2.nsg13_lv_nmos n.xdut.xbias.xmf3.nsg13_lv_nmos n.xdut.xbias.xmf4.nsg13_lv_nmos r.xdut.xbias.xcct.r1
  let tmp = integ(onoise_$d^2)
  let p_bias = p_bias + tmp[length(tmp)-1]
end
foreach d n.xdut.xcmp.xrin.nr1 n.xdut.xcmp.xrip.nr1
  let tmp = integ(onoise_$d^2)
  let p_cmp = p_cmp + tmp[length(tmp)-1]
end
foreach d n.xdut.xcmp.xm1.nsg13_lv_pmos n.xdut.xcmp.xm2.nsg13_lv_pmos
  let tmp = integ(onoise_$d^2)
  let p_cmp = p_cmp + tmp[length(tmp)-1]
end
* the core's own devices: schematic names, only with shares = 1
if shares_c > 0.5
  foreach d n.xdut.xcore.xdet.xmp1.nsg13_lv_pmos n.xdut.xcore.xdet.xmp2.nsg13_lv_pmos
    let tmp = integ(onoise_$d^2)
    let p_pair = p_pair + tmp[length(tmp)-1]
  end
  foreach d n.xdut.xcore.xdet.xmpt.nsg13_lv_pmos n.xdut.xcore.xdet.xmpd.nsg13_lv_pmos n.xdut.xcore.xdet.xrtg.nsg13_lv_pmos r.xdut.xcore.xdet.xctg.r1
    let tmp = integ(onoise_$d^2)
    let p_tail = p_tail + tmp[length(tmp)-1]
  end
  foreach d n.xdut.xcore.xdet.xrp1.nr1 n.xdut.xcore.xdet.xrp2.nr1
    let tmp = integ(onoise_$d^2)
    let p_rp = p_rp + tmp[length(tmp)-1]
  end
  foreach d n.xdut.xcore.xa1.xm1.nsg13_lv_pmos n.xdut.xcore.xa1.xm2.nsg13_lv_pmos n.xdut.xcore.xa1.xm5.nsg13_lv_pmos n.xdut.xcore.xa1.xm7.nsg13_lv_pmos n.xdut.xcore.xa1.xmb.nsg13_lv_pmos
    let tmp = integ(onoise_$d^2)
    let p_ota1 = p_ota1 + tmp[length(tmp)-1]
  end
  foreach d n.xdut.xcore.xa1.xm3.nsg13_lv_nmos n.xdut.xcore.xa1.xm4.nsg13_lv_nmos n.xdut.xcore.xa1.xm6.nsg13_lv_nmos
    let tmp = integ(onoise_$d^2)
    let p_ota1 = p_ota1 + tmp[length(tmp)-1]
  end
  let tmp = integ(onoise_n.xdut.xcore.xa1.xrz.nr1^2)
  let p_ota1 = p_ota1 + tmp[length(tmp)-1]
  let tmp = integ(onoise_n.xdut.xcore.xf1.xrg.nr1^2)
  let p_rg1 = tmp[length(tmp)-1]
  foreach d n.xdut.xcore.xf1.xrf1.nr1 n.xdut.xcore.xf1.xrf2.nr1 n.xdut.xcore.xf1.xrf3.nr1 n.xdut.xcore.xf1.xrf4.nr1 n.xdut.xcore.xf1.xrf5.nr1 n.xdut.xcore.xf1.xrf6.nr1 n.xdut.xcore.xf1.xrf7.nr1 n.xdut.xcore.xf1.xrf8.nr1 n.xdut.xcore.xf1.xrf9.nr1
    let tmp = integ(onoise_$d^2)
    let p_rf1 = p_rf1 + tmp[length(tmp)-1]
  end
  foreach d n.xdut.xcore.xa2.xm1.nsg13_lv_pmos n.xdut.xcore.xa2.xm2.nsg13_lv_pmos n.xdut.xcore.xa2.xm5.nsg13_lv_pmos n.xdut.xcore.xa2.xm7.nsg13_lv_pmos n.xdut.xcore.xa2.xmb.nsg13_lv_pmos
    let tmp = integ(onoise_$d^2)
    let p_st2 = p_st2 + tmp[length(tmp)-1]
  end
  foreach d n.xdut.xcore.xa2.xm3.nsg13_lv_nmos n.xdut.xcore.xa2.xm4.nsg13_lv_nmos n.xdut.xcore.xa2.xm6.nsg13_lv_nmos
    let tmp = integ(onoise_$d^2)
    let p_st2 = p_st2 + tmp[length(tmp)-1]
  end
  let tmp = integ(onoise_n.xdut.xcore.xf2.xrg.nr1^2)
  let p_st2 = p_st2 + tmp[length(tmp)-1]
end

* ---- the whole baseband (1 kHz .. 10 MHz) ----
noise v(xdut.bb, xdut.vref) iinj dec 50 1e3 1e7
let vn_bb_full = onoise_total

* the output density at 500 kHz, for the input-referred density at DET
noise v(xdut.bb, xdut.vref) iinj lin 2 500e3 505e3
setplot previous
let en500 = mean(onoise_spectrum)

* ---- 3: the gain from DET to BB - VREF ----
ac dec 50 1e3 1e7
let h = (v(xdut.bb) - v(xdut.vref)) / v(xdut.xcore.det)
let hdb = db(h)
meas ac gdb find hdb at=500e3
meas ac gmaxdb max hdb
let g_db = gdb
let g_max_db = gmaxdb
let g_inband = 10^(gdb/20)
let en_det = en500 / g_inband

* ---- 2: the detector's step at pin_dbm and 10 dB above ----
save xdut.xcore.det
tran 20p 100n 0 20p
meas tran d0 avg v(xdut.xcore.det) from=4n to=16n
meas tran d1 avg v(xdut.xcore.det) from=60n to=100n
let step1 = d0 - d1
let dd0 = d0 - det0
if abs(dd0) > 2e-3
  echo "TRANCHECK FAIL: DET before the carrier off the point by $&dd0 V"
  let bad = 1
end
let pin_hi = pin_c + 10
let vsrc_hi = sqrt(8 * 50 * 1e-3 * 10^(pin_hi/10))
set vsrc_hi_s = $&vsrc_hi
alterparam vsrc = $vsrc_hi_s
reset
tran 20p 100n 0 20p
meas tran e0 avg v(xdut.xcore.det) from=4n to=16n
meas tran e1 avg v(xdut.xcore.det) from=60n to=100n
let step2 = e0 - e1
let sq_ratio = step2 / step1
echo "det steps: $&step1 V at pin_dbm, $&step2 V 10 dB above, ratio $&sq_ratio"
if sq_ratio < 8
  echo "TRANCHECK FAIL: not square law (ratio $&sq_ratio)"
  let bad = 1
end
if sq_ratio > 12
  echo "TRANCHECK FAIL: not square law (ratio $&sq_ratio)"
  let bad = 1
end

* ---- figures ----
let p_w = 1e-3 * 10^(pin_c/10)
let kdet = step1 / p_w
let vn_det = vn_bb / g_inband
let vn_det_full = vn_bb_full / g_inband
let p_sens = 4 * vn_det / kdet
let p_sens_full = 4 * vn_det_full / kdet
let sens_dbm = 10 * log10(p_sens / 1e-3)
let sens_full_dbm = 10 * log10(p_sens_full / 1e-3)
let vn_bb_uv = vn_bb * 1e6
let vn_bb_full_uv = vn_bb_full * 1e6
let vn_det_uv = vn_det * 1e6
let vn_det_full_uv = vn_det_full * 1e6
let en_det_nv = en_det * 1e9
let gain_det_mv_per_uw = kdet * 1e-6 * 1e3
let ddet_mv = step1 * 1e3
let step_bb_mv = step1 * g_inband * 1e3
let snr_db = 20 * log10(step1 * g_inband / vn_bb)
let sh_rs = 100 * p_rs / onb
let sh_xfmr = 100 * p_xf / onb
let sh_bias = 100 * p_bias / onb
let sh_cmp = 100 * p_cmp / onb
let sh_core = 100 - sh_rs - sh_xfmr - sh_bias - sh_cmp
if bad = 0
  echo "sens_dbm = $&sens_dbm"
  echo "sens_full_dbm = $&sens_full_dbm"
  echo "vn_bb_uv = $&vn_bb_uv"
  echo "vn_bb_full_uv = $&vn_bb_full_uv"
  echo "vn_det_uv = $&vn_det_uv"
  echo "vn_det_full_uv = $&vn_det_full_uv"
  echo "en_det_nv = $&en_det_nv"
  echo "g_bb_db = $&g_db"
  echo "g_bb_max_db = $&g_max_db"
  echo "ddet_mv = $&ddet_mv"
  echo "gain_det_mv_per_uw = $&gain_det_mv_per_uw"
  echo "step_bb_mv = $&step_bb_mv"
  echo "snr_db = $&snr_db"
  echo "sq_ratio = $&sq_ratio"
  echo "rppd_noise_ratio = $&rppd_ratio"
  echo "share_source_pct = $&sh_rs"
  echo "share_xfmr_pct = $&sh_xfmr"
  echo "share_bias_pct = $&sh_bias"
  echo "share_cmp_pct = $&sh_cmp"
  echo "share_core_pct = $&sh_core"
  if shares_c > 0.5
    let sh_pair = 100 * p_pair / onb
    let sh_tail = 100 * p_tail / onb
    let sh_rp = 100 * p_rp / onb
    let sh_ota1 = 100 * p_ota1 / onb
    let sh_rg1 = 100 * p_rg1 / onb
    let sh_rf1 = 100 * p_rf1 / onb
    let sh_st2 = 100 * p_st2 / onb
    echo "share_det_pct = $&sh_pair"
    echo "share_det_tail_pct = $&sh_tail"
    echo "share_rp_pct = $&sh_rp"
    echo "share_ota1_pct = $&sh_ota1"
    echo "share_rg1_pct = $&sh_rg1"
    echo "share_rf1_pct = $&sh_rf1"
    echo "share_stage2_pct = $&sh_st2"
    let sh_other = sh_core - sh_pair - sh_tail - sh_rp - sh_ota1 - sh_rg1 - sh_rf1 - sh_st2
    echo "share_core_other_pct = $&sh_other"
  end
else
  echo "a check failed: no figures (DR6)"
end
.endc
.end
