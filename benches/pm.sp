pm: stage loop gains (Tian), the extracted core's node capacitances

* run by puffwake.pmbench in the run folder
.include header.spice
.include cells.spice
* loops inside the core: schematic
.include pw_det.spice
.include pw_ota.spice
.include pw_bbamp.spice
* pm_cx: the extracted core's wiring C on the loops' nets (written by the bench)
.include pm_cx.spice

vdd  vdd  0 {vdd}
vclk clk  0 0

* one chain, probes at each OTA output
.subckt pm_chain det vref clk vdd vss av1=0 ai1=0 av2=0 ai2=0 vac=0
xb   vdd vss ibd ib1 ib2 ibc vctb vref pw_bias
xcvr vref vss cap_cmim w=58u l=58u
vac  vct vctb dc 0 ac {vac}
xd   rfp rfn vct det ibd vdd vss pw_det
xa1  det n1  a1  ib1 vdd vss pw_ota
vi1  b1  a1  dc 0 ac {av1}
ii1  vss a1  dc 0 ac {ai1}
xf1  b1  n1  vdd vss pw_bbamp_fb1
xc   b1  p2  vref ib2 vdd vss pw_bbamp_cpl
xa2  p2  n2  a2  ib2 vdd vss pw_ota
vi2  b2  a2  dc 0 ac {av2}
ii2  vss a2  dc 0 ac {ai2}
xf2  b2  n2  vdd vss pw_bbamp_fb2
xk   vref b2 clk kout vdd vss pw_cmp
* extracted C: DET INN1 OUT1 P2 INN2 BB, the OTAs' X D1 CZ TAIL,
* then OUT1 and BB on the probes' OTA side
xcx  det n1 b1 p2 n2 b2 xa1.x xa1.d1 xa1.cz xa1.tail
+    xa2.x xa2.d1 xa2.cz xa2.tail a1 a2 vss pm_cx
.ends pm_chain

* loop gains: four copies, one injection each
xl1v det1v vref1v clk vdd 0 pm_chain av1=1
xl1i det1i vref1i clk vdd 0 pm_chain ai1=1
xl2v det2v vref2v clk vdd 0 pm_chain av2=1
xl2i det2i vref2i clk vdd 0 pm_chain ai2=1
* closed loop: AC on VCT moves DET
xdut det vref clk vdd 0 pm_chain vac=1
* levels for the shelf fixtures
xlev detl vrefl clk vdd 0 pm_chain

* closed loop on the extracted core (cross-check)
xbe  vdd 0 ibde ib1e ib2e ibce vcteb vrefe pw_bias
xcve vrefe 0 cap_cmim w=58u l=58u
vace vcte vcteb dc 0 ac 1
xcore rfpe rfne vcte bbe vrefe ibde ib1e ib2e vdd 0 pw_core
xke  vrefe bbe clk kout_e vdd 0 pw_cmp

* shelf Rg Cg fixtures, OUT on INN
et1  t1x 0 detl 0 1
vt1  t1 t1x dc 0 ac 1
xft1 t1 t1 vdd 0 pw_bbamp_fb1
et2  t2x 0 vrefl 0 1
vt2  t2 t2x dc 0 ac 1
xft2 t2 t2 vdd 0 pw_bbamp_fb2

* KLU: the op with seven extracted bias copies (design notes, Benches)
.option reltol=1e-4 klu

.control
op
* --- operating point (DR6)
let itail1 = abs(@n.xdut.xa1.xm5.nsg13_lv_pmos[ids])
let itail2 = abs(@n.xdut.xa2.xm5.nsg13_lv_pmos[ids])
let iout1  = abs(@n.xdut.xa1.xm7.nsg13_lv_pmos[ids])
let iout2  = abs(@n.xdut.xa2.xm7.nsg13_lv_pmos[ids])
let ib1 = abs(@n.xdut.xa1.xmb.nsg13_lv_pmos[ids])
let ib2 = abs(@n.xdut.xa2.xmb.nsg13_lv_pmos[ids])
let ibd = abs(@n.xdut.xd.xmpd.nsg13_lv_pmos[ids])
let d1  = v(xdut.b1) - v(det)
let d2  = v(xdut.b2) - v(vref)
let detv = v(det)
let wd1 = max(abs(v(xl1v.b1) - v(det1v)), abs(v(xl1i.b1) - v(det1i)))
let wd1 = max(wd1, abs(v(xl2v.b1) - v(det2v)))
let wd1 = max(wd1, abs(v(xl2i.b1) - v(det2i)))
let wd2 = max(abs(v(xl1v.b2) - v(vref1v)), abs(v(xl1i.b2) - v(vref1i)))
let wd2 = max(wd2, abs(v(xl2v.b2) - v(vref2v)))
let wd2 = max(wd2, abs(v(xl2i.b2) - v(vref2i)))
let d1e = v(xcore.out1) - v(xcore.det)
let d2e = v(bbe) - v(vrefe)
echo "op: tail1 $&itail1 tail2 $&itail2 (8u), out1 $&iout1 out2 $&iout2 (10u), IB1 $&ib1 IB2 $&ib2 (1u), IBD $&ibd (0.5u)"
echo "op: DET $&detv V, OUT1-DET $&d1 BB-VREF $&d2, loop copies worst $&wd1 $&wd2 V"
echo "op: extracted core OUT1-DET $&d1e BB-VREF $&d2e V"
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
if abs(ib1/1u - 1) > 0.3
  let ok = 0
end
if abs(ib2/1u - 1) > 0.3
  let ok = 0
end
if abs(ibd/0.5u - 1) > 0.3
  let ok = 0
end
if detv < 0.25
  let ok = 0
end
if detv > 0.45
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
if abs(d1e) > 2m
  let ok = 0
end
if abs(d2e) > 2m
  let ok = 0
end
* flag kept past the op plot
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

  * --- closed loop: gains, bandwidths, Rg Cg
  let h1 = v(xdut.b1) / v(det)
  let h2 = v(xdut.b2) / v(xdut.p2)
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
  * the same on the extracted core
  let h1edb = db(v(xcore.out1) / v(xcore.det))
  let h2edb = db(v(bbe) / v(xcore.p2))
  meas ac g1e find h1edb at=500k
  meas ac g2e find h2edb at=500k
  let h1er = h1edb - g1e
  let h2er = h2edb - g2e
  meas ac bw1e when h1er=-3 fall=last
  meas ac bw2e when h2er=-3 fall=last
  meas ac pk1e max h1edb
  meas ac pk2e max h2edb
  let hc = db(v(xdut.p2) / v(xdut.b1))
  meas ac gc find hc at=500k
  let pm1 = 180 + ph1
  let pm2 = 180 + ph2
  let ugf1m = ugf1/1e6
  let ugf2m = ugf2/1e6
  let bw1m = bw1/1e6
  let bw2m = bw2/1e6
  let bw1em = bw1e/1e6
  let bw2em = bw2e/1e6
  let tau1u = tau1*1e6
  let tau2u = tau2*1e6
  echo "info: loop gain at 10 Hz $&tdc1 $&tdc2 dB; peak of |H| $&pk1 $&pk2 dB; C_c coupling $&gc dB"
  echo "pm pm1_deg $&pm1"
  echo "pm pm2_deg $&pm2"
  echo "pm ugf1_mhz $&ugf1m"
  echo "pm ugf2_mhz $&ugf2m"
  echo "pm g1_db $&g1"
  echo "pm g2_db $&g2"
  echo "pm bw1_mhz $&bw1m"
  echo "pm bw2_mhz $&bw2m"
  echo "pm pk1_db $&pk1"
  echo "pm pk2_db $&pk2"
  echo "pm tau1_us $&tau1u"
  echo "pm tau2_us $&tau2u"
  echo "pm g1_core_db $&g1e"
  echo "pm g2_core_db $&g2e"
  echo "pm bw1_core_mhz $&bw1em"
  echo "pm bw2_core_mhz $&bw2em"
  echo "pm pk1_core_db $&pk1e"
  echo "pm pk2_core_db $&pk2e"
else
  echo "pm: operating point off (see the op lines above): no figures printed"
end
.endc
.end
