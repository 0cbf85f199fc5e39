power: idle power of pw_rx

.param k = 0.8
.param fclk = 8e6

* levels by include, leaf cells by name
.include spice/pw_core.spice
.include spice/pw_rx.spice

VDD  vdd  0 {vdd}
* 50 ohm source at idle
VRF  src  0 dc 0
RS   src  rfin 50
XX   rfin rfp rfn vct pw_xfmr k={k}
XDUT rfp  rfn vct clk dout vdd 0 pw_rx
* CLK 8 MHz, low at t = 0
VCLK clk  0 pulse(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
* correlator input and wire
COUT dout 0 5f

* pw_bias copy on its own supply
VDDB vddb 0 {vdd}
VLB  vlb  0 {vdd}
XBR  vddb 0 rbd rb1 rb2 rbc rct rref pw_bias
XLRD rbd rbd vlb vlb sg13_lv_pmos w=1u l=2u ng=1
XLR1 rb1 rb1 vlb vlb sg13_lv_pmos w=2u l=2u ng=1
XLR2 rb2 rb2 vlb vlb sg13_lv_pmos w=2u l=2u ng=1

* SR latch from a defined state
.nodeset v(xdut.xcmp.ql)=0 v(xdut.xcmp.qb)={vdd}
.ic v(xdut.xcmp.ql)=0 v(xdut.xcmp.qb)={vdd}
.option method=gear reltol=1e-4

.save i(vdd) i(vclk) i(vddb) v(vdd) v(xdut.bb) v(xdut.vref) v(dout) v(clk)
.save v(xdut.xcore.det) v(xdut.xcore.out1) v(xdut.xcore.p2)

.control
set noaskquit
let bad = 0
let i_op = 0
let i_bias = 0
let i_bias_copy = 0
let vbb0 = 0
let vddv = 0

* ---- operating point (CLK low) ----
op
let vddv = v(vdd)
let i_op = -i(vdd)
let ibd = @n.xdut.xbias.xmod.nsg13_lv_nmos[ids]
let ib1 = @n.xdut.xbias.xmo1.nsg13_lv_nmos[ids]
let ib2 = @n.xdut.xbias.xmo2.nsg13_lv_nmos[ids]
* pw_bias's own current: its PMOS on VDD
let i_bias = abs(@n.xdut.xbias.xmp3.nsg13_lv_pmos[ids]) + abs(@n.xdut.xbias.xmp4.nsg13_lv_pmos[ids])
let i_bias = i_bias + abs(@n.xdut.xbias.xmsu.nsg13_lv_pmos[ids])
let i_bias = i_bias + abs(@n.xdut.xbias.xmpx.nsg13_lv_pmos[ids]) + abs(@n.xdut.xbias.xmpc.nsg13_lv_pmos[ids])
let i_bias = i_bias + abs(@n.xdut.xbias.xmpp.nsg13_lv_pmos[ids]) + abs(@n.xdut.xbias.xmps.nsg13_lv_pmos[ids])
let i_bias = i_bias + abs(@n.xdut.xbias.xmp6.nsg13_lv_pmos[ids]) + abs(@n.xdut.xbias.xmpq.nsg13_lv_pmos[ids])
* the copy checks the list
let i_bias_copy = -i(vddb)
let dbias = i_bias / i_bias_copy - 1
echo "op: bias own $&i_bias A (its VDD devices), copy on its own supply $&i_bias_copy A, ratio - 1 $&dbias"
if abs(dbias) > 2e-4
  echo "OPCHECK FAIL: pw_bias's VDD devices account for $&i_bias of $&i_bias_copy A"
  let bad = 1
end
let icq = abs(@n.xdut.xcmp.xmt.nsg13_lv_pmos[ids])
let dbb = v(xdut.bb) - v(xdut.vref)
let dout1 = v(xdut.xcore.out1) - v(xdut.xcore.det)
let dp2 = v(xdut.xcore.p2) - v(xdut.vref)
let det_op = v(xdut.xcore.det)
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
meas tran bbend avg v(xdut.bb) from=2.875u to=3u
meas tran vrend avg v(xdut.vref) from=2.875u to=3u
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
