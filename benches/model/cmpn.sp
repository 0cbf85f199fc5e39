model cmpn: the comparator's input stage noise in its integration phase
.include header.spice
.include cells.spice

* first run (transient): the integration window T_int and P, Q's mean over it
* second run (op, ac, noise): CLK high, P and Q held at vpq through noiseless
* conductances gl, X and Y held at 0 V (gx), the latch off
.param c0 = 0
.param gl = 0
.param gx = 0
.param vpq = 0.2
.option method=gear reltol=1e-4
.csparam vddc = {vdd}

VDD vdd 0 {vdd}
XBIAS vdd 0 ibd ib1 ib2 ibc vct vref pw_bias
* the bias's loads, as in pw_rx
VLD vdd ibd 0
VL1 vdd ib1 0
VL2 vdd ib2 0
XCVR vref 0 cap_cmim w=58u l=58u
* INN = VREF + vn through 1 kohm (stage 2's output; noiseless, its noise is the chain's)
VN xin vref DC 0 AC 1
GRS xin inn xin inn 1m
XCMP vref inn clk dout vdd 0 pw_cmp
.nodeset v(xcmp.ql)=0 v(xcmp.qb)={vdd}
.ic v(xcmp.ql)=0 v(xcmp.qb)={vdd}
* CLK through a small buffer's output resistance (500 ohm, as the comparator row)
VCLK clk0 0 PULSE({c0} {vdd} 2n 100p 100p 62.4n 125n)
RCLK clk0 clk 500
* bench loads (noiseless): P, Q to vpq; X, Y to 0 V
VPQ vpq 0 {vpq}
GLP xcmp.p vpq xcmp.p vpq {gl}
GLQ xcmp.q vpq xcmp.q vpq {gl}
GLX xcmp.x 0 xcmp.x 0 {gx}
GLY xcmp.y 0 xcmp.y 0 {gx}

.control
set noaskquit
* --- first run: CLK rises at 127 ns, after a full reset; INN = INP
* T_int: CLK at VDD/2 to X and Y's mean at 0.2 V (the NMOS pair's turn-on,
* where regeneration takes over); t0: to their mean leaving 0 at 50 mV
tran 5p 160n 0 5p
let hv = vddc / 2
let xy = (v(xcmp.x) + v(xcmp.y)) / 2
let pq = (v(xcmp.p) + v(xcmp.q)) / 2
meas tran tck when v(clk)=$&hv rise=1 td=100n
meas tran txy when xy=0.2 rise=1 td=100n
meas tran tx0 when xy=0.05 rise=1 td=100n
let tint = txy - tck
let tint0 = tx0 - tck
meas tran vpq0 avg pq from=$&tck to=$&txy
meas tran pqe find pq at=$&txy
echo "check: T_int $&tint s (X, Y leave 0 after $&tint0 s), P and Q average $&vpq0 V and reach $&pqe V"
let bad = 1
let bad = (tint lt 0.2n) or (tint gt 20n) or (tint0 gt tint) or (vpq0 lt 0) or (vpq0 gt vddc)
if bad <> 0
  echo "integration window off: no figure"
  quit 1
end
set vpqs = "$&vpq0"
* --- second run: CLK high, P and Q held at their average, the latch off
alterparam c0 = {vdd}
alterparam gl = 10m
alterparam gx = 1
alterparam vpq = $vpqs
reset
op
* the pair's devices by name, from the netlist (the model bench writes them)
let ip1 = {IP1}
let ip2 = {IP2}
let gm1 = {GM1}
let vt = v(xcmp.tail)
let vp = v(xcmp.p)
let vq = v(xcmp.q)
let vx = v(xcmp.x)
let vy = v(xcmp.y)
let vcb = v(xcmp.clkb)
echo "check: CLKB $&vcb V, tail $&vt V, P $&vp V, Q $&vq V, X $&vx V, Y $&vy V, pair $&ip1 A and $&ip2 A, gm $&gm1 S"
let bad = 1
let bad = (vcb gt 0.05) or (vt gt vddc) or (vt lt vp + 0.3) or (abs(vp - tran1.vpq0) gt 1m) or (abs(vq - tran1.vpq0) gt 1m) or (abs(vx) gt 1m) or (abs(vy) gt 1m) or (abs(ip1) lt 0.5u) or (abs(ip1) gt 20u) or (abs(ip2) lt 0.5u) or (abs(ip2) gt 20u)
if bad <> 0
  echo "operating point off: no figure"
  quit 1
end
* P, Q per volt at the pair's gates
ac dec 50 1k 10g
let hg = v(xcmp.p, xcmp.q) / v(xcmp.gn, xcmp.gp)
* output noise: the whole, the pair, the input RC
noise v(xcmp.p, xcmp.q) vn dec 50 1k 10g 1
setplot noise1
let nf = length(frequency)
let hgm = mag(ac1.hg)
let s_all = onoise_spectrum^2
let s_pair = {S_PAIR}
let s_rc = {S_RC}
let bad = 1
let bad = (length(hgm) ne nf) or (vecmin(s_all - s_pair - s_rc) lt -1e-6 * vecmax(s_all))
if bad <> 0
  echo "noise run off: no figure"
  quit 1
end
echo "cmpn t_int_s $&tran1.tint"
echo "cmpn t_int0_s $&tran1.tint0"
echo "cmpn vpq_v $&tran1.vpq0"
echo "cmpn id_a $&op1.ip1"
echo "cmpn gm_s $&op1.gm1"
* f, |H_g|, and the output densities (V^2/Hz): all, pair, input RC
wrdata cmpn_noise.txt hgm s_all s_pair s_rc
.endc
.end
