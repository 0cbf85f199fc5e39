offset: stage 2 and comparator offset

.param vt2 = 0
* ideal_vref = 1: INP takes an ideal source at VREF's settled level (DR4)
.param ideal_vref = 0

VDD  vdd  0 {vdd}
* the amplifier's and the comparator's own supplies, so their currents can
* be read
VDDA vdda 0 {vdd}
VDDC vddc 0 {vdd}
VSS  vss  0 0

XB   vdd vss ibd_b ib1_b ib2_b ibc vct vref pw_bias
VMD  ibd ibd_b 0
VM1  ib1 ib1_b 0
VM2  ib2 ib2_b 0
XCORE rfp rfn vct bb vref_a ibd ib1 ib2 vdda vss pw_core
VT2  vref_a vref {vt2}

* VREF's decoupling at the comparator, as in pw_rx
XCREF vref vss cap_cmim w=58u l=58u
* the bisected source, in series with VREF at INP
VX   inp  vrefc dc 0
RVR  vrefc vref {1 + ideal_vref*1e12}
RVI  vrefc vid  {1 + (1 - ideal_vref)*1e12}
VID  vid  vss dc 0.45
XC   inp  bb   clk out vddc vss pw_cmp
* the correlator's input and its wire
COUT out  vss 5f
* CLK from the bench: 8 MHz, 50 %, 1 ns edges, low at t = 0 (reset), rising
* at 12.5 ns and 137.5 ns (the times in the control block assume it); the
* reset before the first edge starts from the operating point
* CLK through a small buffer's output resistance (500 ohm, as the comparator row)
VCLK clk0 0 pulse(0 {vdd} 12.5n 1n 1n 61.5n 125n)
RCLK clk0 clk 500

* start the SR latch from a defined state (op and transients)
.nodeset v(xc.ql)=0 v(xc.qb)={vdd}
.ic v(xc.ql)=0 v(xc.qb)={vdd}
.include spice/pw_core.spice
* KLU: the same solution as the default sparse solver, a third faster here
.option method=gear reltol=1e-4 klu

.control
set noaskquit
* vectors made here, in the const plot, outlive every analysis below
let bad = 0
let vst2 = 0
let vrefop = 0
let icq = 0
let kp = 0
let kn = 0
let icmp = 0
let vset = 0
* search range +-32 mV, 9 steps: 0.125 mV resolution
let span = 0.032
let lo = -span
let hi = span
let vddv = 0
let ib1 = 0
let ib2 = 0
let ibd = 0
let iamp = 0
let vp2 = 0
let vfb2 = 0
let mid = 0
let k = 0
let o = 0
let vos_st2 = 0

* ---- operating point (CLK low: the comparator in reset) ----
op
let vst2 = v(bb) - v(vref)
let vrefop = v(vref)
let vddv = v(vdd)
let ib1 = i(vm1)
let ib2 = i(vm2)
let ibd = i(vmd)
let iamp = -i(vdda)
let vp2 = v(xcore.p2) - v(vref_a)
echo "op: vref $&vrefop, bb - vref $&vst2, p2 - vref $&vp2"
echo "op: ib1 $&ib1, ib2 $&ib2, ibd $&ibd, i(pw_core) $&iamp"
* VREF within 30 % of 0.45 V
if abs(vrefop - 0.45) > 0.135
  echo "OPCHECK FAIL: VREF = $&vrefop"
  let bad = 1
end
* bias currents within 30 % of nominal: IB1, IB2 1 uA, IBD 0.5 uA
if abs(ib1 - 1e-6) > 0.3e-6
  echo "OPCHECK FAIL: IB1 = $&ib1"
  let bad = 1
end
if abs(ib2 - 1e-6) > 0.3e-6
  echo "OPCHECK FAIL: IB2 = $&ib2"
  let bad = 1
end
if abs(ibd - 0.5e-6) > 0.15e-6
  echo "OPCHECK FAIL: IBD = $&ibd"
  let bad = 1
end
* the core's supply, ~43.5 uA at tt (two OTAs, the detector, the sinks), within 30 %
if abs(iamp - 43.5e-6) > 13e-6
  echo "OPCHECK FAIL: pw_core supply = $&iamp"
  let bad = 1
end
* stage 2 at a true DC point: no current in Rb (P2 = VREF)
* (BB = INN2); a transient standing in for a failed point leaves P2 off
if abs(vp2) > 0.002
  echo "OPCHECK FAIL: P2 - VREF = $&vp2"
  let bad = 1
end
* stage 2's offset: a sane value
if abs(vst2) > 0.03
  echo "OPCHECK FAIL: BB - VREF = $&vst2"
  let bad = 1
end
destroy all

* ---- one run at VX = 0: kickback, supply current, settling ----
alter vid dc = vrefop
alter vx dc = 0
tran 0.2n 140n
meas tran vp0 find v(inp) at=11n
meas tran vn0 find v(bb) at=11n
meas tran vpmax max v(inp) from=12n to=74n
meas tran vpmin min v(inp) from=12n to=74n
meas tran vnmax max v(bb) from=12n to=74n
meas tran vnmin min v(bb) from=12n to=74n
meas tran vp1 find v(inp) at=136n
meas tran vn1 find v(bb) at=136n
meas tran icav avg i(vddc) from=11n to=136n
let kp = 1e3*max(abs(vpmax - vp0), abs(vpmin - vp0))
let kn = 1e3*max(abs(vnmax - vn0), abs(vnmin - vn0))
let icmp = -icav*1e6
* the comparator draws no static current in reset (< 50 nA): at the first
* point (latch set by .ic) and before the second decision
let icq = -i(vddc)[0]
meas tran icr avg i(vddc) from=120n to=135n
echo "reset: i(pw_cmp) $&icq at 0, $&icr A at 120..135 ns"
if abs(icq) > 50e-9
  echo "OPCHECK FAIL: comparator quiescent current $&icq"
  let bad = 1
end
if abs(icr) > 50e-9
  echo "OPCHECK FAIL: comparator current in reset $&icr"
  let bad = 1
end
* BB - VREF before the second decision: back at the operating point
let vset = (vn1 - vp1) - vst2
if abs(vset) > 0.002
  echo "OPCHECK FAIL: BB - VREF moved by $&vset after a decision"
  let bad = 1
end
destroy all

* ---- bisection of VX: 9 steps over +-span ----
echo "search: span $&span V, steps 9"
while k < 9
  let mid = (lo + hi)/2
  alter vx dc = mid
  * OUT read 32.5 ns after the second edge; steps up to 0.5 ns (design notes, Benches)
  tran 0.2n 170n 0 0.5n
  let o = v(out)[length(v(out))-1]
  echo "trial: $&k vx $&mid V, out $&o V of $&vddv V"
  if o > 0.5*vddv
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end

if bad eq 0
  let vos_st2 = 1e3*vst2
  echo "vos_st2_mv = $&vos_st2"
  echo "kick_mv = $&kp"
  echo "kick_inn_mv = $&kn"
  echo "icmp_ua = $&icmp"
else
  echo "offset: operating point off, no figure printed"
end
.endc
.end
