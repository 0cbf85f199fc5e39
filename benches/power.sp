power: idle power of pw_rx

.param k = 0.8
.param fclk = 8e6

* leaf cells by name

VDD  vdd  0 {vdd}
* 50 ohm source at idle
VRF  src  0 dc 0
RS   src  rfin 50
XX   rfin rfp rfn vct pw_xfmr k={k}
* --- receiver, wired as pw_rx; each block's supply and each sink through an ammeter
VMK  vdd  vddk 0
VMB  vdd  vddb 0
VMC  vdd  vddc 0
XCORE rfp rfn vct bb vref ibdc ib1c ib2c vddk 0 pw_core
XBIAS vddb 0 ibd ib1 ib2 ibc vct vref pw_bias
VMD  ibdc ibd 0
VM1  ib1c ib1 0
VM2  ib2c ib2 0
* VREF decoupling, 5.05 pF
XCVR vref 0 cap_cmim w=58u l=58u
XCMP vref bb clk dout vddc 0 pw_cmp
* CLK 8 MHz, low at t = 0
* CLK through a small buffer's output resistance (500 ohm, as the comparator row)
VCLK clk0 0 pulse(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
RCLK clk0 clk 500
* correlator input and wire
COUT dout 0 5f

* SR latch from a defined state
.nodeset v(xcmp.ql)=0 v(xcmp.qb)={vdd}
.ic v(xcmp.ql)=0 v(xcmp.qb)={vdd}
.option method=gear reltol=1e-4

.save i(vdd) i(vclk) i(vmb) i(vmc) i(vmd) i(vm1) i(vm2) v(vdd) v(bb) v(vref) v(dout) v(clk)
.save v(xcore.det) v(xcore.out1) v(xcore.p2)

.control
set noaskquit
let bad = 0
let i_op = 0
let i_bias = 0
let vbb0 = 0
let vddv = 0

* ---- operating point (CLK low) ----
op
let vddv = v(vdd)
let i_op = -i(vdd)
let ibd = i(vmd)
let ib1 = i(vm1)
let ib2 = i(vm2)
* pw_bias's own current, from its ammeter
let i_bias = i(vmb)
* the comparator's static current (CLK low)
let icq = abs(i(vmc))
let dbb = v(bb) - v(vref)
let dout1 = v(xcore.out1) - v(xcore.det)
let dp2 = v(xcore.p2) - v(vref)
let det_op = v(xcore.det)
let vbb0 = dbb
echo "op: supply $&i_op A, bias own $&i_bias A; sinks ibd $&ibd ib1 $&ib1 ib2 $&ib2 A"
echo "op: det $&det_op V, bb - vref $&dbb, out1 - det $&dout1, p2 - vref $&dp2 V, cmp tail $&icq A"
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
if icq > 50e-9
  echo "OPCHECK FAIL: comparator static current $&icq"
  let bad = 1
end
destroy all

* ---- idle transient from that point ----
* average over 1..3 us, 16 periods
tran 0.25n 3u 0 1n
meas tran iavg avg i(vdd) from=1u to=3u
meas tran icav avg i(vclk) from=1u to=3u
meas tran bbend avg v(bb) from=2.875u to=3u
meas tran vrend avg v(vref) from=2.875u to=3u
meas tran doutmax max v(dout) from=1u to=3u
meas tran doutmin min v(dout) from=1u to=3u
let i_tot = -iavg
let p_uw = i_tot * vddv * 1e6
let i_total_ua = i_tot * 1e6
let i_bias_ua = i_bias * 1e6
let i_core_ua = (i_op - i_bias) * 1e6
let i_cmp_ua = (i_tot - i_op) * 1e6
let clk_uw = -icav * vddv * 1e6
let bb_drift_mv = ((bbend - vrend) - vbb0) * 1e3
let dtog = doutmax - doutmin
echo "tran: DOUT min $&doutmin max $&doutmax V over the window"
* started from the point: BB within 10 mV
if abs(bb_drift_mv) > 10
  echo "TRANCHECK FAIL: BB - VREF moved by $&bb_drift_mv mV"
  let bad = 1
end

if bad = 0
  echo "analog_uw = $&p_uw"
  echo "i_total_ua = $&i_total_ua"
  echo "i_bias_ua = $&i_bias_ua"
  echo "i_core_ua = $&i_core_ua"
  echo "i_cmp_ua = $&i_cmp_ua"
  echo "clk_uw = $&clk_uw"
  echo "bb_drift_mv = $&bb_drift_mv"
else
  echo "operating point off: no figures (DR6)"
end
.endc
.end
