cmp: the extracted comparator resolves +-1 mV within t_dout_ns of CLK rising

* two copies, one for each sign of the judged decision. Each decides twice:
* first with the other sign (its latch must hold), then, after INN has
* stepped and settled while CLK stays low, with the judged sign, so OUT
* must change within the window
* the levels from the IP's own bias (its schematic: not drawn in this
* configuration): INP on VREF with pw_rx's 5 pF, as in pw_rx; INN at
* VREF + dv or VREF - dv
.include spice/pw_bias.spice
.param dv = 1m
* rs: stage 2's output at INN (Comparator, input RC)
.param rs = 10k
* CLK: 8 MHz, 1 ns edges (the SDC's clock transition), through a small
* buffer's output resistance; rises at 20 ns, then (one pulse left out
* while INN settles, 4.5 tau of its 50 ns: 2 % of the step left) at 270 ns
.param rclk = 500
* OUT: the correlator's d input and its wire
.param cout = 5f
.include flow/dout_delay.sp
.option method=gear reltol=1e-4

VDD  vdd  0 {vdd}
* INN: +dv (copy p) or -dv (copy n) from VREF for the first decision, the
* other sign from 45 ns, once the first decision has latched
VNP  vnp  inpp PWL(0 {dv} 45n {dv} 46n {-dv})
VNN  vnn  inpn PWL(0 {-dv} 45n {-dv} 46n {dv})
VCK  ck   0 PWL(0 0 20n 0 21n {vdd} 82.5n {vdd} 83.5n 0 270n 0 271n {vdd} 332.5n {vdd} 333.5n 0)

* copy p: OUT 0 then 1; its bias, sinks to VDD, IBC and VCT open
XBP  vdd 0 bdp b1p b2p bcp bvp inpp pw_bias
VLDP vdd bdp 0
VL1P vdd b1p 0
VL2P vdd b2p 0
XCRP inpp 0 cap_cmim w=58u l=58u
RPN  vnp  innp {rs}
RCP  ck   clkp {rclk}
XP   inpp innp clkp outp vdd 0 pw_cmp
COP  outp 0 {cout}
* copy n: OUT 1 then 0
XBN  vdd 0 bdn b1n b2n bcn bvn inpn pw_bias
VLDN vdd bdn 0
VL1N vdd b1n 0
VL2N vdd b2n 0
XCRN inpn 0 cap_cmim w=58u l=58u
RNN  vnn  innn {rs}
RCN  ck   clkn {rclk}
XN   inpn innn clkn outn vdd 0 pw_cmp
CON  outn 0 {cout}

* each latch starts in the state its first decision keeps
.nodeset v(xp.ql)=0 v(xp.qb)={vdd} v(xn.ql)={vdd} v(xn.qb)=0
.ic v(xp.ql)=0 v(xp.qb)={vdd} v(xn.ql)={vdd} v(xn.qb)=0
.csparam vddc = {vdd}
.csparam tdout = {t_dout_ns}

.save v(clkp) v(clkn) v(outp) v(outn) v(xp.gp) v(xp.gn) v(xn.gp) v(xn.gn)
.control
set noaskquit
* 50 ps steps: the times below to 0.05 ns
tran 20p 395n 0 50p
let hv = vddc / 2
* CLK at each copy's pin crossing VDD/2, both decisions
meas tran tp1 when v(clkp)=$&hv rise=1
meas tran tp2 when v(clkp)=$&hv rise=2
meas tran tn1 when v(clkn)=$&hv rise=1
meas tran tn2 when v(clkn)=$&hv rise=2
* in each decision's window (CLK rising + 120 ns), the last instant at
* which OUT is on the wrong side, from CLK rising (0 if never)
let wr = v(outp) gt hv
let a = vecmax(time * wr * (time gt tp1) * (time lt tp1 + 120n)) - tp1
let wr = v(outp) lt hv
let b = vecmax(time * wr * (time gt tp2) * (time lt tp2 + 120n)) - tp2
let wr = v(outn) lt hv
let c = vecmax(time * wr * (time gt tn1) * (time lt tn1 + 120n)) - tn1
let wr = v(outn) gt hv
let d = vecmax(time * wr * (time gt tn2) * (time lt tn2 + 120n)) - tn2
let t_hold_ns = 0
if a gt 0
  let t_hold_ns = a * 1e9
end
if c * 1e9 gt t_hold_ns
  let t_hold_ns = c * 1e9
end
let t_res_p_ns = b * 1e9
let t_res_n_ns = d * 1e9
let t_res_ns = t_hold_ns
if t_res_p_ns gt t_res_ns
  let t_res_ns = t_res_p_ns
end
if t_res_n_ns gt t_res_ns
  let t_res_ns = t_res_n_ns
end
let slack_ns = tdout - t_res_ns
* the pair's inputs at the judged decisions
meas tran gp1 find v(xp.gp) at=$&tp2
meas tran gn1 find v(xp.gn) at=$&tp2
meas tran gp2 find v(xn.gp) at=$&tn2
meas tran gn2 find v(xn.gn) at=$&tn2
let gin_p_mv = (gp1 - gn1) * 1e3
let gin_n_mv = (gp2 - gn2) * 1e3
echo "GP - GN at the judged CLK rising: copy p $&gin_p_mv mV, copy n $&gin_n_mv mV"
echo "t_dout_ns = $&tdout"
echo "t_hold_ns = $&t_hold_ns"
echo "t_res_p_ns = $&t_res_p_ns"
echo "t_res_n_ns = $&t_res_n_ns"
echo "t_res_ns = $&t_res_ns"
echo "slack_ns = $&slack_ns"
.endc
.end
