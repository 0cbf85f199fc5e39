pm: loop gain of each pw_bbamp stage, loaded by its next stage (Tian)
* Each loop is broken at its OTA's output, between pw_ota's OUT and the node
* that carries the stage's feedback network and load, by a probe made of a
* series source Vi and a shunt source Ii (Tian's method: DC stays closed,
* both directions of the break are counted). The loops are built from the
* product's own subcircuits, pw_ota + pw_bbamp_fb1/_fb2 + pw_bbamp_cpl, wired
* as pw_bbamp wires them, so the real feedback networks and loads are used:
*   stage 1 loaded by C_c, Rb and stage 2's input (the whole stage 2 hangs on);
*   stage 2 loaded by the comparator pw_cmp at INN = BB (INP = VREF), held in
*   reset (CLK = 0; held in evaluate, CLK = VDD, PM2 moved 81.6 -> 81.2 deg, tt).
* Bias: ideal 1 uA sinks at IB1, IB2 and an ideal VREF = 0.45 V (pw_bias is
* not yet in the project). Stage 1's input sits at DET's level {vdet}.
* Four copies of the chain carry the four injections (stage 1 V and I,
* stage 2 V and I); a fifth, the product pw_bbamp itself, gives the
* closed-loop gains and bandwidths and the shelf time constants.
*
* Tian/Middlebrook at a break with the OTA side a and the network side b:
*   voltage injection (Vi = 1): Tv = -v(a) / v(b)
*   current injection (Ii = 1 into a): Ti = i_a / i_b, with i_b = -i(Vi)
*   into the network and i_a = 1 + i(Vi) into the OTA
*   T = (Tv Ti - 1) / (Tv + Ti + 2); PM = 180 + phase(T) where |T| = 1.
*
* Prints pm1_deg pm2_deg ugf1_mhz ugf2_mhz g1_db g2_db bw1_mhz bw2_mhz
* tau1_us tau2_us, only when the operating point checks out (DR6).

.param vdet = 0.35
.param vrefv = 0.45
.param ibias = 1u

vdd  vdd  0 {vdd}
vref vref 0 {vrefv}
vclk clk  0 0

* one chain: stage 1 -> C_c/Rb -> stage 2 -> comparator, with a probe at
* each OTA output; av1/ai1/av2/ai2 are the probes' AC magnitudes.
.subckt pm_chain in vref clk vdd vss av1=0 ai1=0 av2=0 ai2=0
ib1  ib1 vss {ibias}
ib2  ib2 vss {ibias}
xa1  in  n1  a1  ib1 vdd vss pw_ota
vi1  b1  a1  dc 0 ac {av1}
ii1  vss a1  dc 0 ac {ai1}
xf1  b1  n1  vdd vss pw_bbamp_fb1
xc   b1  p2  vref ib2 vdd vss pw_bbamp_cpl
xa2  p2  n2  a2  ib2 vdd vss pw_ota
vi2  b2  a2  dc 0 ac {av2}
ii2  vss a2  dc 0 ac {ai2}
xf2  b2  n2  vdd vss pw_bbamp_fb2
xk   vref b2 clk kout vdd vss pw_cmp
.ends pm_chain

vdet det 0 {vdet}
xl1v det vref clk vdd 0 pm_chain av1=1
xl1i det vref clk vdd 0 pm_chain ai1=1
xl2v det vref clk vdd 0 pm_chain av2=1
xl2i det vref clk vdd 0 pm_chain ai2=1

* the product block, unbroken, for the closed-loop figures
vin  in   0 dc {vdet} ac 1
vdut vdd  vddd 0
ibd1 ib1d 0 {ibias}
ibd2 ib2d 0 {ibias}
xdut in bb vref ib1d ib2d vddd 0 pw_bbamp
xkd  vref bb clk koutd vdd 0 pw_cmp

* shelf time constants, on the very networks: OUT tied to INN takes Rf out,
* so the node sees Rg + 1/sCg (and ~0.1 pF of parasitics): the admittance's
* phase is 45 deg at f = 1/(2 pi Rg Cg)
vt1  t1 0 dc {vdet} ac 1
xft1 t1 t1 vdd 0 pw_bbamp_fb1
vt2  t2 0 dc {vrefv} ac 1
xft2 t2 t2 vdd 0 pw_bbamp_fb2

.option reltol=1e-4

.control
op
* --- operating point (DR6): OTA currents within 30 % of nominal, the
* stage outputs settled on their DC references.
let itail1 = abs(@n.xdut.xa1.xm5.nsg13_lv_pmos[ids])
let itail2 = abs(@n.xdut.xa2.xm5.nsg13_lv_pmos[ids])
let iout1  = abs(@n.xdut.xa1.xm7.nsg13_lv_pmos[ids])
let iout2  = abs(@n.xdut.xa2.xm7.nsg13_lv_pmos[ids])
let idut   = abs(i(vdut))
let d1  = v(xdut.out1) - v(in)
let d2  = v(bb) - v(vref)
let wd1 = max(abs(v(xl1v.b1) - v(det)), abs(v(xl1i.b1) - v(det)))
let wd1 = max(wd1, abs(v(xl2v.b1) - v(det)))
let wd1 = max(wd1, abs(v(xl2i.b1) - v(det)))
let wd2 = max(abs(v(xl1v.b2) - v(vref)), abs(v(xl1i.b2) - v(vref)))
let wd2 = max(wd2, abs(v(xl2v.b2) - v(vref)))
let wd2 = max(wd2, abs(v(xl2i.b2) - v(vref)))
echo "op: tail1 $&itail1 tail2 $&itail2 (8u), out1 $&iout1 out2 $&iout2 (10u), pw_bbamp $&idut A (40.1u)"
echo "op: OUT1-IN $&d1 BB-VREF $&d2, loop copies worst $&wd1 $&wd2 V"
let ok = 1
if abs(itail1/8u - 1) > 0.3
  let ok = 0
end
if abs(itail2/8u - 1) > 0.3
  let ok = 0
end
if abs(iout1/10u - 1) > 0.3
  let ok = 0
end
if abs(iout2/10u - 1) > 0.3
  let ok = 0
end
if abs(idut/40.1u - 1) > 0.3
  let ok = 0
end
if abs(d1) > 2m
  let ok = 0
end
if abs(d2) > 2m
  let ok = 0
end
if wd1 > 2m
  let ok = 0
end
if wd2 > 2m
  let ok = 0
end
* the flag must outlive the op plot: keep it as a variable
set opok = 0
if ok = 1
  set opok = 1
end

if $opok = 1
  ac dec 40 1 1g

  * --- loop gains (Tian)
  let tv1 = -v(xl1v.a1) / v(xl1v.b1)
  let ti1 = (1 + i(v.xl1i.vi1)) / (-i(v.xl1i.vi1))
  let t1  = (tv1*ti1 - 1) / (tv1 + ti1 + 2)
  let tv2 = -v(xl2v.a2) / v(xl2v.b2)
  let ti2 = (1 + i(v.xl2i.vi2)) / (-i(v.xl2i.vi2))
  let t2  = (tv2*ti2 - 1) / (tv2 + ti2 + 2)
  let t1db = db(t1)
  let t2db = db(t2)
  let t1ph = 180/pi*cph(t1)
  let t2ph = 180/pi*cph(t2)
  meas ac ugf1 when t1db=0 cross=last
  meas ac ugf2 when t2db=0 cross=last
  meas ac ph1 find t1ph when t1db=0 cross=last
  meas ac ph2 find t2ph when t2db=0 cross=last
  meas ac tdc1 find t1db at=10
  meas ac tdc2 find t2db at=10

  * --- closed loop: stage gains at 500 kHz (in band: above the shelf,
  * below the roll-off), -3 dB bandwidth above it; Rg Cg from the fixtures
  let h1 = v(xdut.out1) / v(in)
  let h2 = v(bb) / v(xdut.p2)
  let h1db = db(h1)
  let h2db = db(h2)
  meas ac g1 find h1db at=500k
  meas ac g2 find h2db at=500k
  let h1r = h1db - g1
  let h2r = h2db - g2
  meas ac bw1 when h1r=-3 fall=last
  meas ac bw2 when h2r=-3 fall=last
  meas ac pk1 max h1db
  meas ac pk2 max h2db
  let y1ph = 180/pi*cph(-i(vt1))
  let y2ph = 180/pi*cph(-i(vt2))
  meas ac fp1 when y1ph=45 fall=1
  meas ac fp2 when y2ph=45 fall=1
  let tau1 = 1/(2*pi*fp1)
  let tau2 = 1/(2*pi*fp2)
  let hc = db(v(xdut.p2) / v(xdut.out1))
  meas ac gc find hc at=500k
  let pm1 = 180 + ph1
  let pm2 = 180 + ph2
  let ugf1m = ugf1/1e6
  let ugf2m = ugf2/1e6
  let bw1m = bw1/1e6
  let bw2m = bw2/1e6
  let tau1u = tau1*1e6
  let tau2u = tau2*1e6
  echo "info: loop gain at 10 Hz $&tdc1 $&tdc2 dB; peak of |H| $&pk1 $&pk2 dB; C_c coupling $&gc dB"
  echo "pm1_deg = $&pm1"
  echo "pm2_deg = $&pm2"
  echo "ugf1_mhz = $&ugf1m"
  echo "ugf2_mhz = $&ugf2m"
  echo "g1_db = $&g1"
  echo "g2_db = $&g2"
  echo "bw1_mhz = $&bw1m"
  echo "bw2_mhz = $&bw2m"
  echo "tau1_us = $&tau1u"
  echo "tau2_us = $&tau2u"
else
  echo "pm: operating point off (see the op lines above): no figures printed"
end
.endc
.end
