puffwake power: idle supply power of the analog IP pw_rx, from a transient
*
* The analog IP pw_rx (pw_core + pw_cmp + pw_bias) at idle: no carrier, its
* RF input terminated by the 50 ohm source at 0 V through the transformer
* pw_xfmr (k = {k}); CLK from the bench at 8 MHz (0/VDD, 50 % duty, 1 ns
* edges); DOUT loaded by the correlator's input (5 fF).
* The transient starts from the settled operating point (CLK low: the
* comparator in reset), never from a supply ramp. Power is taken from the
* transient (architecture: idle power never from an operating point): the
* average of VDD's current over 16 CLK periods (2 us) after the first
* microsecond, times VDD.
*
* Prints (only when the operating point checks out, DR6):
*   analog_uw    average power drawn from VDD (uW), the row power_analog
*   i_total_ua   the same as a current (uA)
*   i_bias_ua    pw_bias's own supply current (all that enters its VDD
*                pin: core, start-up, CTAT generator and sum, VREF stack,
*                VCT filter's replica), from the operating point: the sum
*                of its PMOS tied to VDD, checked against a copy of pw_bias
*                on a supply of its own (below)
*   i_core_ua    pw_core (detector + both stages, fed by the bias's sinks):
*                the static current less the bias's own, from the point
*   i_cmp_ua     pw_cmp: the transient's average less the static current
*                (the comparator draws nothing static, design pw_cmp)
*   clk_uw       power drawn from the bench's CLK source (the logic's
*                clock driver charging the comparator's CLK input; not
*                part of analog_uw)
* The split assumes the core's and the bias's currents are the same in the
* transient as at the point (idle: nothing but CLK moves).
*   bb_drift_mv  BB - VREF over the last CLK period against the point. Not
*                zero: once CLK runs, the StrongARM's kick on VREF lifts it
*                by ~0.4 mV (mean), pw_bias's VREF stack carries ~1/5 of
*                that to VCT and so to DET, and the x100 chain shows it at
*                BB (+5.7 mV at 0.6 us, then the shelves take it out; tt,
*                this bench). A sanity bound of 10 mV catches a transient
*                that did not start from the settled point (hundreds of mV).
*
* Operating point check: the bias's sinks IBD 0.5 uA, IB1 and IB2 1 uA within
* 30 %; BB - VREF and OUT1 - DET within 2 mV (DC gain 1 in each shelf: at a
* true DC point both are offsets of a few uV at tt); P2 - VREF within 2 mV
* (no current in Rb); the comparator's static current < 50 nA. The sinks'
* currents are read on pw_bias's own devices (pw_bias is a leaf cell that is
* never drawn, so the names hold when the core is extracted).
* pw_bias's own supply current: pw_rx feeds all its blocks from one VDD, so
* the bias's share is the sum of its devices tied to VDD (every PMOS whose
* source is VDD). That list is checked, so that it stays right when pw_bias
* changes: XBR, a copy of pw_bias alone on its own supply VDDB (its sinks
* on diode loads fed by VLB, IBC open as in pw_rx), draws the same current
* through VDDB (its sinks' currents come from VLB, VREF and VCT carry no
* DC); the list must match it within 0.02 % (a PMOS left out of the list,
* even the VCT filter's ~2 nA replica MPQ, is 0.07 % at tt; the list and
* the copy differ by 0.003 %: leakage that [ids] leaves out). XBR is not
* part of analog_uw (VDDB is not VDD).

.param k = 0.8
.param fclk = 8e6

* the levels are not cells: include them (the leaf cells come by name)
.include spice/pw_core.spice
.include spice/pw_rx.spice

VDD  vdd  0 {vdd}
* the 50 ohm source at idle: 0 V behind 50 ohm
VRF  src  0 dc 0
RS   src  rfin 50
XX   rfin rfp rfn vct pw_xfmr k={k}
XDUT rfp  rfn vct clk dout vdd 0 pw_rx
* CLK: low at t = 0 (reset, as at the operating point), first rise at
* half a period; period 1/fclk
VCLK clk  0 pulse(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
* the correlator's input and its wire
COUT dout 0 5f

* a copy of pw_bias on its own supply, to check the list of its VDD devices
VDDB vddb 0 {vdd}
VLB  vlb  0 {vdd}
XBR  vddb 0 rbd rb1 rb2 rbc rct rref pw_bias
XLRD rbd rbd vlb vlb sg13_lv_pmos w=1u l=2u ng=1
XLR1 rb1 rb1 vlb vlb sg13_lv_pmos w=2u l=2u ng=1
XLR2 rb2 rb2 vlb vlb sg13_lv_pmos w=2u l=2u ng=1

* start the comparator's SR latch from a defined state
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
* pw_bias's own supply current: every PMOS of it whose source is VDD
* (core MP3 MP4, start-up MSU, CTAT share MPX MPC, sum MPP MPS, VREF stack
* MP6, VCT filter's replica MPQ)
let i_bias = abs(@n.xdut.xbias.xmp3.nsg13_lv_pmos[ids]) + abs(@n.xdut.xbias.xmp4.nsg13_lv_pmos[ids])
let i_bias = i_bias + abs(@n.xdut.xbias.xmsu.nsg13_lv_pmos[ids])
let i_bias = i_bias + abs(@n.xdut.xbias.xmpx.nsg13_lv_pmos[ids]) + abs(@n.xdut.xbias.xmpc.nsg13_lv_pmos[ids])
let i_bias = i_bias + abs(@n.xdut.xbias.xmpp.nsg13_lv_pmos[ids]) + abs(@n.xdut.xbias.xmps.nsg13_lv_pmos[ids])
let i_bias = i_bias + abs(@n.xdut.xbias.xmp6.nsg13_lv_pmos[ids]) + abs(@n.xdut.xbias.xmpq.nsg13_lv_pmos[ids])
* the copy on its own supply: the list must account for all of it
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

* ---- the idle transient from that point ----
* 1 us to 3 us: 16 whole CLK periods at 8 MHz, after the first microsecond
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
* the transient must have started from the point: BB - VREF within 10 mV
* (see bb_drift_mv above for the ~6 mV that CLK's start itself causes)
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
