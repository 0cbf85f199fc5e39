noise: sensitivity in 1 MHz from .noise

.param k = 0.8
.param pin_dbm = -50
.param fc = 2.45e9
* carrier start: 40 whole cycles in
.param ton = '40/fc'
* source's open-circuit peak
.param vsrc = 'sqrt(8*50*1e-3*pow(10, pin_dbm/10))'
.param shares = 0
.csparam shares_c = {shares}
.csparam pin_c = {pin_dbm}

* leaf cells by name
VDD  vdd  0 {vdd}
* 50 ohm source, carrier from ton
VRF  src  0 dc 0 ac 0 sin(0 {vsrc} {fc} {ton})
RS   src  rfin 50
XX   rfin rfp rfn vct pw_xfmr k={k}
* --- receiver, wired as pw_rx; the sinks through ammeters
XCORE rfp rfn vct bb vref ibdc ib1c ib2c vdd 0 pw_core
XBIAS vdd 0 ibd ib1 ib2 ibc vct vref pw_bias
VMD  ibdc ibd 0
VM1  ib1c ib1 0
VM2  ib2c ib2 0
* VREF decoupling, 5.05 pF
XCVR vref 0 cap_cmim w=58u l=58u
XCMP vref bb clk dout vdd 0 pw_cmp
* comparator held in reset
VCLK clk  0 0
COUT dout 0 5f
* noiseless test current into VCT
IINJ 0 vct dc 0 ac 1

* rppd noise fixture: stage 1's Rg
IRT  0 rt dc 1u ac 1
XRT  rt 0 0 rppd w=1u l=95.9u b=0
* temperature, for 4 k T R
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
let ibd = i(vmd)
let ib1 = i(vm1)
let ib2 = i(vm2)
let dbb = v(bb) - v(vref)
let dout1 = v(xcore.out1) - v(xcore.det)
let dp2 = v(xcore.p2) - v(vref)
let det0 = v(xcore.det)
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

* ---- rppd fixture against 4 k T R ----
noise v(rt) irt lin 2 1e6 1.01e6
setplot previous
let rppd_ratio = mean(onoise_spectrum)^2 / (4 * kb * tkel * rrt)
echo "rppd fixture: R $&rrt ohm, T $&tkel K, noise/4kTR $&rppd_ratio"
if abs(rppd_ratio - 1) > 0.2
  echo "NOISECHECK FAIL: rppd noise / 4kTR = $&rppd_ratio"
  let bad = 1
end

* ---- output noise, 1 kHz .. 1 MHz ----
* trailing 1: spectra by device
noise v(bb, vref) iinj dec 50 1e3 1e6 1
setplot previous
let tmp = integ(onoise_spectrum^2)
let onb = tmp[length(tmp)-1]
let vn_bb = sqrt(onb)
* parts named in every view
let tmp = integ(onoise_rs^2)
let p_rs = tmp[length(tmp)-1]
foreach d r.xx.r1 r.xx.r2a r.xx.r2b
  let tmp = integ(onoise_$d^2)
  let p_xf = p_xf + tmp[length(tmp)-1]
end
* devices by name: schematic views only, shares = 1
if shares_c > 0.5
  * pw_bias, every device
  * core and start-up
  foreach d n.xbias.xmn1.nsg13_lv_nmos n.xbias.xmn2.nsg13_lv_nmos n.xbias.xmsd.nsg13_lv_nmos n.xbias.xmsk.nsg13_lv_nmos n.xbias.xmp3.nsg13_lv_pmos n.xbias.xmp4.nsg13_lv_pmos n.xbias.xmsu.nsg13_lv_pmos n.xbias.xrb.nr1
    let tmp = integ(onoise_$d^2)
    let p_bias = p_bias + tmp[length(tmp)-1]
  end
  * CTAT share, the sum and the sinks
  foreach d n.xbias.xmpx.nsg13_lv_pmos n.xbias.xmc1.nsg13_lv_nmos n.xbias.xmc2.nsg13_lv_nmos n.xbias.xrc.nr1 n.xbias.xmpc.nsg13_lv_pmos n.xbias.xmpp.nsg13_lv_pmos n.xbias.xmps.nsg13_lv_pmos n.xbias.xmno.nsg13_lv_nmos n.xbias.xmod.nsg13_lv_nmos n.xbias.xmo1.nsg13_lv_nmos n.xbias.xmo2.nsg13_lv_nmos n.xbias.xmoc.nsg13_lv_nmos
    let tmp = integ(onoise_$d^2)
    let p_bias = p_bias + tmp[length(tmp)-1]
  end
  * VREF stack, VCT replica, divider, filter
  foreach d n.xbias.xmp6.nsg13_lv_pmos n.xbias.xr1.nr1 n.xbias.xr2a.nr1 n.xbias.xr2.nr1 r.xbias.xcref.r1 n.xbias.xmpr.nsg13_lv_pmos n.xbias.xmor.nsg13_lv_nmos n.xbias.xrt.nr1 n.xbias.xrbt.nr1
    let tmp = integ(onoise_$d^2)
    let p_bias = p_bias + tmp[length(tmp)-1]
  end
  foreach d n.xbias.xmpq.nsg13_lv_pmos n.xbias.xmnq.nsg13_lv_nmos n.xbias.xmf1.nsg13_lv_nmos n.xbias.xmf2.nsg13_lv_nmos n.xbias.xmf3.nsg13_lv_nmos n.xbias.xmf4.nsg13_lv_nmos r.xbias.xcct.r1
    let tmp = integ(onoise_$d^2)
    let p_bias = p_bias + tmp[length(tmp)-1]
  end
  foreach d n.xcmp.xrin.nr1 n.xcmp.xrip.nr1
    let tmp = integ(onoise_$d^2)
    let p_cmp = p_cmp + tmp[length(tmp)-1]
  end
  foreach d n.xcmp.xm1.nsg13_lv_pmos n.xcmp.xm2.nsg13_lv_pmos
    let tmp = integ(onoise_$d^2)
    let p_cmp = p_cmp + tmp[length(tmp)-1]
  end
  foreach d n.xcore.xdet.xmp1.nsg13_lv_pmos n.xcore.xdet.xmp2.nsg13_lv_pmos
    let tmp = integ(onoise_$d^2)
    let p_pair = p_pair + tmp[length(tmp)-1]
  end
  foreach d n.xcore.xdet.xmpt.nsg13_lv_pmos n.xcore.xdet.xmpd.nsg13_lv_pmos n.xcore.xdet.xrtg.nsg13_lv_pmos r.xcore.xdet.xctg.r1
    let tmp = integ(onoise_$d^2)
    let p_tail = p_tail + tmp[length(tmp)-1]
  end
  foreach d n.xcore.xdet.xrp1.nr1 n.xcore.xdet.xrp2.nr1
    let tmp = integ(onoise_$d^2)
    let p_rp = p_rp + tmp[length(tmp)-1]
  end
  foreach d n.xcore.xa1.xm1.nsg13_lv_pmos n.xcore.xa1.xm2.nsg13_lv_pmos n.xcore.xa1.xm5.nsg13_lv_pmos n.xcore.xa1.xm7.nsg13_lv_pmos n.xcore.xa1.xmb.nsg13_lv_pmos
    let tmp = integ(onoise_$d^2)
    let p_ota1 = p_ota1 + tmp[length(tmp)-1]
  end
  foreach d n.xcore.xa1.xm3.nsg13_lv_nmos n.xcore.xa1.xm4.nsg13_lv_nmos n.xcore.xa1.xm6.nsg13_lv_nmos
    let tmp = integ(onoise_$d^2)
    let p_ota1 = p_ota1 + tmp[length(tmp)-1]
  end
  let tmp = integ(onoise_n.xcore.xa1.xrz.nr1^2)
  let p_ota1 = p_ota1 + tmp[length(tmp)-1]
  let tmp = integ(onoise_n.xcore.xf1.xrg.nr1^2)
  let p_rg1 = tmp[length(tmp)-1]
  foreach d n.xcore.xf1.xrf1.nr1 n.xcore.xf1.xrf2.nr1 n.xcore.xf1.xrf3.nr1 n.xcore.xf1.xrf4.nr1 n.xcore.xf1.xrf5.nr1 n.xcore.xf1.xrf6.nr1 n.xcore.xf1.xrf7.nr1 n.xcore.xf1.xrf8.nr1 n.xcore.xf1.xrf9.nr1
    let tmp = integ(onoise_$d^2)
    let p_rf1 = p_rf1 + tmp[length(tmp)-1]
  end
  foreach d n.xcore.xa2.xm1.nsg13_lv_pmos n.xcore.xa2.xm2.nsg13_lv_pmos n.xcore.xa2.xm5.nsg13_lv_pmos n.xcore.xa2.xm7.nsg13_lv_pmos n.xcore.xa2.xmb.nsg13_lv_pmos
    let tmp = integ(onoise_$d^2)
    let p_st2 = p_st2 + tmp[length(tmp)-1]
  end
  foreach d n.xcore.xa2.xm3.nsg13_lv_nmos n.xcore.xa2.xm4.nsg13_lv_nmos n.xcore.xa2.xm6.nsg13_lv_nmos
    let tmp = integ(onoise_$d^2)
    let p_st2 = p_st2 + tmp[length(tmp)-1]
  end
  let tmp = integ(onoise_n.xcore.xf2.xrg.nr1^2)
  let p_st2 = p_st2 + tmp[length(tmp)-1]
end

* ---- whole baseband, 1 kHz .. 10 MHz ----
noise v(bb, vref) iinj dec 50 1e3 1e7
let vn_bb_full = onoise_total

* output density at 500 kHz
noise v(bb, vref) iinj lin 2 500e3 505e3
setplot previous
let en500 = mean(onoise_spectrum)

* ---- gain, DET to BB - VREF ----
ac dec 50 1e3 1e7
let h = (v(bb) - v(vref)) / v(xcore.det)
let hdb = db(h)
meas ac gdb find hdb at=500e3
meas ac gmaxdb max hdb
let g_db = gdb
let g_max_db = gmaxdb
let g_inband = 10^(gdb/20)
let en_det = en500 / g_inband

* ---- detector step, pin_dbm and +10 dB ----
save xcore.det
tran 20p 100n 0 20p
meas tran d0 avg v(xcore.det) from=4n to=16n
meas tran d1 avg v(xcore.det) from=60n to=100n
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
meas tran e0 avg v(xcore.det) from=4n to=16n
meas tran e1 avg v(xcore.det) from=60n to=100n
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
  if shares_c > 0.5
    echo "share_bias_pct = $&sh_bias"
    echo "share_cmp_pct = $&sh_cmp"
    echo "share_core_pct = $&sh_core"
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
