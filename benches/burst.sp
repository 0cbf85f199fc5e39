burst: the receiver recovers a 4 us burst

.param pin_dbm = -40
.param vos_mv = 0
.param clk_ns = 0
.param corr_dly_ns = 0
.param k = 0.8
.param fc = 2.45e9
* the time step: a tenth of the carrier's period (40.8 ps at 2.45 GHz)
.param tstep = '0.1/fc'
* open-circuit peak of the 50 ohm source for the available power
.param pdbm = {pin_dbm}
.param vpk = '2*sqrt(2*50*pwr(10, (pdbm - 30)/10))'
* optional strong lead burst, the same chips from tb: on above -100 dBm;
* {gap_us} from its last on chip's end to the burst that is judged
.param lead_dbm = -999
.param gap_us = 10
.param ldbm = {lead_dbm}
.param gapu = {gap_us}
.param lon = 'ldbm > -100 ? 1 : 0'
* the lead's level against the burst's, on the envelope
.param rl = 'pwr(10, (ldbm - pdbm)/20)'
* burst start (4 CLK periods: the phase of the first cut), chip length,
* envelope edge
.param tb = 0.5u
.param tc = 500n
.param te = 10n
* the judged burst's start (tb without a lead), the transient's end
.param tw = 'tb + lon*(7*tc + gapu*1u)'
.param tstop = 'tw + 4.5u'
* the bench's captures open 250 ns before the judged burst (the reset's
* 250 ns of idle before it without a lead)
.param tarm = 'tw - 250n'

.include spice/pw_core.spice
* the clock's delay and the timing, for .control
.param clkd = {clk_ns}
.csparam clkdel = 'clkd*1n'
.csparam tb_s = 'tb'
.csparam tc_s = 'tc'
.csparam te_s = 'te'
.csparam tw_s = 'tw'
.csparam tstop_s = 'tstop'
.csparam tarm_s = 'tarm'
.csparam tstep_s = 'tstep'
.csparam lon_s = 'lon'
.csparam ldbm_s = 'ldbm'
.csparam gap_s = 'gapu*1u'
* reltol 1e-3: margins within 4 mV of 1e-4 at -40 dBm, at half the time;
* KLU: the sparse solver's solution, faster
.option method=gear reltol=1e-3 klu

VDD vdd 0 {vdd}

* --- source: 50 ohm, OOK carrier; chips 1 0 1 0 | 0 1 | 1 0
.if (lon > 0.5)
* the lead burst at {rl} times the amplitude, then the judged burst at tw
VENV env 0 PWL(0 0 {tb} 0 {tb+te} {rl}
+ {tb+1*tc} {rl} {tb+1*tc+te} 0
+ {tb+2*tc} 0 {tb+2*tc+te} {rl}
+ {tb+3*tc} {rl} {tb+3*tc+te} 0
+ {tb+5*tc} 0 {tb+5*tc+te} {rl}
+ {tb+7*tc} {rl} {tb+7*tc+te} 0
+ {tw} 0 {tw+te} 1
+ {tw+1*tc} 1 {tw+1*tc+te} 0
+ {tw+2*tc} 0 {tw+2*tc+te} 1
+ {tw+3*tc} 1 {tw+3*tc+te} 0
+ {tw+5*tc} 0 {tw+5*tc+te} 1
+ {tw+7*tc} 1 {tw+7*tc+te} 0)
.else
VENV env 0 PWL(0 0 {tb} 0 {tb+te} 1
+ {tb+1*tc} 1 {tb+1*tc+te} 0
+ {tb+2*tc} 0 {tb+2*tc+te} 1
+ {tb+3*tc} 1 {tb+3*tc+te} 0
+ {tb+5*tc} 0 {tb+5*tc+te} 1
+ {tb+7*tc} 1 {tb+7*tc+te} 0)
.endif
BSRC src 0 V = {vpk} * v(env) * sin(2*3.14159265358979*{fc}*time)
RSRC src rfin 50
XT rfin rfp rfn vct pw_xfmr k={k}

* --- receiver, wired as pw_rx
XCORE rfp rfn vct bb vref ibd ib1 ib2 vdd 0 pw_core
* the detector's n-well to the substrate, which the extraction leaves out
* (ddnwpsub, 10.6u x 7.9u well: 22 fF at 0.8 V, 29 fF at 0 V)
CWELL xcore.det 0 29f
XBIAS vdd 0 ibd ib1 ib2 ibc vct vref pw_bias
XCVR vref 0 cap_cmim w=58u l=58u
.param vos = {vos_mv}
VOS inn bb 'vos*1m'
XCMP vref inn clk dout vdd 0 pw_cmp
* start the comparator's SR latch from a defined state: without it the
* operating point at ff_hot left QL = QB = 0.66 V, a crowbar of ~60 uA
* that the supply check caught
.nodeset v(xcmp.ql)=0 v(xcmp.qb)={vdd}
.ic v(xcmp.ql)=0 v(xcmp.qb)={vdd}

* --- clock and the co-simulated correlator
* CLK through a small buffer's output resistance (500 ohm, as the comparator row)
VCLK clk0 0 PULSE(0 {vdd} 'clkd*1n' 100p 100p 62.4n 125n)
RCLK clk0 clk 500
* the correlator's clock: CLK delayed by {corr_dly_ns} (DR7)
.param cdly = {corr_dly_ns}
VCLKC clkc 0 PULSE(0 {vdd} '(clkd + cdly)*1n' 100p 100p 62.4n 125n)
VRST rst 0 PWL(0 0 250n 0 251n {vdd})
* opens the bench's captures (bits, runs) in the wrapper; the correlator
* itself runs from the reset on
VARM arm 0 PWL(0 0 {tarm} 0 {tarm+1n} {vdd})
.model adcb adc_bridge(in_low = {vdd/2} in_high = {vdd/2})
.model dacb dac_bridge(out_low = 0 out_high = 1)
.model corr d_cosim simulation = "ivlng" sim_args = ["pw_corr_cosim.vvp"]
AIN [clkc dout rst arm] [dclk ddout drst darm] adcb
ACORR [dclk ddout drst darm] [wake bito bitv sync b0 b1 nb0 nb1 r00 r01 r02 r03 r10 r11 r12 r13 alive] corr
AOUT [wake bito bitv sync b0 b1 nb0 nb1 r00 r01 r02 r03 r10 r11 r12 r13 alive]
+ [a_wake a_bito a_bitv a_sync a_b0 a_b1 a_nb0 a_nb1 a_r00 a_r01 a_r02 a_r03 a_r10 a_r11 a_r12 a_r13 a_alive] dacb

.save v(bb) v(vref) v(inn) v(xcore.det) v(xcore.out1) v(clk) v(dout)
+ v(a_b0) v(a_b1) v(a_nb0) v(a_nb1) v(a_r00) v(a_r01) v(a_r02) v(a_r03)
+ v(a_r10) v(a_r11) v(a_r12) v(a_r13) v(a_alive) v(a_bitv) v(a_sync) i(vdd)

.control
set noaskquit
shell iverilog -g2012 -o pw_corr_cosim.vvp $ROOT/rtl/pw_corr.sv $ROOT/tb/pw_corr_cosim.sv
* nominal supply current at tt: core 45.3 + bias 3.2 uA (s11 bench, tt);
* the comparator draws none at DC
let inom = 48.5e-6
* d_cosim's simulation runs once, so there is one analysis: the transient,
* whose first point is the operating point that the check reads.
let tstp = tstop_s
let tst = tstep_s
tran $&tst $&tstp 0 $&tst
let tcl = 125e-9
let tbn = tb_s * 1e9
let tcn = tc_s * 1e9
let ten = te_s * 1e9
let tcln = tcl * 1e9
let clkns = clkdel * 1e9
let twn = tw_s * 1e9
let tstopn = tstop_s * 1e9
let ldn = ldbm_s
let gapn = gap_s * 1e9
let tarmn = tarm_s * 1e9
* tb_ns: the judged burst; a lead burst adds its level, start, gap and the captures' start
if lon_s > 0.5
  echo "burst: tb_ns $&twn tc_ns $&tcn te_ns $&ten tclk_ns $&tcln clk_ns $&clkns tstop_ns $&tstopn chips 10100110 bits 10 lead_dbm $&ldn lead_tb_ns $&tbn gap_ns $&gapn arm_ns $&tarmn"
else
  echo "burst: tb_ns $&twn tc_ns $&tcn te_ns $&ten tclk_ns $&tcln clk_ns $&clkns tstop_ns $&tstopn chips 10100110 bits 10"
end

* operating point: the first point
let idd = -i(vdd)[0]
let det = v(xcore.det)[0]
let bbv = v(bb)[0] - v(vref)[0]
let o1v = v(xcore.out1)[0] - v(xcore.det)[0]
echo "check: idd $&idd A of $&inom A, det $&det V, bb-vref $&bbv V, out1-det $&o1v V"
* settled point: 1 ns before the last CLK rising edge before the (lead) burst
let tset = clkdel + floor((tb_s - clkdel) / tcl + 1e-6) * tcl - 1e-9
meas tran sbb find v(bb) at=$&tset
meas tran svr find v(vref) at=$&tset
meas tran so1 find v(xcore.out1) at=$&tset
meas tran sdt find v(xcore.det) at=$&tset
let sbv = sbb - svr
let so1v = so1 - sdt
let tsetn = tset * 1e9
echo "settle: at $&tsetn ns, bb-vref $&sbv V, out1-det $&so1v V"

* (control vectors take names that no node has: a node's name would win)
let nlast = length(time) - 1
let cosim_ok = v(a_alive)[nlast]
let bit0v = v(a_b0)[nlast]
let bit1v = v(a_b1)[nlast]
let nbit = floor(v(a_nb0)[nlast] + 2 * v(a_nb1)[nlast] + 0.5)
let r0 = floor(v(a_r00)[nlast] + 2*v(a_r01)[nlast] + 4*v(a_r02)[nlast] + 8*v(a_r03)[nlast] + 0.5)
let r1 = floor(v(a_r10)[nlast] + 2*v(a_r11)[nlast] + 4*v(a_r12)[nlast] + 8*v(a_r13)[nlast] + 0.5)
echo "decoded: $&nbit bits, first $&bit0v, second $&bit1v"
echo "runs: alive $&cosim_ok, off $&r0, on $&r1"

* INN and VREF at every CLK rising edge
let jc = 0
let ts = clkdel
while ts < tstop_s - 1e-12
  meas tran vin find v(inn) at=$&ts
  meas tran vrf find v(vref) at=$&ts
  let tsn = ts * 1e9
  echo "sample: $&tsn $&vin $&vrf"
  let jc = jc + 1
  let ts = clkdel + jc * tcl
end

* BB idle (300 to 50 ns before the judged burst), and at 150 and 450 ns
* into its first on chip
let bbf = tw_s - 300e-9
let bbt = tw_s - 50e-9
let bb1 = tw_s + 150e-9
let bb2 = tw_s + 450e-9
meas tran bbidle avg v(bb) from=$&bbf to=$&bbt
meas tran bbs1 find v(bb) at=$&bb1
meas tran bbs2 find v(bb) at=$&bb2
let bbfn = bbf * 1e9
let bbtn = bbt * 1e9
let bb1n = bb1 * 1e9
let bb2n = bb2 * 1e9
echo "bb: idle $&bbidle V from $&bbfn to $&bbtn ns, $&bbs1 V at $&bb1n ns, $&bbs2 V at $&bb2n ns"

* wave.dat: every ~50th point
let npt = length(time)
let nw = 2500
let wt = vector(nw)
let wbb = vector(nw)
let wvr = vector(nw)
let wdo = vector(nw)
let wck = vector(nw)
let iw = 0
while iw < nw
  let jw = floor(iw * (npt - 1) / (nw - 1))
  let wt[iw] = time[jw]
  let wbb[iw] = v(bb)[jw]
  let wvr[iw] = v(vref)[jw]
  let wdo[iw] = v(dout)[jw]
  let wck[iw] = v(clk)[jw]
  let iw = iw + 1
end
setscale wt
set wr_singlescale
set wr_vecnames
wrdata wave.dat wbb wvr wdo wck
.endc
.end
