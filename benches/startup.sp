startup: pw_bias from 0 V, a supply ramp and its stuck state

.include spice/pw_det.spice
.option method=gear reltol=1e-4 klu

* No uic: the operating point at t = 0 holds S and R at 0 V (supplies at 0)
* and K in its stuck state (supply up, gates held). Each copy is released at
* 0.1 us: S's supply step, R's ramp start, K's hold opening.

* --- copy S: supply step at 0.1 us -----------------------------------------------
VSUPS vdds 0 PWL(0 0 0.1u 0 0.101u {vdd})
VLS  vlds 0 PWL(0 0 0.1u 0 0.101u {vdd})
XBS vdds 0 ibds ib1s ib2s ibcs vcts vrefs pw_bias
VMDS ibdd_s ibds 0
VM1S ib1d_s ib1s 0
VM2S ib2d_s ib2s 0
VMCS ibcd_s ibcs 0
* detector load; gates on R_p
XDS rfps rfns vcts dets ibdd_s vlds 0 pw_det
XL1S ib1d_s ib1d_s vlds vlds sg13_lv_pmos w=2u l=2u ng=1
XL2S ib2d_s ib2d_s vlds vlds sg13_lv_pmos w=2u l=2u ng=1
XLCS ibcd_s ibcd_s vlds vlds sg13_lv_pmos w=1u l=2u ng=1
CVRS vrefs 0 5p

* --- copy R: 1 us supply ramp from 0.1 us ------------------------------------------
VSUPR vddr 0 PWL(0 0 0.1u 0 1.1u {vdd})
VLR  vldr 0 PWL(0 0 0.1u 0 1.1u {vdd})
XBR vddr 0 ibdr ib1r ib2r ibcr vctr vrefr pw_bias
VMDR ibdd_r ibdr 0
VM1R ib1d_r ib1r 0
VM2R ib2d_r ib2r 0
VMCR ibcd_r ibcr 0
XDR rfpr rfnr vctr detr ibdd_r vldr 0 pw_det
XL1R ib1d_r ib1d_r vldr vldr sg13_lv_pmos w=2u l=2u ng=1
XL2R ib2d_r ib2d_r vldr vldr sg13_lv_pmos w=2u l=2u ng=1
XLCR ibcd_r ibcd_r vldr vldr sg13_lv_pmos w=1u l=2u ng=1
CVRR vrefr 0 5p

* --- copy K: stuck state, supply up, hold opens at 0.1 us ---------------------------
VSUPK vddk 0 {vdd}
VLK  vldk 0 {vdd}
XBK vddk 0 ibdk ib1k ib2k ibck vctk vrefk pw_bias
VMDK ibdd_k ibdk 0
VM1K ib1d_k ib1k 0
VM2K ib2d_k ib2k 0
VMCK ibcd_k ibck 0
XDK rfpk rfnk vctk detk ibdd_k vldk 0 pw_det
XL1K ib1d_k ib1d_k vldk vldk sg13_lv_pmos w=2u l=2u ng=1
XL2K ib2d_k ib2d_k vldk vldk sg13_lv_pmos w=2u l=2u ng=1
XLCK ibcd_k ibcd_k vldk vldk sg13_lv_pmos w=1u l=2u ng=1
CVRK vrefk 0 5p
* hold: 1 V until 0.1 us, 10 ns edge
VHK hk 0 PWL(0 1 0.1u 1 0.11u 0)
* 1 k on, 1e12 off (1 pA/V, below the devices' leakage)
* smooth: vh < 0, R log-graded over 0.1..0.9 V
.model swhold sw vt=0.5 vh=-0.4 ron=1k roff=1e12
* PMOS gates at VDD: core mirror, CTAT diode
SKGP xbk.vgp vddk hk 0 swhold
SKCP xbk.cp  vddk hk 0 swhold
* NMOS gates at VSS: core, CTAT loop, sum, VCT filter, start-up switch
SKGN xbk.vgn 0 hk 0 swhold
SKCA xbk.ca  0 hk 0 swhold
SKCX xbk.cx  0 hk 0 swhold
SKGO xbk.vgo 0 hk 0 swhold
SKGR xbk.ngr 0 hk 0 swhold
SKSU xbk.su  0 hk 0 swhold

.save i(vmds) i(vm1s) i(vm2s) i(vmcs) v(vrefs) v(vcts) v(dets) i(vsups)
.save i(vmdr) i(vm1r) i(vm2r) i(vmcr) v(vrefr) v(vctr) v(detr) i(vsupr)
.save i(vmdk) i(vm1k) i(vm2k) i(vmck) v(vrefk) v(vctk) v(detk) i(vsupk)
.save v(xbs.ap) v(xbs.vcti) v(xbr.ap) v(xbr.vcti) v(xbk.ap) v(xbk.vcti)
.save v(xbk.vgp) v(xbk.vgn) v(xbk.su) v(xbk.ns)

.csparam vdd = {vdd}

.control
set noaskquit
* window: 30 % of nominal; start within t_lim of release, read to the step
* (<= 25 ns); 20 us: the currents up long before VCT (0.26..0.97 ms)
let t_rel = 0.1u
let t_lim = 20u

* ---- long run: VCT and DET settled; currents stay in the window ----
tran 2n 4m 0 10u
foreach c s r k
  meas tran vcte_$c AVG v(vct$c) from=3.9m to=4m
  meas tran dete_$c AVG v(det$c) from=3.9m to=4m
  meas tran vcta_$c FIND v(vct$c) AT=3.5m
  meas tran deta_$c FIND v(det$c) AT=3.5m
  let dv_$c = abs(vcte_$c - vcta_$c)
  let dd_$c = abs(dete_$c - deta_$c)
  * in window at each point
  let inw = (abs(i(vmd$c)/0.5u - 1) le 0.3) and (abs(i(vm1$c)/1u - 1) le 0.3) and (abs(i(vm2$c)/1u - 1) le 0.3) and (abs(i(vmc$c)/0.5u - 1) le 0.3)
  * any point out of it after 25 us
  let out_$c = vecmax((time ge 25u) * (1 - inw))
  * start in this run, for a copy not in by 25 us
  let lout = vecmax(time * (1 - inw))
  let lin_$c = (vecmin(time + (time le lout)) - t_rel) * 1e6
  let lnone_$c = lout ge 4m
end
* this run's plot
set lp = $curplot

* ---- short run: the currents, 25 us ----
tran 2n 25u 0 25n
set t1_s = 23u
set t2_s = 25u
let ok = 1
foreach c s r k
  meas tran ibd_$c AVG i(vmd$c) from=$t1_s to=$t2_s
  meas tran ib1_$c AVG i(vm1$c) from=$t1_s to=$t2_s
  meas tran ib2_$c AVG i(vm2$c) from=$t1_s to=$t2_s
  meas tran ibc_$c AVG i(vmc$c) from=$t1_s to=$t2_s
  meas tran vref_$c AVG v(vref$c) from=$t1_s to=$t2_s
  meas tran vct_$c AVG v(vct$c) from=$t1_s to=$t2_s
  meas tran det_$c AVG v(det$c) from=$t1_s to=$t2_s
  meas tran isup_$c AVG i(vsup$c) from=$t1_s to=$t2_s
end
meas tran ap_s AVG v(xbs.ap) from=$t1_s to=$t2_s
meas tran vcti_s AVG v(xbs.vcti) from=$t1_s to=$t2_s
meas tran ap_r AVG v(xbr.ap) from=$t1_s to=$t2_s
meas tran vcti_r AVG v(xbr.vcti) from=$t1_s to=$t2_s
meas tran ap_k AVG v(xbk.ap) from=$t1_s to=$t2_s
meas tran vcti_k AVG v(xbk.vcti) from=$t1_s to=$t2_s
* K's held state just before release
meas tran hd_k FIND i(vmdk) AT=0.09u
meas tran h1_k FIND i(vm1k) AT=0.09u
meas tran h2_k FIND i(vm2k) AT=0.09u
meas tran hc_k FIND i(vmck) AT=0.09u
meas tran hgp_k FIND v(xbk.vgp) AT=0.09u
meas tran hgn_k FIND v(xbk.vgn) AT=0.09u
meas tran hns_k FIND v(xbk.ns) AT=0.09u
let t_end = 25u
foreach c s r k
  let ibd_ua = ibd_$c * 1e6
  let ib1_ua = ib1_$c * 1e6
  let ib2_ua = ib2_$c * 1e6
  let ibc_ua = ibc_$c * 1e6
  let ibias_ua = -isup_$c * 1e6
  let vref_v = vref_$c
  let vct_25u = vct_$c
  let det_25u = det_$c
  echo "start $c (s: supply step, r: 1 us ramp, k: stuck state released):"
  echo "ibd_ua = $&ibd_ua"
  echo "ib1_ua = $&ib1_ua"
  echo "ib2_ua = $&ib2_ua"
  echo "ibc_ua = $&ibc_ua"
  echo "vref_v = $&vref_v"
  echo "ibias_ua = $&ibias_ua"
  let ap_v = ap_$c
  let vcti_v = vcti_$c
  echo "inner: ap $&ap_v V, vcti $&vcti_v V; at 25 us, not settled: vct $&vct_25u V, det $&det_25u V"
  let vct_v = {$lp}.vcte_$c
  let det_v = {$lp}.dete_$c
  let dv = {$lp}.dv_$c
  let dd = {$lp}.dd_$c
  echo "long run: vct, det moved $&dv, $&dd V from 3.5 ms to 4 ms"
  if dv < 50e-6 and dd < 50e-6
    echo "vct_v = $&vct_v"
    echo "det_v = $&det_v"
  else
    echo "VCT or DET not settled at 4 ms: vct_v, det_v not printed"
  end
  * start: first point from which all four stay in the window
  let inw = (abs(i(vmd$c)/0.5u - 1) le 0.3) and (abs(i(vm1$c)/1u - 1) le 0.3) and (abs(i(vm2$c)/1u - 1) le 0.3) and (abs(i(vmc$c)/0.5u - 1) le 0.3)
  let t_out = vecmax(time * (1 - inw))
  let t_in = vecmin(time + (time le t_out))
  let t_us = (t_in - t_rel) * 1e6
  let lo = {$lp}.out_$c
  let t_us_$c = t_us
  let has_$c = 1
  if t_out >= t_end
    echo "copy $c: currents not all in the window at 25 us: no start time"
    let lin = {$lp}.lin_$c
    let lnone = {$lp}.lnone_$c
    if lnone
      echo "copy $c: not in the window at 4 ms either (long run)"
    else
      echo "copy $c: in the window from $&lin us on (long run, steps <= 10 us)"
    end
    let has_$c = 0
    let ok = 0
  else
    if t_in - t_rel > t_lim
      echo "copy $c: start later than 20 us after release"
      let ok = 0
    end
  end
  if lo > 0
    echo "copy $c: a current outside the window between 25 us and 4 ms (long run)"
    let ok = 0
  end
end
* start times from release, us
if has_s
  echo "t_start_s_us = $&t_us_s"
end
if has_r
  echo "t_start_r_us = $&t_us_r"
end
if has_k
  echo "t_stuck_us = $&t_us_k"
end
* K held: gates within 10 mV of the rails, every current under 10 % of
* nominal (leakage only: 5 % at ff_hot); ns: MN2's leakage through RB
let held_pct = 100 * abs(hd_k) / 0.5u
if 100 * abs(h1_k) / 1u > held_pct
  let held_pct = 100 * abs(h1_k) / 1u
end
if 100 * abs(h2_k) / 1u > held_pct
  let held_pct = 100 * abs(h2_k) / 1u
end
if 100 * abs(hc_k) / 0.5u > held_pct
  let held_pct = 100 * abs(hc_k) / 0.5u
end
let vgp_held_v = hgp_k
let vgn_held_v = hgn_k
let ns_held_v = hns_k
echo "held_pct = $&held_pct"
echo "held: vgp $&vgp_held_v V, vgn $&vgn_held_v V, ns $&ns_held_v V at 0.09 us"
if held_pct > 10 or vgp_held_v < vdd - 0.01 or vgn_held_v > 0.01
  echo "copy k: not held in its stuck state"
  let ok = 0
end
echo "start_ok = $&ok"
.endc
.end
