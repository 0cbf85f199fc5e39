s11_sweep: match over 2.2 to 2.7 GHz
.param k = 0.8
.param fc = 2.45e9

.include spice/pw_core.spice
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
* operating point, as in the s11 bench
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
* 2.2 to 2.7 GHz, 2 MHz steps
ac lin 251 2.2e9 2.7e9
let zin = v(rfin) / ((v(src) - v(rfin)) / 50)
let g = (zin - 50) / (zin + 50)
let s11db = db(g)
let zr = real(zin)
let zi = imag(zin)
set wr_singlescale
set wr_vecnames
wrdata s11_sweep.txt s11db zr zi
* the s11 row's figure
ac lin 1 2.45e9 2.45e9
let zin1 = v(rfin) / ((v(src) - v(rfin)) / 50)
let g1 = (zin1 - 50) / (zin1 + 50)
let s11db1 = db(g1)
let zr1 = real(zin1)
let zi1 = imag(zin1)
echo "zin_re_ohm = $&zr1"
echo "zin_im_ohm = $&zi1"
echo "s11_db = $&s11db1"
.endc
.end
