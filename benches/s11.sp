s11: |S11| of the receiver's match at 2.45 GHz, for coupling k
*
* A 50 ohm port drives the generated transformer pw_xfmr (designed at k = 0.8,
* coil Q 10) at coupling {k}; its secondary carries the core (detector and
* baseband amplifier) biased by pw_bias, as in the receiver. .ac at 2.45 GHz:
*     Z_in = V(rfin) / I(port),  S11 = (Z_in - 50) / (Z_in + 50)
* Prints s11_db (and zin_re_ohm, zin_im_ohm). The operating point is checked
* first (DR6): supply current of core and bias within 30 % of nominal, DET in
* 0.25..0.45 V, BB - VREF within 2 mV; no figure when it is off.
.param k = 0.8
.param fc = 2.45e9

.include spice/pw_core.spice
* undrawn blocks from their files (where they are listed cells, signoff
* keeps its own copies)
.include spice/pw_xfmr.spice
.include spice/pw_bias.spice

VDD vdd 0 {vdd}
VPORT src 0 DC 0 AC 1
RPORT src rfin 50
XT rfin rfp rfn vct pw_xfmr k={k}
XCORE rfp rfn vct bb vref ibd ib1 ib2 vdd 0 pw_core
XBIAS vdd 0 ibd ib1 ib2 ibc vct vref pw_bias
XCVR vref 0 cap_cmim w=58u l=58u

.control
set noaskquit
* nominal supply current of pw_core + pw_bias at tt (det 3.5 + bbamp 41.8 +
* bias 3.2 uA; s11 bench, tt)
let inom = 48.5e-6
op
let ok = 1
let idd = -i(vdd)
let det = v(xcore.det)
let bbv = v(bb) - v(vref)
echo "check: idd $&idd A, det $&det V, bb-vref $&bbv V"
if abs(idd / inom - 1) > 0.3
  let ok = 0
end
if det < 0.25
  let ok = 0
end
if det > 0.45
  let ok = 0
end
if abs(bbv) > 2m
  let ok = 0
end
if ok = 0
  echo "operating point off: no figure"
  quit 1
end
ac lin 1 2.45e9 2.45e9
let zin = v(rfin) / ((v(src) - v(rfin)) / 50)
let g = (zin - 50) / (zin + 50)
let s11db = db(g)
let zr = real(zin)
let zi = imag(zin)
echo "zin_re_ohm = $&zr"
echo "zin_im_ohm = $&zi"
echo "s11_db = $&s11db"
.endc
.end
