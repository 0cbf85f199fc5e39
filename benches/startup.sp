startup: pw_bias from 0 V

.include spice/pw_det.spice
.option method=gear reltol=1e-4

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

.save i(vmds) i(vm1s) i(vm2s) i(vmcs) v(vrefs) v(vcts) v(dets) i(vsups)
.save i(vmdr) i(vm1r) i(vm2r) i(vmcr) v(vrefr) v(vctr) v(detr) i(vsupr)
.save v(xbs.ap) v(xbs.vcti) v(xbr.ap) v(xbr.vcti)

.control
set noaskquit
* ---- long run: VCT and DET settled ----
tran 2n 4m 0 1u uic
foreach c s r
  meas tran vcte_$c AVG v(vct$c) from=3.9m to=4m
  meas tran dete_$c AVG v(det$c) from=3.9m to=4m
  meas tran vcta_$c FIND v(vct$c) AT=3.5m
  meas tran deta_$c FIND v(det$c) AT=3.5m
  let dv_$c = abs(vcte_$c - vcta_$c)
  let dd_$c = abs(dete_$c - deta_$c)
end
* this run's plot
set lp = $curplot

* ---- short run: the currents, 25 us ----
tran 2n 25u 0 10n uic
set t1_s = 23u
set t2_s = 25u
let ok = 1
foreach c s r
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
foreach c s r
  let ibd_ua = ibd_$c * 1e6
  let ib1_ua = ib1_$c * 1e6
  let ib2_ua = ib2_$c * 1e6
  let ibc_ua = ibc_$c * 1e6
  let ibias_ua = -isup_$c * 1e6
  let vref_v = vref_$c
  let vct_25u = vct_$c
  let det_25u = det_$c
  echo "start $c (s: supply step, r: 1 us ramp):"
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
  if abs(ibd_ua/0.5 - 1) > 0.3
    let ok = 0
  end
  if abs(ib1_ua/1.0 - 1) > 0.3
    let ok = 0
  end
  if abs(ib2_ua/1.0 - 1) > 0.3
    let ok = 0
  end
  if abs(ibc_ua/0.5 - 1) > 0.3
    let ok = 0
  end
end
echo "start_ok = $&ok"
.endc
.end
