burst: the whole receiver on transistors recovers a 4 us OOK burst
*
* A 50 ohm source of available power {pin_dbm} sends a 2.45 GHz carrier,
* on-off keyed with 10 ns envelope edges: idle, a 2 us preamble of chips
* 1010 (carrier on first), then the address bits 1 and 0 (chips 01 10),
* 500 ns a chip, then idle. The chain: pw_xfmr (k = {k}) -> pw_core ->
* StrongARM pw_cmp clocked at 8 MHz (phase {clk_ns}) -> the correlator
* pw_corr, co-simulated in Icarus through d_cosim (tb/pw_corr_cosim.sv,
* compiled here from the committed RTL). The comparator is wired as in
* pw_rx (INP = VREF with 5 pF at the comparator, INN = BB), with {vos_mv}
* in series with INN (design review DR1). pw_rx itself is not used because
* that source must sit inside it.
*
* Prints:
*   bits_ok        decoded bits that are right (first 1, then 0): 0..2
*   nbits          bits the correlator decoded (saturating at 3)
*   worst_on_mv    least (VREF - INN) at the decision samples of on chips
*   worst_off_mv   least (INN - VREF) at the decision samples of off chips
*                  (both positive when the comparator reads right; decision
*                  samples: CLK rising edges 250..495 ns into a chip, by the
*                  transmitted timing; design review DR2)
*   bb_step_mv     the on-off step A of BB before the shelves' droop: BB's
*                  step from idle at 150 and 450 ns into the first on chip,
*                  extended back along the droop to the chip's start (DR12)
*   min_off_run, min_on_run   the shortest run of 0 (1) samples of DOUT
*                  between samples of the other level (DR3: >= 3 at -10 dBm)
* The operating point is checked first (DR6): supply current within 30 %
* of nominal, DET in 0.25..0.45 V, BB - VREF and OUT1 - DET within 2 mV.
* The transient starts from that settled point.

.param pin_dbm = -40
.param vos_mv = 0
.param clk_ns = 0
.param k = 0.8
.param fc = 2.45e9
* open-circuit peak of the 50 ohm source for the available power
.param pdbm = {pin_dbm}
.param vpk = '2*sqrt(2*50*pwr(10, (pdbm - 30)/10))'
* burst start (4 CLK periods: the phase of the first cut), chip length,
* envelope edge
.param tb = 0.5u
.param tc = 500n
.param te = 10n

.include spice/pw_core.spice
* the clock's delay, for the decision samples in .control
.param clkd = {clk_ns}
.csparam clkdel = 'clkd*1n'
* reltol 1e-3: margins within 4 mV of 1e-4 at -40 dBm, at half the time
.option method=gear reltol=1e-3

VDD vdd 0 {vdd}

* --- source: 50 ohm, OOK carrier; chips 1 0 1 0 | 0 1 | 1 0
VENV env 0 PWL(0 0 {tb} 0 {tb+te} 1
+ {tb+1*tc} 1 {tb+1*tc+te} 0
+ {tb+2*tc} 0 {tb+2*tc+te} 1
+ {tb+3*tc} 1 {tb+3*tc+te} 0
+ {tb+5*tc} 0 {tb+5*tc+te} 1
+ {tb+7*tc} 1 {tb+7*tc+te} 0)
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
VCLK clk 0 PULSE(0 {vdd} 'clkd*1n' 100p 100p 62.4n 125n)
VRST rst 0 PWL(0 0 250n 0 251n {vdd})
.model adcb adc_bridge(in_low = {vdd/2} in_high = {vdd/2})
.model dacb dac_bridge(out_low = 0 out_high = 1)
.model corr d_cosim simulation = "ivlng" sim_args = ["pw_corr_cosim.vvp"]
AIN [clk dout rst] [dclk ddout drst] adcb
ACORR [dclk ddout drst] [wake bito bitv sync b0 b1 nb0 nb1 r00 r01 r02 r03 r10 r11 r12 r13 alive] corr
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
tran 40p 5.0u 0 40p
let ok = 1
let idd = -i(vdd)[0]
let det = v(xcore.det)[0]
let bbv = v(bb)[0] - v(vref)[0]
let o1v = v(xcore.out1)[0] - v(xcore.det)[0]
echo "check: idd $&idd A, det $&det V, bb-vref $&bbv V, out1-det $&o1v V"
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
if abs(o1v) > 2m
  let ok = 0
end
if ok = 0
  echo "operating point off: no figure"
  quit 1
end

* (control vectors take names that no node has: a node's name would win)
let nlast = length(time) - 1
let cosim_ok = v(a_alive)[nlast]
if cosim_ok < 0.5
  echo "the co-simulated correlator did not run: no figure"
  quit 1
end
let bit0v = v(a_b0)[nlast]
let bit1v = v(a_b1)[nlast]
let nbit = floor(v(a_nb0)[nlast] + 2 * v(a_nb1)[nlast] + 0.5)
let bits = 0
if nbit >= 1
  if bit0v > 0.5
    let bits = bits + 1
  end
end
if nbit >= 2
  if bit1v < 0.5
    let bits = bits + 1
  end
end
let r0 = floor(v(a_r00)[nlast] + 2*v(a_r01)[nlast] + 4*v(a_r02)[nlast] + 8*v(a_r03)[nlast] + 0.5)
let r1 = floor(v(a_r10)[nlast] + 2*v(a_r11)[nlast] + 4*v(a_r12)[nlast] + 8*v(a_r13)[nlast] + 0.5)
echo "decoded: $&nbit bits, first $&bit0v, second $&bit1v"

* decision levels at CLK rising edges 250..495 ns into each chip
let chips = vector(8)
let chips[0] = 1
let chips[1] = 0
let chips[2] = 1
let chips[3] = 0
let chips[4] = 0
let chips[5] = 1
let chips[6] = 1
let chips[7] = 0
let tb = 0.5e-6
let tcl = 125e-9
let dl = clkdel
let won = 1
let woff = 1
let ci = 0
while ci < 8
  let t0 = tb + ci * 500e-9
  let j = ceil((t0 + 250e-9 - dl) / tcl)
  let ts = dl + j * tcl
  while ts <= t0 + 495e-9
    meas tran vin find v(inn) at=$&ts
    meas tran vrf find v(vref) at=$&ts
    let mrg = vrf - vin
    if chips[ci] = 0
      let mrg = vin - vrf
      if mrg < woff
        let woff = mrg
      end
    else
      if mrg < won
        let won = mrg
      end
    end
    let ts = ts + tcl
  end
  let ci = ci + 1
end
let won = won * 1000
let woff = woff * 1000

* the on-off step A of BB before the droop: the step at 150 and 450 ns into
* the first on chip, extended linearly back to the chip's start (mid-edge)
meas tran bbidle avg v(bb) from=0.2u to=0.45u
meas tran bbs1 find v(bb) at=0.65u
meas tran bbs2 find v(bb) at=0.95u
let s1 = bbidle - bbs1
let s2 = bbidle - bbs2
let astep = (s1 + (s1 - s2) * (150e-9 - 5e-9) / 300e-9) * 1000

echo "bits_ok = $&bits"
echo "nbits = $&nbit"
echo "worst_on_mv = $&won"
echo "worst_off_mv = $&woff"
echo "bb_step_mv = $&astep"
echo "min_off_run = $&r0"
echo "min_on_run = $&r1"
.endc
.end
