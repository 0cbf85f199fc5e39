rx_s11: match of the macro pw_rx at 2.45 GHz
.param k = 0.8
.param fc = 2.45e9

* the transformer outside the IP, from its file
.include spice/pw_xfmr.spice

VDD vdd 0 {vdd}
VPORT src 0 DC 0 AC 1
RPORT src rfin 50
XT rfin rfp rfn vct pw_xfmr k={k}
XRX rfp rfn vct clk dout vdd 0 pw_rx
* CLK: one clock pulse, then low (the comparator in reset)
* CLK through a small buffer's output resistance (500 ohm, as the comparator row)
VCLK clk0 0 PWL(0 0 50n 0 50.1n {vdd} 112.5n {vdd} 112.6n 0)
RCLK clk0 clk 500
* correlator input and wire
COUT dout 0 5f
.option method=gear reltol=1e-4 klu

.control
set noaskquit
* core + bias at tt, the comparator static
let inom = 48.5e-6
* the point, checked after one clock: a latch left at its metastable
* point by the DC solution (seen at ff_hot, QL = QB) resolves on it
tran 0.5n 200n
meas tran iavg avg i(vdd) from=150n to=200n
meas tran vctv avg v(vct) from=150n to=200n
let ok = 1
let idd = -iavg
echo "check: idd $&idd A, vct $&vctv V"
if abs(idd / inom - 1) > 0.3
  let ok = 0
end
* VCT: a fraction of AP - VSG, 12 / 40 / 78 mV at ss_cold / tt / ff_hot
if vctv < 5m
  let ok = 0
end
if vctv > 150m
  let ok = 0
end
if ok = 0
  echo "operating point off: no figure"
  quit 1
end
* the match: small signal at the DC point (the comparator sits behind the
* baseband chain, apart from RFP and RFN)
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
