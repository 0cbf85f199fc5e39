startup: pw_bias from 0 V, supply stepped and supply ramped over 1 us
*
* Two independent copies, each alone on its own supply, both from 0 V on
* every node (uic: no operating point is solved, so nothing is pre-started):
*   copy S: supply stepped 0 -> vdd in 1 ns at t = 0.1 us
*   copy R: supply ramped 0 -> vdd over 1 us from t = 0.1 us
* Loads as the real consumers: pw_det on IBD and VCT (its diode-connected
* PMOS, its pair and R_p), a diode-connected PMOS at IB1, IB2 (the OTAs'
* 1 uA diodes, W 2u L 2u) and IBC; 5 pF at VREF (the decoupling at the
* comparator). The consumers' currents are read by 0 V sources in series
* (bench only), averaged over the last 2 us of a tstop run.
* Prints after each start: ibd_ua ib1_ua ib2_ua vref_v vct_v (and det_v,
* ibias_ua: the bias's own supply current); start_ok = 1 when every current
* is within 30 % of nominal in both starts, else 0.

.option method=gear reltol=1e-4

* --- copy S: supply step ---------------------------------------------------------
VSUPS vdds 0 PWL(0 0 0.1u 0 0.101u {vdd})
VLS  vlds 0 PWL(0 0 0.1u 0 0.101u {vdd})
XBS vdds 0 ibds ib1s ib2s ibcs vcts vrefs pw_bias
VMDS ibdd_s ibds 0
VM1S ib1d_s ib1s 0
VM2S ib2d_s ib2s 0
VMCS ibcd_s ibcs 0
* the detector's gates float on R_p, so both sit at VCT as with the coil
XDS rfps rfns vcts dets ibdd_s vlds 0 pw_det
XL1S ib1d_s ib1d_s vlds vlds sg13_lv_pmos w=2u l=2u ng=1
XL2S ib2d_s ib2d_s vlds vlds sg13_lv_pmos w=2u l=2u ng=1
XLCS ibcd_s ibcd_s vlds vlds sg13_lv_pmos w=1u l=2u ng=1
CVRS vrefs 0 5p

* --- copy R: 1 us supply ramp ----------------------------------------------------------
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

.control
set noaskquit
* run length: 25 us (the filters' tau <= 0.7 us; VCT settles in ~5 us)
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
  let vct_v = vct_$c
  let det_v = det_$c
  echo "start $c (s: supply step, r: 1 us ramp):"
  echo "ibd_ua = $&ibd_ua"
  echo "ib1_ua = $&ib1_ua"
  echo "ib2_ua = $&ib2_ua"
  echo "ibc_ua = $&ibc_ua"
  echo "vref_v = $&vref_v"
  echo "vct_v = $&vct_v"
  echo "det_v = $&det_v"
  echo "ibias_ua = $&ibias_ua"
  let ap_v = ap_$c
  let vcti_v = vcti_$c
  echo "inner: ap $&ap_v V, vcti $&vcti_v V"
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
