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
* (bench only), averaged over the last 2 us of a 25 us run.
* Two transients of the same circuit, each from 0 V (uic):
*   the short run, 25 us (steps <= 10 ns): the currents, VREF and the
*      bias's own supply current, averaged over 23..25 us; start_ok judges
*      these currents.
*   the long run, 4 ms (steps <= 1 us): VCT and DET. pw_bias filters VCT
*      through a ~1e8 ohm pseudo-resistor into 2 pF (pole ~0.3..2 kHz),
*      and pw_det its tail's gate through RTG-CTG: from 0 V, VCT and DET
*      are within 1 mV of their final values only after ~0.3..1 ms
*      (pw_bias), and ~0.05 mV after 2 ms (tt). At 25 us DET still reads
*      ~70 mV low (tt). vct_v and det_v are their means over 3.9..4 ms,
*      printed only when settled: each moved < 50 uV from 3.5 ms to the
*      end (with the slowest pole, tau ~0.6 ms at ss_cold, that bounds
*      what is left to ~0.05 mV). Steps up to 1 us read VCT and DET within
*      1 uV of steps up to 10 ns (5 ms scratch run at tt, 340 s against
*      4 s). Both runs together take ~6 s a corner.
* Prints after each start: ibd_ua ib1_ua ib2_ua vref_v (and ibias_ua: the
* bias's own supply current) from the short run, vct_v det_v from the long;
* start_ok = 1 when every current is within 30 % of nominal in both
* starts, else 0.

.include spice/pw_det.spice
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

.save i(vmds) i(vm1s) i(vm2s) i(vmcs) v(vrefs) v(vcts) v(dets) i(vsups)
.save i(vmdr) i(vm1r) i(vm2r) i(vmcr) v(vrefr) v(vctr) v(detr) i(vsupr)
.save v(xbs.ap) v(xbs.vcti) v(xbr.ap) v(xbr.vcti)

.control
set noaskquit
* ---- the long run: VCT and DET, settled ----
tran 2n 4m 0 1u uic
foreach c s r
  meas tran vcte_$c AVG v(vct$c) from=3.9m to=4m
  meas tran dete_$c AVG v(det$c) from=3.9m to=4m
  meas tran vcta_$c FIND v(vct$c) AT=3.5m
  meas tran deta_$c FIND v(det$c) AT=3.5m
  let dv_$c = abs(vcte_$c - vcta_$c)
  let dd_$c = abs(dete_$c - deta_$c)
end
* this run's plot: the short run below makes a new one
set lp = $curplot

* ---- the short run: the currents; 25 us (the sinks' and VREF's tau <= 0.8 us) ----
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
