# puffwake — design notes

Each design failure met while building the IP, with its cause and fix. A
figure names the run that made it ("BENCH, tt" is `signoff sim
signoff/puffwake.toml BENCH --corner tt`).

## Detector (pw_det)

- **Low gain in the first cut.** W 6 um, L 0.3 um gave 2.26 mV at -40 dBm
  (det, tt). The detector's gain goes with the device's I''/I over gm/ID,
  which falls short of the weak-inversion value outside deep weak inversion.
  Fix: gm/ID 28, W 30 um at L 0.2 um: 3.18 mV at -40 dBm (det, tt).
- **Input C above the table's estimate.** At W 40 um the input read 24 fF
  against ~7 fF from the gm/ID table's Cgg/W: the table leaves out overlap
  and fringe capacitance, about 1.15 fF/um per device at L 0.2 um (3.4x the
  table). Fix: W 30 um, 18.6 fF (det, tt). Blocks sized from `cgg_w` must
  add this.
- **VCT could not hold DET in 0.25..0.45 V.** A fixed or PTAT VCT fails
  because the pair's VSG moves from 0.405 V (ss_cold) to 0.195 V (ff_hot) and
  VCT cannot go below 0 V; a replica that set DET = AP starved its sink. Fix:
  VCT = 0.27 x (AP - VSG of a replica): DET 0.404 / 0.349 / 0.292 V at
  ss_cold / tt / ff_hot (det bench at each corner).
- **Resistor lengths written as half the squares** (w used twice) in the
  first pw_det. Fixed before any figure was taken.

- **DET recovered too slowly with the real drive and load (DR3).** Fed
  through pw_xfmr with 10 ns envelope edges, biased by pw_bias and loaded by
  the real stage 1, DET's 10-90 % recovery after a -10 dBm carrier read 54 ns
  at tt and 69 ns at ss_cold on the schematic (det, each corner), 65 to 70 ns
  at ss_hot_lv, fs_cold_lv and fs_hot_lv (det, crossings), against 60 ns;
  the first cut's 29 ns came from ideal 1 ps gate drives and a 50 fF
  stand-in for stage 1. The 0.2 pF filter MIM was most of C at DET, and
  stage 1's input pair, thrown into its clip, adds more than its small-signal
  C. Three attempts (det at ss_cold, schematic, with the well's 29 fF):
  CF 0.1 pF 53.8 ns; CF 50 fF 48.8 ns; no CF 43.7 ns. Fix: no CF; the pair,
  the tail, the well and stage 1 hold the 2f residue (~110 fF against the
  pair's 1/gm, ~37x). Extracted core: 39.4 ns at tt, 49.2 ns at ss_cold
  (det); C at DET 174 fF at 50 MHz with the transformer on the gates (det,
  tt).
- **The extraction leaves out the detector's well.** Magic extracts no
  n-well-to-substrate junction: 22 fF at 0.8 V, 29 fF at 0 V for the 10.6 x
  7.9 um well at DET (the kit's ddnwpsub, tt). The det and burst benches add
  29 fF from DET to ground.

## Bias (pw_bias)

- **Bias currents left the 30 % window at the corners.** The first beta
  multiplier gave -35 % at ss_cold and +57 % at ff_hot (startup bench at
  each corner); the ideal constant-gm law predicts 0.77x to 1.32x, and wider
  core devices did not help. The kit's L 2 um NMOS also copies 1.2 to 1.5
  times high at the consumers' drain voltage. Fix: the sinks copy the sum of
  the PTAT core current and a CTAT VGS/R current (XMC1, XMC2, XRC), weighted
  towards the CTAT share: 0.97..1.09 uA on IB1 over the three corners,
  start_ok = 1 at tt, ss_cold and ff_hot (startup at each corner).
- **73 % of the output noise in 1 MHz was the bias's** (noise, tt:
  sens_dbm -48.93 dBm). The premise that it came through VCT was wrong: a
  device-by-device split showed most of it reaching DET through IBD and the
  detector's tail mirror. Fix: an RC on the tail's gate in pw_det (a PMOS held
  on, 9 Mohm at tt, and 2 pF to VDD), and a pseudo-resistor ahead of VCT's
  2 pF (1.7e8 ohm at tt, pole 480 Hz): sens_dbm -52.34 dBm, the bias 0.3 %
  of the noise (noise, tt). VCT now settles within 1 mV in 0.27..0.97 ms
  from 0 V (scratch 5 ms start-up run at each corner).
- **Pseudo-resistor ratio did not hold** with L 5..30 um devices against an
  L 1 um replica (3 to 14 times the W/L ratio). Fix: one 0.5u x 2u finger for
  the replica and the resistor, the ratio set by the finger count.
- **The replica's current lifted VCT** (+1.3 mV at tt, +2.2 mV at ff_hot at
  8.5 nA). Fix: 2.1 nA, no ratio trim (a trim moved DET -4 mV at ff_hot).
- **The tail filter's gate tunnels.** At l 100 um the PMOS resistor's gate
  leak moved TG by 5 mV at ff_hot; a thick-oxide device sat in weak inversion
  at ss_cold, where the tail's 4 pA gate leak moved TG by 126 mV. Fix: thin
  oxide, l 50 um.
- **The start-up circuit was not shown to be needed.** The startup bench
  started pw_bias only from 0 V on every node, where the supply step leaves
  the PMOS gates 1.2 V below their sources and starts the core whatever the
  start-up does: with MSK's gate at VSS (fault bias_startup_off) copies S
  and R still start in 11.4 and 12.2 us at ss_cold. No fault touched the
  start-up. Fix: a third copy, K, starts from the stuck state (no current,
  PMOS gates at VDD, NMOS gates and SU at VSS, supply up, held by switches
  that open at 0.1 us), and start_ok needs every current of every copy
  within 30 % within 20 us of release and there to 4 ms. 20 us puts the
  currents up long before VCT settles (0.26..0.97 ms from 0 V), so the
  start-up costs the receiver's power-up nothing. Start times from release
  (t_start_s_us / t_start_r_us / t_stuck_us, startup at each corner): tt
  0.12 / 0.67 / 0.11 us, ss_cold 0.11 / 0.82 / 0.11 us, ff_hot 0.14 / 0.62
  / 0.14 us. With the fault (bias_startup_off applied to a copy, startup at each corner): tt
  0.50 / 1.20 / 4.1 us and ff_hot 0.17 / 0.61 / 0.40 us, the core leaving
  the stuck state by its own leakage (MN2 at VGS 0 drops 11 mV on RB at
  ff_hot, 0.56 mV at tt); at ss_cold (10 uV) K is still stuck at 25 us and
  enters the window at 203 us (the long run), so row startup fails there.
  The start-up is what starts a slow, cold part within 20 us. Open: from
  the stuck state VCT starts where leakage left it, at ss_cold 0.10 V
  against its 12 mV point; above VCTF the pseudo-resistor RF saturates at
  I_F, so VCT and DET come within 1 mV only after 4.6 ms (0.78 ms from
  0 V) and DET peaks at 0.48 V at 100 us (scratch 20 ms run of the startup
  bench's circuit, ss_cold); K's vct_v and det_v are not printed there. At
  tt and ff_hot VCT starts below its point and settles as from 0 V.

## OTA and baseband amplifier (pw_ota, pw_bbamp)

- **Stage 2 PM 48 deg with 2.8 dB of peaking** (pm, tt). The 900 k rppd Rf
  carries ~170 fF to the substrate and acts as an RC line. Fix: 34 fF across
  Rf: PM2 82 deg (pm, tt).
- **A diode-pair pseudo-resistor could not hold stage 2's input.** The OTA's
  input gate leaks ~5 pA at tt and ~55 pA at ff_hot; through ~1e11 ohm that is
  a large offset. Fix: an NMOS+PMOS pseudo-resistor biased by 20 nA replica
  diodes from VREF, 15..38 Mohm: the leakage moves stage 2's input by at most
  0.9 mV.
- **Rb C_c below 50 us** with the first Rb (L 6 um: 17 Mohm at tt, 9 Mohm at
  ff_hot). Fix: L 12 um and C_c 4 pF: 61..152 us over the corners.
- **NMOS diode clamps leaked** 70..140 nA at 0.3 V (tt), ~0.5 uA at ff,
  against 0.33 uA in stage 2's Rf. Fix: PMOS diodes with their body at VDD
  (0.4 nA at tt, 9 nA at ff at 0.3 V).
- **Rg Cg at 2.44 us instead of 2.5 us.** cmim is 1.50 fF/um2 plus about
  0.04 fF/um of edge, not a flat 1.516 fF/um2. Fix: Cg resized; the 2..3 us
  window leaves about +-1 % at tt (tau 2.02 us at ff_hot, 2.97 us at
  ss_cold; pm at each corner). Stage 1's Cg is 100 pF, not ~80 pF, to keep
  Rg <= 25 k within the window.
- **GBW 23 MHz with a 0.233 pF Miller capacitor.** Fix: 0.183 pF, 29 MHz.
- **The -10 dBm burst lost its off chips** (burst, tt, pin_dbm = -10:
  bits_ok 0, min_off_run 2, worst_off_mv -87). At -10 dBm DET falls 343 mV,
  to 6 mV above ground: stage 1 clips at 0 V (its clamps cannot hold the loop,
  since INN would have to go below ground), C_c throws stage 2's input 0.32 V
  down and stage 2 clips too. Going into the clip is fast (a large overdrive
  crosses VREF at once); coming out is not: BB crossed VREF 200..244 ns after
  the carrier stopped against 5..51 ns after it started, so each off chip
  read ~300 ns long. A baseband bench (ideal DET chips into pw_bbamp,
  pw_bias and pw_cmp; 11 s a run) measured the attempts:
  1. output stages at three times the current (15 uA): 204..260 ns, no gain
     (the output slew is not the limit);
  2. low-knee clamps across stage 1's Rf (PMOS diodes with their body at the
     source): 198..236 ns;
  3. twice the current throughout the OTA at the same Miller capacitor
     (tail 8 uA, output 10 uA, twice the GBW): 123..141 ns, off chips of
     3 samples (DOUT). Kept: PM 67.7 / 78.0 deg at tt, 66.8 / 68.1 at ff_hot
     (pm at each corner); analog power 58.8 uW (power, tt); sens_dbm -53.2
     (noise, tt). The same current with twice the Miller capacitor (same
     GBW) gave 168..212 ns: the stages' bandwidth sets the recovery.

- **An off chip still read 2 samples at CLK phase 62 ns (finding F1).**
  BB crossed VREF 176 / 163 / 151 ns after the three off chips began and
  fell 17 to 18 ns after an on chip began (burst, tt, -10 dBm, extracted,
  commit de997e5's CI); an off chip keeps 3 of its 4 samples at every CLK
  phase only if the recovery less the fall's delay is within one CLK
  period, 125 ns, and here it was 158 ns. The comparator's 40 ns input RC
  delays both edges alike, so it moves the phase that fails, not whether
  one does. Timeline after the carrier stops (a scratch deck with the
  -10 dBm chips forced at DET through 1 kohm, schematic, tt): DET within
  1.5 mV in ~60 ns; stage 1 then waits ~5 ns and slews for ~40; stage 2
  starts ~25 ns after P2 has returned, then slews. While a stage sits on
  its low rail its X rises from 0.33 to 0.68..0.78 V (both OTAs) and must
  come back through M4 before M6 lets go. Attempts (recovery of the three
  off chips, BB crossing VREF):
  1. IBD 1 uA (the detector's tail 6 uA): DET within 1 mV in 31 ns against
     60; 146 / 134 / 124 ns on the forced deck against 165 / 152 / 142;
     in the burst 156 ns for the first off chip, still 2 samples at 62 ns
     (burst, tt, extracted). Costs 4.2 uW and moves DET's level +24 mV.
  2. An X clamp in each OTA (MQ: an NMOS diode from X to OUT, 0.5u / 0.5u):
     X stays within ~0.56 V; 125 / 114 / 106 ns on the forced deck; in the
     burst 136 / 127 / 118 ns, falls 17 ns: 119 ns, within the period.
     Shortest off run 3 at CLK phases 0, 31, 62 and 94 ns (burst, tt,
     extracted, one run each).
  3. Both: 120 / 110 / 102 ns in the burst, off runs of 3 at all four
     phases (burst, tt, extracted).
  Kept: 2, which costs no current; 1 is held in reserve (another 16 ns of
  margin for 4.2 uW). The row `burst_m10_off_run` now runs at 62 ns.

- **Stage 1's phase margin 59.8 deg at ff_cold_lv** (pm with the loops
  biased by pw_bias and fed from pw_det, crossings; the first cut's pm bench
  used ideal sinks and an ideal 0.35 V input). Attempts at ff_cold_lv / tt
  (pm, schematic networks): Miller C 12u square 64.7 / 69.1 deg (it also
  lowers the GBW that the -10 dBm recovery needs); RZ 30 k 63.5 / 68.4;
  RZ 40 k 67.2 / 72.1; RZ 50 k 70.7 / 75.5. Fix: RZ 40 k (8 units of 0.5u x
  9.75u under CC), a left-half-plane zero near 26 MHz; the slew and the GBW
  are unchanged.

## Comparator (pw_cmp)

- **Kickback on BB made an 18 mV systematic offset.** The StrongARM's gates
  sat straight on stage 2's output, which has little capacitance and loop
  gain below 1 at the kick's speed: 21.5 mV kick at INN against 1.2 mV at
  INP (offset, tt). Fix: the same RC (40 k, 1 pF) on each input inside
  pw_cmp, so the kick is common mode at the decision: 1.72 mV at INN,
  0.83 mV at INP (offset, tt). A 20 ns RC still gave 3.0 mV.
- **Bench note:** in ngspice's .control, `destroy all` deletes vectors made
  after an analysis; the offset deck makes every kept value before its first
  `op`.

## Drawn core (layout/)

- **One MIM may not exceed 5,625 um2** (the kit's MIM.g). Cg of stage 1
  (100.3 pF) and stage 2 (25.1 pF) are arrays of 64.6 um square units
  (6.270 pF each: 1.50 fF/um2 plus 0.04 fF/um of edge) under one TopMetal1
  sheet: m=16 and m=4 in the schematic, within 0.07 % of the single plates,
  Rg Cg 2.468 / 2.470 us. C_c's top plate is now on P2, so its Metal5 plate
  and its substrate C hang on the driven OUT1.
- **Dummies must be shorted to one net.** A dummy with source = drain but
  its gate on another net stays in the extracted netlist and breaks LVS; each
  dummy's gate is tied to its own diffusion's net.
- **Core DRC at the ports.** The core's via stacks on the networks' pins
  overlapped the cells' own stacks (V2, V3, M3 spacing); the networks' ports
  moved to Metal4, so the core adds no cuts there.
- The core is 429.6 x 272.2 um = 116,926 um2 against 150,000 um2 (DR10;
  `make layout`); DRC 0 and LVS match (CI, puffwake_core). Extracted wiring:
  DET 38.8 fF, OUT1 77.4 fF, P2 41.3 fF (`signoff extract`).
- The transformer was re-solved from the extracted core's Z_L at tt,
  710.0 - 3295.8j ohm (det, tt): L1 1.807 nH, L2 256.4 nH (was 1.826 nH,
  259.9 nH on the schematic's 725.5 - 3329.8j).

## The macro pw_rx (layout/pw_rx.py)

- **Floorplan.** The core at the origin; the bias left of it, turned 270
  degrees so that its ports (its top edge) face the core; the comparator
  above the core, INP on its left beside VREF's port, INN on its right
  beside BB's; the 5.05 pF VREF MIM above the bias. The blocks are joined by
  straight wires on named metals: Metal4 along, Metal3 across, one track a
  net at a 2 um pitch in the gap between the bias and the core (7 tracks),
  under the core (5) and over it (4); no router. VDD and VSS are two 3 um
  Metal5 rings, VSS inner; each block's supply reaches its ring by its own
  track; the MIM's bottom plate joins the VSS ring on Metal5.
- **Pins.** RFP and RFN (Metal2) straight down from the core's ports to the
  bottom edge, side by side 5.7 um apart, with VCT (Metal3) beside them;
  CLK and DOUT (Metal3) at the top edge; VDD and VSS are the rings' left
  sides (Metal5).
- **First cut: bias under the core.** With the bias below the core and the
  RF inputs running 145 um past it to the edge, |S11| on the extracted
  macro was -8.4 to -9.9 dB (the Metal2 lines add some 10 fF a side to the
  detector's 18.6 fF input). With the bias beside the core the RF inputs
  are 25 um long and |S11| is -17.2 to -23.4 dB (rx_s11, k 0.75 to 0.85,
  the three corners; the blocks' first cuts). The transformer stays solved
  for the core's own Z_L.
- **Row rx_s11 (benches/rx_s11.sp).** |S11| at 2.45 GHz through pw_xfmr on
  the extracted macro. The DC solution at ff_hot leaves the comparator's SR
  latch at its metastable point (QL = QB, a crowbar of ~60 uA), which no
  nodeset moved (the operating point falls back to gmin stepping); the
  bench therefore checks the supply current and VCT after one CLK pulse, in
  a 200 ns transient, and takes the match from the DC point (the latch sits
  behind the whole baseband chain, apart from RFP and RFN).
- **Abstract.** Magic's `lef write -hide` on the GDS (`make lef`,
  layout/pw_rx_lef.tcl), with each pin's direction and use set first: pins
  on their own metal, obstructions over the rest; the sign-off's lef check
  passes (puffwake_rx).

## Drawn comparator (layout/pw_cmp.py)

- **Floorplan.** 55.52 x 29.52 um = 1,639 um2 against 2,000 um2 (`make
  layout`). The two 1 pF MIMs (25.8 um square, top plate GP/GN, Metal5
  bottom plate VSS) cover everything; the plates are joined over the rows so
  the pair's middle strips see VSS above like the outer ones.
- **Input RC.** 3 x rppd 0.5 x 26.33 um in series at each side (78.99 um).
  INP/INN end below; GP/GN end above. The TopMetal1 plates reach the gates
  with no diffusion in the cell: the kit's antenna deck found 16 Ant.b
  violations. The first fix, a 0.78 um dantenna on each (in the schematic
  too), made every transient deck with the comparator several times slower
  (the model's big deck: 110 s for 108 us with the comparator without the
  diodes, unfinished after 8 min with them, the rest of the netlist the
  same; its 15 min deck time-out tripped in the model bench). Each now has
  an n+ tie instead: the same 0.78 um Activ square with its contacts and no
  diode marker, which the antenna deck counts as a discharge path and the
  extraction keeps as junction C, no device. 0 antenna violations.
- **Rows.** NMOS row below, PMOS row in an ntap ring above, a channel
  between them: one Metal3 track a net; NMOS stubs come up on Metal2, PMOS
  stubs down on Metal2, or on Metal4 where they would meet an NMOS stub.
- **Pair.** One 10-finger PCell, dummy A A B B B B A A dummy, 0.5 x 1 um
  fingers (ng 4 in the schematic), dummies on TAIL. The GP strap runs above
  and the GN strap below, both over all eight fingers; all 11 pair stubs on
  Metal4, so P and Q strips have the same neighbours.
- **Symmetry.** The latch's nets are stacked symmetrically about P-Q (OUT,
  CLK, CLKB, NA, QL, X, P, Q, Y, QB, NB, gap, TAIL), mirrored nets get
  mirrored track spans, Metal4 jumpers are mirrored. 0.1 to 0.2 fF of P/Q
  imbalance is about 1 mV at the input (an input ratio of gm/ID x dV = 0.9
  %/mV equals dC/C on a ~15 fF node): found by averaging mirrored coupling
  capacitances in the extracted netlist; averaging P/Q alone cleared the
  offset. Extracted wiring (fF): P 8.6, Q 8.4, X 15.7, Y 16.2, TAIL 9.3, GP
  18.4, GN 20.1, CLKB 13.4, QL 12.0, QB 14.1; 144.3 fF in all (pex,
  puffwake_cmp, a run at commit b3ad1f4).
- **The tail grew, 0.3u to 0.4u (L 1u).** The wiring roughly doubles P, Q, X
  and Y: the ss_cold decision went from 8.5 ns (schematic) to 21.1 ns, past
  the 20 ns. Attempts (runs of the cmp bench, ideal 0.45 V common
  mode): 0.4u 18.1 to 18.3 ns at ss_cold, 10.1 at tt, 7.8 to 7.9 at ff_hot;
  0.45u passed tt and ss_cold but a sign failed at ff_hot (offset); 0.6u
  failed tt (offset). The tail current (~9 uA) is scaled from the width,
  not measured.
- **Row cmp_resolve (benches/cmp.sp).** Two copies of the extracted cell,
  each with its own pw_bias (from its file) for VREF and pw_rx's 5 pF on
  INP; INN = VREF +- 1 mV through 10 k (stage 2's output). Each copy
  decides twice: first with the other sign (its latch must hold), then,
  after INN has stepped and settled for 4.5 tau (one CLK pulse left out),
  with the judged sign. t_res is the last instant within 120 ns of CLK
  rising (at the pin, VDD/2) at which OUT is wrong; slack_ns = t_dout_ns -
  the worst of the four decisions, row min 0. CLK 8 MHz with 1 ns edges
  through 500 ohm; OUT loaded with 5 fF. On the IP's VREF (`signoff sim
  signoff/puffwake_cmp.toml cmp`, the three corners): t_res 10.16 / 15.86 /
  8.47 ns, slack 9.84 / 4.14 / 11.53 ns at tt / ss_cold / ff_hot; the pair
  sees +1.07 to +1.09 and -0.85 to -0.89 mV at the judged edge (the kick).
  With the ideal 0.45 V common mode of the first cut the slack at ss_cold
  was 1.69 ns.
- **One number for DR20.** t_dout_ns = 20 is kept only in
  flow/dout_delay.sp: the deck `.include`s it, and flow/pw_corr.sdc reads it
  with a Tcl regexp (beside SDC_FILE, then PW_SDC, then its own folder) and
  stops if it is missing. The flow on that SDC (a run of
  `python3 -m puffwake.flowbench`): setup slack 10.64 ns, hold 0.097 ns,
  DRC 0, 27.78 uW, as before.
- **Faults.** cmp_inp_quarter (one of M1's four fingers on GP, three with
  their gate on TAIL, schematic and layout): LVS matches, cmp_resolve fails
  at every corner (slack about -100 ns); in puffwake it aims at
  model_address_tt, model_address at tt alone (50 frames wrong there on the
  patched copy against 0 without it: model, tt, commit b063a1c), since a
  fault reruns its row one corner after another (about 10 min a corner).
  cmp_latch_swap (layout only, the NMOS latch pair's gates
  swapped): LVS refuses it.
- **klib's PCell temp file.** The kit's PCell library writes and removes a
  fixed temp file; two `make layout` at once (a run's fault builds in
  parallel) crashed one with FileNotFoundError. klib gives it a private
  temp folder.
- **Antenna.** 0 violations on the final GDS.

## Drawn bias (layout/pw_bias.py)

- **Floorplan, bottom up.** The rppd unit arrays at a 1.5 um column pitch,
  one dummy on VSS at each end of each array; the two 2 pF MIMs (36.5 um
  square, 1,332 um2 each) over the arrays, their VSS bottom plates shielding
  them; MPQ (0.15u x 60u) and MSU (0.15u x 30u) in an NWell column beside
  them. The NMOS row in a ptap ring: MN1:MN2 as D B B A B B D (one unit per
  PCell, so A is on its own diffusion); MSD, MOR, MSK, MC1, MC2; the sinks
  as 3u/2u units D MOD MO1 MO2 MNO MO2 MO1 MOC D; MNQ x3 and MF1..MF4. The
  PMOS row in an ntap ring: D MP6 MP6 MP3 MP4 MP6 MP6 D (1u/2u units), then
  MPX MPC MPP MPS (single fingers: 0.5, 0.5, 0.33, 0.46 um are no multiple
  of the 1 um unit); MPR as 4 x 4u/0.2u in a well of its own on AP.
- **Routing.** S/D pins leave downwards and gates upwards on Metal2 to
  Metal3 tracks; two sub-channels between rows, one for each row's pins; a
  net in more than one sub-channel, or a port, has a Metal4 spine. The ports
  are on Metal4 at the top edge. Dummies are shorted: VSS for NMOS and
  resistor dummies, VDD for PMOS dummies. The inner nets that the start-up
  bench holds or reads (vgp, vgn, ns, su, cp, ca, cx, vgo, ngr, ap, vcti,
  vctf) are labelled on Metal3, so the extracted netlist keeps their names.
- **Resistor units keep each value.** RB 5 x 60u = 300u; RC 18 x 59.835u =
  1077.03u; R2A + R2 16 x 56.8u = 908.8u (909u, -0.02 %); RT 19 x 59.105u
  = 1123.0u; RBT 7 x 59.285u = 415.0u (0.18 um longer units than RT's, so
  that both totals and the ratio r stay exact). R1 (14.2u) is 4 of R2's
  56.8u units in parallel, written `m=4` in the schematic: netgen merges
  parallel rppd as W 2u, L 56.8u and would not match a single 14.2u.
- **Size and wiring.** 129.3 x 105.1 um = 13,588 um2 against 15,000 um2
  (`make layout`); the rppd arrays are about 60 % of it. Extracted wiring
  806.8 fF (pex, puffwake_bias, a run of signoff run
  signoff/puffwake_bias.toml at commit 9ea8d16).
- **Start on the extracted bias** (row bias_startup, the same run), from 0 V
  / 1 us ramp / stuck state: tt 0.16 / 0.74 / 0.17 us, ss_cold 0.18 / 0.92
  / 0.18 us, ff_hot 0.007 / 0.60 / 0.19 us; on the schematic at tt 0.12 /
  0.67 / 0.12 us.
- **Start-up bench time.** On the extracted bias the bench took 125 s of
  CPU a corner (tt), most of it the 4 ms run's forced 1 us steps and the
  25 us run's 10 ns steps. Those caps are now 10 us and 25 ns: 38 s a
  corner, and the same start times within the step (tt 0.160 / 0.741 us,
  ss_cold 0.181 / 0.921 us, ff_hot 0.006 / 0.599 us; stuck copy 0.180 us at
  tt; `signoff sim signoff/puffwake_bias.toml startup` at the three corners).
- **Faults.** bias_startup_off (the start-up switch's gate on VSS, in the
  schematic and the layout script together): the stuck copy starts at 8.2
  us at tt and 0.60 us at ff_hot, and at ss_cold enters the window only at
  430 us (203 us on the schematic), so row bias_startup fails there.
  bias_k_ratio_slip (layout only, one MN2 unit's drain on VGN): LVS refuses
  it (18 NMOS against 17).
- **Antenna.** The kit's antenna deck finds 0 violations on pw_bias.

## Recorded runs

Run once on the extracted core (`make layout` at commit 9fa0b7a) with the
committed pw_xfmr (re-solved from the extracted core's Z_L); each names its
make target. A run that fails stays in its table.

**DR2** (`make review-dr2`): the burst at -40 dBm at ff_hot, the corner with
the least margin in CI, at four CLK phases and +-20 mV at INN. Margins in mV
at the decision samples (positive: read right); A before the droop.

| CLK phase | INN offset | bits_ok | worst on | worst off | A | shortest off run |
|---|---|---|---|---|---|---|
| 0 ns | -20 mV | 2 | 103.9 | 45.8 | 281.2 | 4 |
| 0 ns | +20 mV | 2 | 63.9 | 85.8 | 281.4 | 4 |
| 31 ns | -20 mV | 2 | 101.3 | 44.2 | 286.2 | 4 |
| 31 ns | +20 mV | 2 | 61.3 | 84.2 | 286.2 | 4 |
| 62 ns | -20 mV | 2 | 98.8 | 42.7 | 289.0 | 3 |
| 62 ns | +20 mV | 2 | 58.8 | 82.7 | 288.8 | 4 |
| 94 ns | -20 mV | 2 | 96.3 | 41.0 | 283.9 | 3 |
| 94 ns | +20 mV | 2 | 56.3 | 81.0 | 284.0 | 4 |

**DR5** (`make review-dr5`): vos_mv over 200 mismatch samples; in this run
all 200 gave a figure at each corner (a later 200-sample run at tt, `make
plot-offset`, gave 198: finding F3). The 50-sample row in CI: -12.22 to
+8.33 mV at tt.

| corner | samples | without figure | mean (mV) | 3 sigma (mV) | mean +- 3 sigma (mV) |
|---|---|---|---|---|---|
| tt | 200 | 0 | -0.78 | 9.76 | -10.54 to 8.98 |
| ss_cold | 200 | 0 | -0.39 | 8.47 | -8.86 to 8.08 |
| ff_hot | 200 | 0 | -1.23 | 12.71 | -13.94 to 11.48 |

The aim (3 sigma <= 14 mV, abs(mean) <= 2 mV) holds at all three.

A second 200-sample run at tt (`make plot-offset`, doc/img/offset_hist.png,
the decks of commit 91fe070) gave 198 of 200 samples with a figure: mean
-0.75 mV, sigma 3.22 mV, mean +- 3 sigma -10.40 to +8.90 mV. Sample 134
stopped on "timestep too small" (node ib2_b) and signoff voided it;
sample 174's operating point was off (BB - VREF 0.559 V) and the deck
printed no figure. Both stay misses (review table, F3); the CI row's 50
samples do not include them.

**DR4** (`make review-dr4`): the nominal part at tt, INP on the real VREF
against an ideal source at VREF's settled level.

| INP from | vos_mv | stage 2's share | comparator's share | kick at INP (mV) |
|---|---|---|---|---|
| the real VREF (5 pF) | -0.81 | 0.07 | -0.88 | 0.82 |
| an ideal source | -0.56 | 0.07 | -0.63 | 0.00 |

The two differ by 0.25 mV (within 2 mV).

**Crossings** (`make cross-bursts`): the burst at -40 dBm at the nine
crossings of puffwake_cross. All decode both bits.

| corner | bits_ok | worst on | worst off | A | shortest off run |
|---|---|---|---|---|---|
| ss_hot_lv | 2 | 143.6 | 63.3 | 297.3 | 3 |
| ff_cold_lv | 2 | 99.9 | 87.6 | 352.2 | 4 |
| ff_hot_lv | 2 | 85.2 | 66.4 | 286.8 | 4 |
| sf_cold_lv | 2 | 129.5 | 84.0 | 374.0 | 4 |
| sf_hot_lv | 2 | 108.7 | 62.3 | 299.0 | 3 |
| fs_cold_lv | 2 | 144.3 | 91.0 | 400.9 | 4 |
| fs_hot_lv | 2 | 118.2 | 66.3 | 296.9 | 3 |
| ff_wcs | 2 | 127.2 | 56.8 | 284.3 | 3 |
| ss_bcs | 2 | 115.1 | 95.1 | 390.6 | 4 |

**Mismatch in the chain** (`make review-chain`, configuration review_chain):
the burst at -40 dBm at ff_hot with mismatch in every device of the chain,
4 fixed samples.

| sample | bits_ok | worst on | worst off | A | shortest off run |
|---|---|---|---|---|---|
| 1 | 2 | 84.4 | 65.7 | 283.1 | 4 |
| 2 | 2 | 85.9 | 63.5 | 280.8 | 4 |
| 3 | 2 | 84.5 | 65.1 | 281.4 | 1 |
| 4 | 2 | 83.6 | 67.4 | 283.8 | 1 |

Sample 2 printed no figure in the first run: the deck's operating-point
check held BB - VREF within 2 mV, and stage 2's own mismatch offset put it
at -2.02 mV (a settled point). With the check on settling (see "Posts, the
operating-point check, DR7") the same sample reads the row above (run with
the burst's post, commit 059332d's deck). The shortest off runs of 1 sample in samples 3 and 4 are
idle chatter before the burst (the run counts the whole transient; at
-40 dBm no row reads it).

**-10 dBm at four CLK phases** (`make review-m10-phase`, tt): finding F1.
Before the correlator's F1 fix (commit fef4a9a's RTL) and after it (this
run of the target; the analog is the same, so the margins are too):

| CLK phase | bits_ok before | bits_ok after | worst on | worst off | shortest off run |
|---|---|---|---|---|---|
| 0 ns | 2 | 2 | 418.3 | 504.3 | 3 |
| 31 ns | 2 | 2 | 417.9 | 656.3 | 3 |
| 62 ns | 0 | 2 | 417.7 | 656.1 | 2 |
| 94 ns | 2 | 2 | 417.6 | 649.3 | 3 |

At 62 ns the first off chip of the preamble read only 2 samples at DOUT:
the stages' recovery from the -10 dBm clip (about 130 ns, see "The -10
dBm burst lost its off chips") ate two of its 4. The former template did
not frame on it; the correlator now ignores an off chip's first two
samples when framing (design notes, "Correlator") and decodes both bits.
With the OTAs' X clamp ("An off chip still read 2 samples at CLK phase 62
ns") the off run is 3 samples at every phase (`make review-m10-phase`'s
four runs, tt, extracted, the clamp's layout):

| CLK phase | bits_ok | worst on | worst off | shortest off run |
|---|---|---|---|---|
| 0 ns | 2 | 395.9 | 609.8 | 3 |
| 31 ns | 2 | 395.7 | 604.1 | 3 |
| 62 ns | 2 | 395.5 | 597.8 | 3 |
| 94 ns | 2 | 395.3 | 592.8 | 3 |

The row `burst_m10_off_run` now runs at 62 ns.

**Model review runs** (`make review-model`, commit b1a7ff8's model with the
bench's parameters at each corner). Frames after random idle gaps of 2 to
6 us at random CLK phases; "frames" counts own frames missed and wakes that
should not be. "Before" is the correlator before the F1 fix (the RTL before
the clock gating, whose cycles are the same); "after" is this commit's
correlator, the cases run again on the same parameters
(`python3 -m puffwake.modelreview build/review/model -j 3 --tr ... --tr62
...`, the target's last step).

| case | corner | passes when | before | after |
|---|---|---|---|---|
| -55..0 dBm sweep, 20 frames a level | tt | curve | 0 frames wrong from -45 to 0 dBm; -50 dBm 10/20, -55 dBm 12/20 | 0 from -45 to 0 dBm; -50 dBm 8/20, -55 dBm 12/20 |
| the same | ss_cold | curve | 0 from -45 to -15 dBm; -10 dBm 1/20, -5 and 0 dBm 2/20 (finding F1); -50 dBm 4/20 | 0 from -45 to 0 dBm; -50 dBm 2/20, -55 dBm 12/20 |
| the same | ff_hot | curve | 0 from -40 to 0 dBm; -45 dBm 1/20, -50 dBm 10/20 | 0 from -45 to 0 dBm; -50 dBm 10/20, -55 dBm 12/20 |
| BER at -45 dBm, 1000 own frames | tt / ss_cold / ff_hot | curve | 0 / 0 / 4 bit errors in 16,000 (2.5e-4 at ff_hot); frames missed 2 / 0 / 210 | the same bit errors; frames missed 1 / 0 / 92 |
| second review, case 2: one-bit-shifted neighbour, 1000 frames, -40 dBm | tt | 0 wakes | 0 wakes | 0 wakes |
| second review, case 3: 2000 frames after random idle, -40 dBm | tt | 0 errors | 0 | 0 |
| DR1: 200 frames after random idle, 10 ms of idle noise | tt | 0 errors, 0 idle wakes | 0, 0 | 0, 0 |
| DR2: 1000 frames at -40 dBm, +20 mV at INN | ff_hot | 0 errors | 0 | 0 |
| DR2: the same, -20 mV | ff_hot | 0 errors | 1 frame missed | 0 |
| DR11: -10 dBm burst against the transistors, CLK phase 0 | tt | edges within 60 ns | 5 edges each, within 1.7 ns | the same (no correlator in it) |
| DR11: the same at CLK phase 62 ns | tt | edges within 60 ns | falling edges within 1 ns; the two rising edges after a carrier comes on one CLK period (125.6 ns) late (listed miss) | the same |

The BER row in CI reads 100 frames right after the -10 dBm frames and gave
3e-3 to 1.3e-2 (model bench at the three corners, before CI); the 1000
frames here, with no strong frames before them, read 0 to 2.5e-4. C_c-Rb's
100 to 170 us time constant is still settling from the strong frames when
the weak ones start: a weak frame right after a strong one is harder.

**Recovery after a strong burst** (`make review-recovery GAP=...`,
transistors, extracted core): a -10 dBm lead burst (chips 1010 0110 from
0.5 us), then the -40 dBm burst GAP us after the lead's last on chip, judged
alone (margins in mV; without the lead, CI of fa310a2: tt 124.8 / 74.7,
ss_cold 179.3 / 85.6, ff_hot 83.9 / 65.8).

| gap | corner | bits_ok | worst on | worst off | A | shortest off run |
|---|---|---|---|---|---|---|
| 5 us | tt | 2 | 199.2 | -13.0 | 355.3 | 1 |
| 5 us | ss_cold | 2 | 81.6 | 184.7 | 490.2 | 4 |
| 5 us | ff_hot | 0 | 139.1 | -42.8 | 259.8 | 4 |
| 8 us | tt | 2 | 147.2 | 6.2 | 325.3 | 3 |
| 8 us | ss_cold | stopped on "timestep too small" at 12 us: no figure | | | | |
| 8 us | ff_hot | stopped on "timestep too small" at 13 us: no figure | | | | |
| 10 us | tt | 2 | 122.9 | 43.6 | 344.6 | 3 |
| 10 us | ss_cold | 2 | 150.8 | 104.4 | 417.7 | 4 |
| 10 us | ff_hot | 2 | 80.9 | 50.8 | 276.3 | 4 |

Why it is slow (scratch decks with the -10 dBm chips forced at DET, tt):
the burst's DC content pulls stage 1's shelf ~20 mV below DET, so OUT1 sits
+178 mV high afterwards and decays with Rg Cg; P2 dips 0.27 to 0.33 V in the
on chips, Rb conducts exponentially and C_c keeps the charge, so P2 sits
+44 mV (tt), +65 (ss_cold), +21 (ff_hot) 20 us later and drains as n U_T
ln(Rb C_c / t); P2's +0.26 V rails BB at VDD for ~2.5 us, then stage 2's shelf
lags P2's tail and BB undershoots to -110 mV (tt) at 9 to 10 us. Attempts to
shorten it (the aim: 5 us, margins within 10 mV of their values without the
lead; not met, open item `recovery-5us`):

1. Low-knee clamps across stage 1's Rf (PMOS diodes, body at source): no
   gain (BB -71 mV against -67 mV at 9 us). Stage 1 rails because DET
   itself falls to ~6 mV, not because of Rf.
2. Stage 1's output held within ~0.16 V (0.115 V) of its idle level by an
   NMOS follower with an ideal gate bias (a feasibility check, not a
   design): BB -45 to -61 mV (-7 to -34 mV) over 9 to 13.5 us, P2 +13 (+6)
   mV at 24 us. The lever that works; it needs a limit that tracks DET's
   idle level over the corners, and is not built.

Lowering Rb cannot help enough: Rb C_c >= 50 us leaves ~20 % at ff_hot,
and the residual goes as ln(Rb C_c / t).

**The recovery searched in the model** (`make review-model-recovery`): 20
pairs a gap, 2 to 16 us in 1 us steps; the shortest gap from which every
longer gap decodes all 20 weak frames.

| strong signal | tt | ss_cold | ff_hot |
|---|---|---|---|
| -10 dBm burst (chips 1010 0110) | 8 us | 6 us | 7 us |
| -10 dBm frame | 11 us | 13 us | 8 us |

The stated recovery after a frame (the rows' gap, REC_NS) is 14 us.

**Model runs on these parameters** (`python3 -m puffwake.modelreview
build/review/model_rec --only ...`, the cases of `make review-model`):
-45 to 0 dBm 0 frames wrong at every corner (20 own frames a level;
-50 dBm 6 / 0 / 19 of 20, -55 dBm 20 of 20); BER at -45 dBm over 1000 frames
0 / 0 / 1.7e-3 (6 frames missed at ff_hot) and over 30,000 bits 0 / 0 /
3.4e-3 (17 of 1875 frames at ff_hot); case 2 0 wakes in 1000 neighbour
frames; case 3 0 of 2000; DR1 0 of 200 and 0 idle wakes in 10 ms; DR2 0 of
1000 at +20 and at -20 mV (ff_hot). DR11's comparison with the transistor
burst was not rerun with this model (the -10 dBm transistor bursts were not
run again): listed item model-dr11-p62 stands from the former model.

**Perturbation** (`make review-model-perturb`): the rows at tt / ss_cold /
ff_hot on each bench's written package and with every real parameter moved
by one part in 10^7: addr_errors 0 / 0 / 0 both times, equal to the bench's;
rec_errors and BER equal too.

## Correlator (pw_corr)

- The second review's cases 2 and 3 (a neighbour's address shifted by one
  bit; idle chatter taking both candidate paths) were met by design, before
  any run: the wake needs a violation right after the 16-bit match, and three
  paths with matches one or two samples apart merged. The `corr` bench shows
  both with planted versions of the RTL (one path; a wake on the 16th bit),
  which failed 25 and 82 frames of the bench (its Icarus run on each patched
  copy, with the F1 fix below), and fail 19 and 83 frames of the bench with
  exact wake counts (its group 6 shifts the random idle's seed).
- **Strong frames lost at some CLK phases (F1).** After a -10 dBm on chip
  the stages leave their clip about 130 ns late, so each falling edge at
  DOUT comes up to 2 samples late (on chips read 6 samples, off chips 2).
  Two parts of the correlator failed on it. The template (<= 2 of 16
  disagreements) saw 4 disagreements at the off chips' first samples and
  did not frame. A live path re-centred its grid on the late falls as well
  as on the rises, drifted a sample late at each, and then decided an off
  chip from its neighbour's samples. Fix (rtl/pw_corr.sv):
  - the template no longer compares an off chip's first two samples, and
    frames at <= 1 disagreement of the 12 it compares;
  - a path re-centres on rising edges only (carrier on), which the clip
    does not delay.

  Three attempts, each the model with the model bench's parameters of CI's
  run of fef4a9a at each corner, 30 frames a level from -55 to 0 dBm after
  3 ms of idle noise, seed 3 (`python3 -m puffwake.modelbench frames
  PARAMS --out DIR frames=30 lo=-55 hi=0 amp=0 seed=3 idle_us=3000`).
  Frames lost from -40 to 0 dBm at tt / ss_cold / ff_hot:

  | correlator | -40 to -15 dBm | -10 dBm | -5 dBm | 0 dBm |
  |---|---|---|---|---|
  | before (16 compared, <= 2) | 0 / 0 / 0 | 0 / 2 / 0 | 0 / 3 / 0 | 0 / 3 / 0 |
  | 1: 12 compared, <= 2 | 0 / 0 / 0 | 0 / 1 / 1 | 1 / 0 / 0 | 0 / 0 / 0 |
  | 2: 12 compared, <= 1 | 0 / 0 / 0 | 0 / 1 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
  | 3: and rises alone move the grid | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |

  Attempt 1 framed two samples early when DOUT idled at 1 before the
  preamble (the masked samples were the ones that told the shift); attempt
  2 framed right but its path drifted on the late falls. With attempt 3,
  60 frames a level from -20 to 0 dBm (seed 5) lost none at any corner; at
  -45 dBm 0 / 0 / 1 of 30 against 0 / 0 / 3 before, and at -50 dBm 13 / 4
  / 14 against 12 / 6 / 14. The model row's own run (12 frames a level,
  seed 1) with the same parameters: 0 frames wrong at every corner (1 at
  ss_cold before); under the fault cmp_inp_quarter 8 / 2 / 8. The `corr`
  bench gained late falls of 150, 200 and 250 ns at four phases after
  each idle kind: the former RTL fails 24 of its 60 frames, this one none.
  On transistors the -10 dBm burst at CLK phase 62 ns now decodes both
  bits (`make review-m10-phase`, "Recorded runs").

## Benches

- **d_cosim runs its Verilog once.** The burst bench first ran `op` and then
  `tran`; the second analysis found "This VVP simulation has already run and
  can not be reused" and ran with no correlator. Fix: one analysis, the
  transient, whose first point is the operating point that the deck checks;
  the wrapper drives a constant 1 that the deck reads, so a correlator that
  did not run gives no figure.
- **A metastable SR latch at ff_hot.** The first whole sign-off run voided
  the ff_hot burst: its operating point left the comparator's NOR latch at
  QL = QB = 0.66 V, a crowbar of ~60 uA that the deck's supply check (109 uA
  against 48.5 uA nominal) caught, so no figure was printed. Fix: .nodeset
  and .ic on the latch's nodes, as the kit notes advise.
- **Control vectors named like nodes.** In the burst deck `let alive = ...`
  and `let b0 = ...` read back the nodes `alive` and `b0` of the d_cosim
  outputs, and a vector `n` used as an index read as a unit suffix. Fix:
  names that no node has (`cosim_ok`, `bit0v`, `nlast`).
- **d_cosim hands vectors over most significant first.** The wrapper's
  `[2:0]` input put the deck's first node (CLK) on bit 2; the correlator ran
  on the reset line as its clock. Fix: ascending ranges (`[0:2]`, `[0:16]`).
- **signoff looks for `{pin_dbm}` in the deck.** A parameter used only
  inside an expression counted as unused. Fix: `.param pdbm = {pin_dbm}`.

- **The -10 dBm burst ran past its time-out** (25 min, twice, on a clean
  clone). Its transient was 6.3 us at 25 ps steps and reltol 1e-4. Now 5.0
  us (a 0.5 us lead-in, 0.5 us after the last chip) at 40 ps and reltol 1e-3:
  at -40 dBm (tt, schematic) 1e-3 gave margins of 121.9 / 70.2 mV against
  120.9 / 74.6 mV at 1e-4, in 285 s against 534 s of wall time; at -10 dBm
  378 s against 787 s, the same figures. On the extracted core: 746 s wall
  (-40 dBm) and 782 s (-10 dBm), 649 and 685 s of CPU, on a machine
  running 12 simulations on 8 cores (burst, tt). The time-out is 30 min, so
  half of it is the 15 min budgeted for the burst transient.
- **A shorter lead-in moved the sampling phase and lost the -10 dBm bits.**
  With the burst at 0.8 us (6.4 CLK periods), the -10 dBm burst at tt gave
  `bits_ok` 0 and `min_off_run` 2 at reltol 1e-4 and 1e-3 alike; with the
  first cut's 1.5 us (12 periods) and reltol 1e-3, both bits (burst, tt,
  schematic). The lead-in is now 0.5 us (4 periods, the first cut's phase).
  The phase dependence itself is a finding (review table, F1;
  `make review-m10-phase`).
- **A coupling C on the wrong side of the probe.** The first cut of the
  extracted C put every C of OUT1 and BB on the probes' OTA side (a1, a2):
  PM1 68.79, PM2 81.70 deg at tt, against 69.29 / 84.87 with the couplings
  to INN1 and INN2 (parallel to Rf, Cf) on the network side (pm, tt, 2ba2609).
  A feedback path beside the probe is not broken, so T missed part of the
  loop. Fix: only an output's couplings to its own OTA's nets sit on the OTA
  side; C to ground reads the same on either side.
- **The pm bench stood ideal sources in for the IP's blocks.** Each loop
  copy now has its own pw_bias (with the 5 pF at VREF) and pw_det, and the
  closed-loop copy is driven by AC on VCT. PM1 fell from 67.7 / 68.5 / 66.8
  to 64.8 / 66.4 / 63.6 deg at tt / ss_cold / ff_hot (pm, schematic
  networks) before RZ went to 40 k.
- **A railed operating point in the pm bench on the extracted bias.** With
  pw_bias extracted in every loop copy (seven copies), the default solver's
  op failed gmin and source stepping at fs_cold_lv and ss_bcs and landed on
  stage 2 at its rail (BB - VREF 0.45 and 0.25 V; no figures; CI of commit
  b063a1c, puffwake_cross). Fix: KLU; then BB - VREF 58 and 116 uV, PM1
  69.5 and 65.0 deg there, and at tt the same figures to the digit (pm1
  69.2962, pm2 84.6043 deg; the deck rerun in copies of that run's folders).
- **The model's comparator deck took 240 s a corner**, the largest of its
  seven decks (the model took 745 s at tt: model, tt, commit b063a1c). With
  KLU it gives the same trip (-0.40625 mV) and decision delays (9.003 /
  9.493 ns) in 103 s; at reltol 1e-3 it moved the trip by 0.125 mV, so
  reltol stays 1e-4. The noise deck (cmpn) keeps the default solver: under
  KLU its noise analysis gave no per-device noise vectors.
- **The det deck took 2 min a corner** at gear and 20 ps, twelve runs in
  CI (puffwake and puffwake_cross: 24.5 min of runs, CI of commit b063a1c).
  Trap at the same 20 ps reads DET's step at -40 dBm as 3.2215 mV against
  gear's 3.1791 (trap at 40 ps 3.2463; every other figure within 0.3 %) in
  80 s against 122 s (det, tt; the deck rerun in copies of that run's
  folder). The deck now uses trap at 20 ps.
- **An offset sample took 34 s**, past the 30 s asked of it: nine
  bisection transients of 170 ns at 0.2 ns steps, 3.3 s each. The trials now
  take steps of up to 0.5 ns (the model's comparator deck uses the same):
  19 s a sample; of samples 1 to 12 at tt, 10 give the same trip and 2 one
  step (0.125 mV) higher (the deck rerun in copies of the folders of offset, tt, CI of
  commit b063a1c).
- **The clock without a source resistance.** The burst, offset, power, macro
  and model decks drove CLK from an ideal source. Under KLU the model's rf
  deck then stopped on 'timestep too small' at a CLK edge (312.5 ns, in its
  -35 dBm run; model, tt, commit af9445b). Fix: CLK through 500 ohm, a small
  buffer's output resistance, as in the comparator's row; the rf deck then
  ran through (model, tt: model_address 0 frames).
- **The offset bench's latch sat between its states at .op** (at ff_hot in
  every sample, at ss_cold in 22 of 51). `.ic` acts in the transients only,
  not in `op`; the comparator's static current is now read at the first
  point of the first transient (latch set by `.ic`) and again in the reset
  phase before the second decision. Then 6 of 6 samples gave a figure at
  ss_cold and at ff_hot (offset, schematic) and 200 of 200 at each corner
  in the DR5 run (extracted); the later `make plot-offset` run at tt gave
  198 of 200 (finding F3: one failed DC point, one 'timestep too small').
- **A check that the extracted core cannot serve was dropped.** The offset
  deck checked BB - INN2 (no current in stage 2's Rf) at its operating
  point; INN2 is not a labelled net of the drawn core, so the check is gone
  and P2 - VREF and BB - VREF remain. Labelling INN1 and INN2 in the core's
  top cell would bring it back; not done yet.
- **The det bench drove ideal gates with 1 ps edges.** It now feeds the
  carrier from the 50 ohm source through pw_xfmr with 10 ns edges into
  pw_core (its real stage 1 on DET), biased by pw_bias, and prints C at DET
  at 50 MHz. One core serves every analysis: Z_L is the admittance across
  RFP-RFN less that of a passive copy of pw_xfmr (the same Z_L as a separate
  core copy to the digit, det at tt). The three-copy bench took 441 s at tt
  in the CI run (load ~13 on 8 cores); the one-copy bench 98 s (det, tt,
  load ~8).

## Model (model/, benches/model/, puffwake/modelbench.py)

The `model` bench runs seven block decks at its corner through signoff's
header and netlist (pw_core extracted, pw_bias, pw_cmp, pw_xfmr from SPICE),
fits the model's parameters, writes them as the package `pw_params.sv` in its
run folder, replays them, and runs the model with rtl/pw_corr.sv in Icarus.

| deck | what it runs | parameters |
|---|---|---|
| lin | .op, .ac from a test current into DET, .noise at BB (1 kHz to 100 MHz) | each stage's G, Rg Cg, closed-loop pole pair (f0, Q; fitted to 10 MHz); C_c-Rb's gain HC and time constant; stage 2's own offset (BB - P2); BB's noise |
| big | DET forced 0.1 V up, 0.1 V and 0.45 V down, 0.3 V up, and P2 likewise, 1 us each through 1 kohm, no carrier | clamps, rails, slew rates |
| cmp | pw_cmp on pw_bias's VREF, INN ramped in three passes (+-400, +-16, +-1 mV) | trip point, decision delay, input RC |
| rf | the carrier through pw_xfmr: -40 dBm at 0.25 us, -10 dBm at 0.85 us, off at 1.05 us (trap, 40 ps); a second transient steps -35, -30, -25, -20 dBm, 200 ns each | the detector's n and the transformer's gain GX from -30 and -20 dBm; DET's floor and recovery slew; the stages' hold on the low rail (NREC); the transistors' A at -40 dBm |
| rec | a -10 dBm burst's on chips (1010 0110) forced at DET through 1 kohm to the rf deck's DET level under the carrier, released in the off chips and after; 16.5 us | each stage's open-loop share BR; the recovery agreement printed |
| rb | P2 forced to VREF + d, d from -1.1 to +1.1 V in 5 mV (.dc) | Rb's I(V) table, its slope g0 at rest, P2's rest VC0 |
| cmpn | a transient for the integration window T_int, then CLK high with P and Q held at their mean over the window, .ac and .noise of v(P, Q) | the comparator's input noise a decision (an estimate) |

**One ordered step.** Each block (transformer, detector, stage 1, coupler,
stage 2, comparator) is a module with one task, `update`, that advances it
by DT = 2.5 ns from its input as that stood after the previous step;
pw_rx_model calls them in chain order from one process, so no block reads an
output written in the same step and the simulator's event order decides
nothing. Every stimulus event of the frame bench falls at 0.3 ns plus whole
half-nanoseconds, never on a step edge (multiples of 1.25 ns) or a CLK edge;
the envelope moves on the step's falling edge; the comparator decides on
CLK rising, which no step's rising edge meets.

**Exact parameters and steady states.** The package is written with each
real as Python's repr, which reads back to the same double (a test reads a
written package back and compares it exactly); per-step factors (1 -
exp(-DT/tau) of the shelves, DET and the comparator's input) are computed
once by the bench, so the model steps with no transcendental function. Each
stage steps its pole pair in the deviation from its target, e = y - u:
[e, y'] <- A [e, y'], so a settled stage stays at its target to the bit
(B = 1 - A11 implicit).

**The railed stage.** The loop is open while the output is within 1 mV of a
rail or its target (after the clamps) lies beyond one; INN then sits on the
feedback, vg + BR (y - vg), and Cg charges from there. BR is 1/G for Rf-Rg
alone and more where a clamp conducts; it is fitted per stage on the rec
deck (the stage driven by the transistors' own input, least squares of its
output over the burst and 12 us of recovery). The low-rail hold starts on
the release of the target from the rail (the target clipped at LO in the
step before, not now) and lasts NREC whole steps, fitted on the rf deck's
release; NREC is fitted with BR = 1/G, then BR, then NREC again.

**The coupler.** P2 - VREF = v obeys C dv/dt = HC C dOUT1/dt - I_rb(v),
with I_rb the rb deck's table (linear between points, the end segments
extended) and C = TAUC g0, so that at rest it is the small-signal fit; the
step is linearly implicit, dv = (HC dOUT1 - DT I/C) / (1 + DT g/C), stable
where Rb conducts hard (below VREF the NMOS of the pair, above it the PMOS
and, past ~0.8 V, P2's junction into the PMOS's well).

**The comparator's noise** is an estimate: ngspice has no periodic noise
analysis, so the pair is held at one point of its integration phase and its
input-referred density integrated over the window, sigma^2 = integral of
S_in(f) |sinc(pi f T_int)|^2 df, with the input RC's own noise; it leaves out
the latch's regeneration and the resets' sampled kT/C, and T_int is this
bench's definition (CLK at VDD/2 to X and Y reaching 0.2 V; the shorter
definition gives 14 to 16 % more). 0.71 / 0.59 / 0.81 mV at tt / ss_cold /
ff_hot, drawn afresh at each decision (seeded).

**Checks the bench makes on itself** (it exits non-zero, no figure):

- *Replay.* The written package drives stage 1, stage 2 and the coupler in
  Icarus (model/pw_replay_tb.sv) on the rf deck's DET, P2 and OUT1 on the
  model's grid; each stage's recovery crossing after the -10 dBm release must
  lie within one step of the fit's (the Python mirror, `stage_run`). It
  prints P2 - VREF 200 ns after the release, transistors against the
  model's coupler on the same OUT1.
- *The rows' counts.* Every level of -40 to -10 dBm in both orders, at least
  50 own frames a level; the recovery pairs; the BER frames.

`python3 -m puffwake.modelbench perturb RUN` reruns a bench run's rows on its
written package as written and with every real parameter and table entry
moved by one part in 10^7 (DT, the step counts and seeds stay), and fails
unless both print the bench's own addr_errors (`make review-model-perturb`).

**The rows.** After 20 us of settling with noise: each level of -40 to -10
dBm in 5 dB steps rising, then falling, 25 own frames and 5 other addresses a
level and order, 2 to 6 us (whole ns) from a frame's last chip to the next
frame; in the falling order each level is entered from a -10 dBm own frame,
with the stated recovery (REC_NS in puffwake/modelbench.py, printed as
rec_gap_us) as the gap where the level falls by more than 10 dB. Then 10
pairs of a -10 dBm frame and a -40 dBm frame at the stated recovery
(`rec_errors`, row `model_recovery`), then 188 own frames at -45 dBm for BER
(3008 bits). A frame is wrong when an own frame wakes the chip other than
once in its window (its chips and 2 us), or another address wakes it;
wakes outside every window count too. `ber_m45` counts the correlator's
decoded bits (bit_o at bit_valid), each put in its bit's slot by time: a
slot with no bit, or the wrong one, is an error, so a missed frame is 16;
`fer_m45` is the share of those frames wrong or missed.

Failures met while building it:


- **The pole pair went unstable.** Stage 1's fitted pair (f0 38 MHz, Q
  0.29) has w0 dt / Q = 2.1 at 2.5 ns, past explicit Euler's limit: OUT1 rang
  and moved 86 mV for a 3.1 mV step. Fix: the pair is stepped exactly
  (matrix exponential over one step, computed by the bench).
- **Icarus read a package constant on a real port as 0.** The comparator's
  INP, bound to VREF from pw_params, read 0 V and DOUT never rose. Fix:
  VREF through a real variable in pw_rx_model.
- **Icarus's $countones gave 10 for a zero vector** (`$countones(x ^ A)`
  with x = A, Icarus 13), so every woken frame counted bit errors. Fix: a
  counting loop; $countones is not used.
- **Gear at 40 ps damps the carrier.** The rf deck first read DET's step at
  -40 dBm as 2.39 mV and A as 274 mV at tt; the det deck at 40 ps and gear
  read 2.40 mV against 3.18 mV at 20 ps and 3.19 mV at 10 ps. Trap at 40 ps
  reads 3.12 mV (det deck, tt). Fix: the rf deck uses trap at 40 ps: 3.11 mV,
  A 355 mV against the burst's 358 mV at tt (the burst keeps gear; its A
  agrees).
- **The rf deck's settling check read the comparator's kick** (BB moved
  2.7 mV between 10 ns and the mean of 50 to 140 ns at ff_hot). Fix: BB's
  mean over the same phase of two CLK cycles.
- **The cmp deck's +-4 mV ramp could not find a faulty trip** (the planted
  fault's 113 mV). Fix: three passes of 64 decisions at +-400, +-16 and
  +-1 mV about the last trip.
- **Stage 2's pole-pair fit to 30 MHz missed its 1 dB of peaking** (0.71 dB
  rms residue, tt). Fix: fit to 10 MHz, the chain's band: 0.17 dB.
- **The model came out of the -10 dBm clip about 85 ns early.** With the
  shelf charging from the input while the output sat on its rail, OUT1
  overshot to the clamp (0.9 V) and DOUT fell one CLK period (126 ns) before
  the transistors' (DR11, tt). On transistors a railed OTA opens the loop, so
  Cg charges from the Rf-Rg divider and keeps its charge, and the OTA leaves
  its rail some tens of ns after its input returns. Fix: a railed stage
  charges Cg from the divider, and holds for TREC after its target leaves
  the rail; TREC is fitted per stage from the big deck's 0.45 V episode
  (40 to 47 ns for stage 1, 27 to 30 ns for stage 2 over the corners).
  DOUT's edges at -10 dBm then agree within 1.7 ns (DR11, tt, phase 0).
- **The first circuit fault moved a figure but failed no row.** pw_bias's
  OTA mirrors at half width moved amp_err_pct from 0.1-3.6 % to 7.8-9.6 %
  and left every frame decoded (model, three corners). The fault in the
  configuration is the comparator's INP device at a quarter width: trip
  113 mV at ff_hot, 8 / 3 / 8 frames wrong or missed at tt / ss_cold /
  ff_hot; amp_err_pct unchanged (0.14 / 0.25 / 3.5 %), as a comparator
  fault should leave it.

- **The model's verdict depended on the machine.** A clean clone read
  model_address 1 at ff_hot (1 of 12 frames at -15 dBm) where another
  machine read 0. Causes: every block updated on the same step edge and read
  its neighbour's output, so the order was the simulator's; the low-rail
  hold started on `yn > y`, which rounding decided while an output sat on
  its rail (A11 + B1 - 1 was -3e-10 as written and 0 in the fit); the
  parameters were written to 9 digits, so the written hold replayed 167 ns
  late at ff_hot. Fix: one ordered step, stimulus off every edge, the
  deviation form, the hold counted in steps from the target's release,
  parameters at full precision; the bench replays its package and the
  perturbation target reruns the rows (above).
- **The coupler was linear.** Rb is a MOS pair; one RC fitted at rest gave
  P2 - VREF 200 ns after the rf deck's -10 dBm carrier 37.6 / 40.9 / 32.1 mV
  against the transistors' 49.9 / 59.3 / 37.7 mV (tt / ss_cold / ff_hot).
  Fix: C_c charges through the swept I(V): 60.3 / 82.3 / 41.5 mV against
  50.5 / 60.0 / 37.7 mV (model bench, before CI); the model errs high, and
  so on the side of a longer recovery.
- **Stage 1 came back from a strong burst twice as high as the
  transistors.** On the rec deck at tt, OUT1 5 us into the recovery read
  +342 mV over rest against +181 mV. The model kept the loop closed until
  the output was within 1 mV of its rail; the overdamped pole pair (Q 0.2)
  took ~100 ns to get there, and all that time Cg charged from INN = DET (11
  of the 16 mV that Cg moved in a 0.5 us chip). On transistors the OTA
  saturates as soon as the target lies beyond the rail. Fix: the loop is
  open while the target is beyond a rail too: +183 mV against +181 mV, and
  within 2 mV through 12 us.
- **Stage 2 stayed on its high rail about 0.5 us too long** and undershot
  less after it (driven by the transistors' own P2: 736 against 527 mV at
  7 us, -24 against -93 mV at 10 us, tt). Tried: the measured clamps bound
  OUT - INN while the loop is open. Stage 1 then came back at +371 mV (its
  VCLN1 of -0.238 V is the low rail seen from a forced DET, not a clamp's
  knee), so it was dropped. Fix: INN's share of the output's excursion, BR,
  fitted per stage on the rec deck: stage 1 0.0998 / 0.1008 / 0.0999 (1/G
  is 0.1008: Rf-Rg alone), stage 2 0.183 / 0.123 / 0.068 (tt / ss_cold /
  ff_hot); stage 2 then leaves the rail within ~0.2 us and follows within
  ~10 mV from 7 us on (rms over the whole burst and recovery 58 mV,
  dominated by the rail-to-rail edges).
- **A frame cost 0.76 s of Icarus time** (184 frames in 140 s at tt): the
  detector's 60-term series ran at every step, and each step called $exp.
  Fix: the law only when the envelope moves, per-step factors from the
  bench, static tasks: about 0.2 s a frame.

- **The planted comparator fault gave no figure** (CI of 11837d4: faults
  4 of 5, `cmp_inp_quarter` "no item went from pass to fail": every model
  run exited 2). The cmpn deck's bias check asked the pair's two currents to
  agree within 1 %, which tests the comparator's symmetry, not the deck's
  bias point: with P and Q held equal, a quarter-width input device draws
  0.96 against 3.36 uA. Then the noise reader asked the pair's gain to be
  flat within 2 % below 1 MHz; the faulty pair's moves about 2 % about its
  median (1.91 to 1.84). Fix: the deck checks each current's range (0.5 to
  20 uA), and the reader allows 5 % (sigma goes as 1/g0, so 5 % of sigma,
  inside the estimate's own 14 to 16 % spread); the nominal part reads the
  same (0.705 mV at tt), the faulty one 0.83 mV.

## Correlator flow (flow/, puffwake/flowbench.py)

- SDC: CLK 125 ns, uncertainty 0.5 ns (setup) and 0.1 ns (hold), derate
  -early 0.95 -late 1.05. DOUT (`d`) has its input delay from CLK rising
  (DR7): -max 20 ns, -min 2 ns, from a scratch run of pw_cmp (10.45 ns at
  ss, 1.08 V, 85 C; 2.27 ns at ff, 1.32 V, -20 C). rst_n 0 to 50 ns after
  CLK rises (no synchroniser inside; the integrator meets it); addr is a
  strap (false path).
- Die 169.5 x 169.5 um, 101 flip-flops and 7 clock gates (after the gating below; 192.9 um and 132 flip-flops before). Slack per corner from
  `report_checks -scenes` (OpenROAD 26Q2 has no corner option on
  report_worst_slack).
- HOLD_SLACK_MARGIN 0.2 stopped CTS at the buffer limit (RSZ-0060); 0.1
  inserted 41 hold buffers (75 after the gating). CTS_BUF_DISTANCE 100 left the root at fanout 16
  (limit 8); 50 fixes it. The default clock buffers drew 53 of 134 uW;
  CTS_BUF_LIST sg13g2_buf_2 gives 98.6 uW at the same slack.
- DRC: routing DRC 0 and the kit's KLayout deck (main and extra rules, one
  thread, 106 s) 0 markers.
- Power (power_logic) is the average logic power over a stated traffic,
  the corr bench's power window: 64 own-address frames, one every 27 us
  (5 us of idle, the 19 us frame: 2 us preamble, 16 bits, a bit time with
  the carrier off; 3 us of idle for the wake), so 8 us of idle between
  frames, 1728 us in all. Idle is seeded random samples, the comparator
  chattering on noise and offset (the busiest idle; a part that idles at a
  steady level toggles less). The window is stated once,
  tb/pw_corr_window.svh: the bench's stimulus sends it and the flow bench
  checks against it. The routed netlist runs the corr bench in Icarus with
  the kit's cell models; the bench raises `power_window` over the group,
  and flow/vcd_window.v dumps the cells' pins and the marker from its rise
  to its fall, so the VCD's first and last time stamps are the window's
  edges; OpenROAD (read_vcd, report_power, typical Liberty, 1.2 V) takes
  the activity over those two stamps (read_vcd divides by last less first;
  its clock-period check warns if CLK's period in the VCD is 10 % off the
  SDC's, and gave no warning). The flow bench gives no figure unless
  the window holds the stated own frames and no other, one wake each, spans
  64 x 27 us to the ps, the VCD's stamps are the marker's edges, OpenROAD's
  power log has no warning and the routed
  netlist failed no bench frame before the window or in it.
- Figures: 98.6 uW before the gating (registers 64.2, clock 26.8, logic
  7.6), 29.8 uW after (registers 17.9, logic 6.1, clock 5.9; scratch run
  build/gate_w/run9), both over 64 own frames after 17 to 39 samples of
  random idle (1.64 ms). Over the stated window: 27.78 uW (sequential
  17.53, clock 5.60, combinational 4.65), setup 10.64 ns, hold 0.097 ns,
  DRC 0 (`signoff sim signoff/puffwake.toml flow --out build/h_corr/flow`,
  commit aa65ab7).
  Zero-delay simulation: glitches are not counted.
- **The power window drifted.** The VCD opened at the bench's 134th wake
  and closed 64 wakes later, counts that held while groups 1 to 5 gave 124
  wakes. The F1 fix's late falls (150 to 250 ns) added 36 own frames to
  group 3, so the window opened inside group 3 and took in group 4: 468
  frames, 404 of them the neighbour's shifted address, about 12 ms, where
  these notes stated 64 own frames; CI's 27.65 uW (run of fa310a2) is that
  traffic's figure. Nothing checked the window's contents. Fix: the window
  is a group of its own, stated in one file and marked by the bench; the
  flow bench checks frames by kind, wakes and span against the statement.
- **The VCD test cases were not in the repository.** The project's
  .gitignore drops `*.vcd` (no waveforms are committed), so the seven
  small hand-cut VCDs of tests/cases/flow stayed behind in the worktree
  where they were written, and ten flow-bench tests failed on the merged
  tree (pytest). Fix: .gitignore keeps `tests/cases/**/*.vcd`, the cases
  are committed.

## Correlator power (clock gating)

The first routed correlator drew 98.6 uW, so with the analog 58.8 uW the
total was 157 uW against the 100 uW goal: ~40 fJ a flip-flop a cycle of
clock-pin energy in the typical Liberty, 132 flip-flops at 8 MHz.

- The correlator samples on clk_n = ~CLK (one inverter; flops on its rising
  edge, the same cycles as CLK falling), so the library's positive-edge
  AND-type gate sg13g2_lgcp_1 can gate it. The cell is dont_use in the kit's
  Liberty and the ORFS platform (an integrated clock gate, kept out of
  mapping and resizing); pw_corr_cg instantiates it by name under
  `ifdef SYNTHESIS`, a latch and AND in simulation.
- Gates, all open in reset: per path, the Manchester flops at a chip's end
  and the address window at a start or a bit; the output registers on a
  bit, hand-over, wake or start. The chip grid and the window stay on clk_n.
- Cuts: a chip's three samples are the window's taps (9 flops), `young` a
  2-bit record of starts (6 flops), the bit count a marker bit in sh and a
  full flag (12 flops), ph binary (6 flops): 132 flip-flops -> 101 and 7
  gates.
- CTS (flow/cts_nets.tcl): no latency-balancing buffers, CLK's inverter
  kept single, trees only on clk_n and gated clocks of more than 8 sinks.
- Attempts (scratch runs, build/gate_w): per-path gating alone 49.2 uW;
  with the window taps and gated outputs 37.8; without insertion delay
  35.0; with the start record 32.9; bit marker 32.3; CTS roots 31.9; one
  clock inverter 29.8; the window in two half-rate halves 30.1 (dropped).
- Function: corr bench 0 failures, reset_unknown 0; a lockstep bench against
  the former RTL (1.1 M checks, 1508 wakes) 0 mismatches on the RTL and on
  the routed netlist; the corr faults still failed the bench then (75, 17,
  reset_unknown 1; the bench with exact wake counts: 83, 19).
- The power figures above are over different traffic: 98.6 and 29.8 uW over
  64 own frames after random idle (1.64 ms); CI's 27.65 uW over a drifted
  window of 468 frames, 404 of them neighbour frames; 27.78 uW over the
  stated window ("Correlator flow"). With the gating the figure holds for
  its traffic only; longer idle or a steady idle level was not run.

## Posts, the operating-point check, DR7

- The burst and offset decks write raw lines (INN and VREF at every CLK
  rising edge, BB's step points, the operating and settled points, the RTL's
  captures; each bisection trial); puffwake/burstpost.py and
  puffwake/offsetpost.py compute the figures, tested, and print none when
  their input is missing, short or not a consistent bisection. The figures
  did not change (burst, tt, -40 dBm: 2 bits, worst on 124.816, off 74.721,
  A 357.882 mV; offset, tt: -0.8125 mV, 9.1875 mV at vt2 = 10 mV).
- The burst's operating-point check now judges settling: BB - VREF and
  OUT1 - DET move <= 2 mV from t = 0 to 1 ns before the last CLK rising edge
  before the burst (and stay within 30 mV). review_chain's sample 2 (BB -
  VREF -2.02 mV, settled) now reads 2 bits, worst on 85.9, off 63.5, A
  280.8 mV.
- DR7 (`make review-dr7`): the correlator's clock alone delayed 0, 0.5 and
  2 ns (corr_dly_ns; the co-simulation at 1 ps, since at 1 ns d_cosim
  rounded the delay away) gives one sample stream at tt, -40 dBm:
  11111110000111100000000111111110000000 (38 samples), 2 bits in all three.

## Run time

Measured in the CI run of commit c0374a4 on a clean clone with an empty
HOME (`time bash .ci/run`, 8 cores, nothing else on the machine): **41.7
min wall, 185.5 CPU-min** (user; sys 2.0 min), exit 0, the six
configurations SIGNOFF PASS. Both are over the budget of 40 min wall and
180 CPU-min (open item `ci-budget`); on a 2-core machine the CPU time
alone is about 93 min, within its 120 min. The run of commit b063a1c (the
same circuits before the cuts below; stopped in its faults) had put 212
CPU-min into its runs alone.

The CI run of commit 5b3d374 ran the same circuits and decks; between the
two, only the layout scripts' shared end and the documents changed. It
took 46.8 min wall and 214.4 CPU-min, exit 0, the six configurations
SIGNOFF PASS. Its bursts took 112.1 min of runs against 92.7, and its
model runs 34.0 min against 27.8. The machine's own speed therefore moves
these figures by about 15 %, more than the margin that the cuts below
leave. In that run every burst took more than half its 30 min time-out:
909 to 1024 s, the longest at tt, -10 dBm, CLK 62 ns (open item
`burst-time`).

Where it goes: pytest, the antenna deck and the CDL about 1 min;
puffwake_core, puffwake_cmp, puffwake_bias and puffwake_rx 2.1 min
together (DRC 5 to 8 s, LVS and extraction 1 to 3 s each); puffwake_cross
2.8 min; puffwake 36.8 min, its spec 1628 s and its faults 582 s. In
that run the spec ran eight jobs at a time, started in the order of its
rows (its runs' start times show it), so the two DR1 bursts and the DR3
burst (project rows, after the specification's) started only when the
first four bursts ended: two burst lengths, about 27 min. A fault reruns
its row with one job (its command line has -j 1); the comparator fault's
model run at tt (574 s) is the faults' length.

Run time by bench in that run, the sum of its runs (their first to last
write, which on this single-threaded work is about their CPU time) and
the longest run, against its time-out (30 min unless set):

| configuration | bench | runs | sum | longest run | time-out | within half? |
|---|---|---|---|---|---|---|
| puffwake | burst | 7 | 92.7 min | 844 s (tt, -10 dBm, CLK 62 ns) | 1800 s | yes (900 s) |
| puffwake | model | 3 | 27.8 min | 561 s (ss_cold) | 1200 s | yes |
| puffwake | offset | 51 | 18.5 min | 28 s (one sample) | 1800 s | yes |
| puffwake | det | 3 | 4.2 min | 88 s (ss_cold) | 1800 s | yes |
| puffwake | noise | 1 | 3.4 min | 205 s | 1800 s | yes |
| puffwake | flow | 1 | 2.9 min | 171 s | 1800 s | yes |
| puffwake | power | 1 | 1.3 min | 80 s | 1800 s | yes |
| puffwake | corr, pm, s11, startup | 1, 3, 9, 3 | 1.6 min | 32 s (corr) | 1800 s | yes |
| puffwake, faults | model (cmp_inp_quarter, tt) | 1 | 9.6 min | 574 s | 1200 s | yes |
| puffwake, faults | corr (five faults), pm (ota_miller_tenth) | 5, 3 | 3.6 min | 37 s | 1800 s | yes |
| puffwake_cross | det | 9 | 12.4 min | 85 s (ff_cold_lv) | 1800 s | yes |
| puffwake_cross | offset, pm, startup | 9 each | 4.9 min | 22 s | 1800 s | yes |
| puffwake_cmp | cmp | 3 | 0.6 min | 14 s | 1800 s | yes |
| puffwake_rx | rx_s11 | 9 | 0.6 min | 6 s | 1800 s | yes |
| puffwake_core, puffwake_bias | s11, startup | 9, 3 | 0.6 min | 7 s | 1800 s | yes |

The cuts since the run of commit b063a1c (each in "Benches"): the
model's comparator deck on KLU (240 to 103 s a corner), the offset's
trials at up to 0.5 ns (34 to 19 s a sample), the det deck on trap (122 to
80 s a corner), and the comparator fault on model_address at tt alone
(three model runs to one).

What is left: the burst is half of the CPU time. Its step is a tenth of
the carrier's period (tstep = 0.1/fc, 40.8 ps at 2.45 GHz), so a 915 MHz
burst will cost about 0.37 of it. The correlator's place in the deck
costs time: with the XSPICE bridges in the deck, the steps while the
carrier is on fall to about 15 ps in place of 40.8 ps (0.6 us of the tt
-40 dBm burst: 18,957 points against 15,139 without the correlator, 58 s
against 40 s; with the ADC bridge alone 18,952 points, and with CLK in
place of DOUT at its input 18,957; the deck rerun in copies of that run's
folder).
Running the correlator after the transient on DOUT's samples at CLK's
rising edges (the same samples that d_cosim reads) should remove them
(not measured): the next lever, not yet built.

## Sizing notes by block

Ports, methods and derivations that stood in the headers and comments of the
cells, benches, layout scripts and tools, moved here by the style pass; the
files keep a title and short labels. Each figure keeps the source it had
there (some named none); none was run again for this section. "tt table" is
data/gmid/sg13_lv_tt.csv (|VDS| 0.6 V, VSB 0, `make gmid`).

### pw_det (spice/pw_det.spice)

Ports: RFP, RFN the transformer's secondary; VCT its centre tap, the gates'
DC level (from pw_bias); DET the output, DET = VCT + VSG, falling with the
carrier; IBD, out of which pw_bias sinks 0.5 uA through the diode MPD; VDD,
VSS.

- **Square law.** A PMOS pair in its own n-well, body at DET (DR9), drains
  at VSS, sources joined at DET and fed by a 3 uA tail. In weak inversion
  with the body at the source, I = I_s exp(VSG / (n UT)); a differential
  peak v_p (each gate +-v_p/2) raises the pair's mean current by the Bessel
  factor I0(v_p / (2 n UT)) ~ 1 + v_p^2 / (16 n^2 UT^2), so at a fixed tail
  DET falls by dV_DET = n UT ln I0(.) ~ v_p^2 / (16 n UT). For a real
  device dV_DET = v_p^2 (I''/I) / (16 gm/ID); (I''/I)/(gm/ID) equals gm/ID
  only for an ideal exponential.
- **Pair, W 30u L 0.2u.** (I''/I)/(gm/ID) from the tt table at L 0.2u:
  21.8 at W 6u (0.25 A/m, gm/ID 25), 27.5 at W 30u (0.05 A/m, gm/ID 28.2),
  28.4 at W 72u: deep weak inversion, gm/ID 28, W 30u for 1.5 uA each. The
  width is capped by the input C: the kit's overlap and fringe C, which
  `cgg_w` leaves out, is ~1.15 fF/um a device at L 0.2u (.ac), ~0.57 fF/um
  differential; W 30u gives ~17 fF, ~18 fF with R_p's ~1 fF, <= 20 fF, and
  Q_L = w C R_p ~4.4 (>= 2.35 for a root at k 0.75). L 0.2u: the channel's
  diffusion time L^2 / (2 mu UT) ~0.08 ns stays below the carrier period and
  Cgg/W stays small; at L 0.13u the best gm/ID is 26.9 (tt) and 21.8 (ff)
  against 28.8 and 23.5 at L 0.2u.
- **Drawing.** ng=6 (5u fingers) each, one diffusion of 12 fingers A B B A
  ... with a dummy at each end; the 6 drain strips (0.38u x 5u) are shared
  by MP1 and MP2, and the drain junction (p+ to the well at DET) loads DET.
  as/ad/ps/pd as extracted (pd counts the gate edges, as the kit's default).
- **Tail mirror.** MPD carries IBD 0.5 uA; MPT, 6 units, puts 3 uA into DET.
  gm/ID ~11 at L 2u (tt table: 0.68 A/m at gm/ID 10, W 0.74u; W 1u a unit)
  for the ratio; L 2u for gm/gds ~230; VSG ~0.5 V leaves VDD - VSG - DET
  >= 0.2 V at 1.08 V.
- **Tail gate filter RTG-CTG.** The reference's noise (pw_bias's core and
  IBD sink, and MPD) reached DET as 6x its current noise into the pair's
  1/gm: 72 % of the output noise in 1 MHz (noise, tt, split by device in a
  scratch run). CTG (2 pF MIM to VDD, 36.5u square) with RTG puts a pole at
  1.4 / 8.6 / 13.5 kHz (ss_cold / tt / ff_hot), below the chain's band (x100
  from ~64 kHz); MPT's gate draws no DC current. RTG is a long PMOS held on
  (gate at VSS, VSG = VDD - VSG(MPD) ~0.54..0.92 V): 56 M / 9.2 M / 5.9 M
  ohm (scratch .ac); at VSD ~0 it is sized for resistance (tt table at L 4u,
  the nearest to 50u: gm/ID 5.3, 1.34 A/m at VSG 0.71 V). Its gate tunnels
  (~50 pA at tt): TG sits 0.2 mV (tt) to 1.3 mV (ff_hot) from IBD, the tail
  +1.3 % at most. L 100u doubled R and moved TG 5 mV at ff_hot; a
  thick-oxide PMOS sat in weak inversion at ss_cold (2e10 ohm), where MPT's
  4 pA moved TG by 0.13 V. RTG's own noise reaches DET as gm_T / gm_pair
  ~0.4 of it: 1.8 % of the output noise at tt. From 0 V, TG (lifted with VDD
  by CTG) settles within 1 mV in 0.54 / 0.11 / 0.07 ms.
- **No filter capacitor at DET** (DR3): the pair, the tail, the well and
  stage 1's input hold the 2f residue; C at DET ~0.17 pF (Detector, above).
- **R_p, 2 x 8 k.** 16 kohm across RFP-RFN (second review, case 1: near
  16 k with C_in <= 20 fF keeps Q_L ~5 and lifts A at -40 dBm to ~370 mV),
  split in two halves whose midpoint is VCT: the same differential load, and
  a DC path from each gate to VCT. rppd (DR8): +-10 % over corners,
  +170 ppm/K; 260 ohm/sq, 8 k ~30.8 squares and heads: w 1u, l 30.9u,
  tuned in the det bench so that the .ac parallel R reads ~16 k.

### pw_ota (spice/pw_ota.spice)

Ports: INP, INN, OUT; IB, out of which pw_bias sinks 1 uA through the diode
MB; VDD, VSS. Input common mode 0.25..0.45 V (DET in stage 1, VREF in stage
2) down to VDD 1.08 V at -20 C, ss.

- **Loop.** INP -> M2 drives X (non-inverting), X -> M6 (inverting) -> OUT;
  INN sits on the diode side (M1 -> M3), so OUT follows INP. Miller CC with
  the nulling resistor RZ from X to OUT.
- **Currents.** Tail 8 uA, output 10 uA, 19 uA in all with MB. The first
  cut's 10 uA (tail 4, output 5) came out of the -10 dBm clip ~240 ns late;
  twice the current at the same CC doubles the GBW and the slew, ~130 ns
  ("The -10 dBm burst lost its off chips", above).
- **GBW.** gm1 / (2 pi CC) = 88 uS / (2 pi 0.18 pF) ~75 MHz ideal; the
  10 uA first cut measured 29 MHz at tt (hand deck, open loop into
  250 k || 0.1 pF). In the shelf loops with RZ 40 k: PM 71.8 / 84.2 deg at
  tt, 74.9 / 95.9 at ss_cold, 69.0 / 73.1 at ff_hot (pm, CI).
- **Sizes (tt table).** MB: gm/ID 18 at L 1u, 0.267 A/m, W 3.75u for 1 uA;
  L 1u for the mirror (gm/gds 245) and matching. M5, M7: 8 and 10 units of
  MB. M1/M2: 4 uA each, gm/ID 22 at L 1u, 0.132 A/m, W 30u; weak inversion
  keeps VSG ~0.37 V (0.45 V at ss, -20 C), so the tail keeps its headroom at
  an input of 0.45 V and VDD 1.08 V; WL 30 um2 each for offset; body at the
  common source. Each gate leaks ~5 pA (tt) to ~55 pA (ff, 85 C), so the node
  that drives INP must not be a bare pseudo-resistor (pw_bbamp_cpl). M3/M4:
  gm/ID 15 at L 2u, 0.98 A/m, W 4u; gm/gds 42; X at VGS ~0.29 V. M6: M3's L
  and density (2.5 x 4u, 9.8 uA in 10u), so X balances at VGS(M3) with no
  systematic offset; gm6 ~150 uS puts the output pole far above the closed
  loop's 6 MHz crossover.
- **Stage bandwidth.** The specification gives each stage 2 MHz; the stages
  close at 12.0 / 11.7 / 11.7 MHz (stage 1) and 5.96 / 5.32 / 6.55 MHz
  (stage 2) at tt / ss_cold / ff_hot (pm at each corner, with the extracted
  core's node C). The figure follows from the OTA current, which the -10
  dBm recovery set: at half the current (10 uA an OTA) the stages left the
  clip ~240 ns late and the off chips were lost ("The -10 dBm burst lost its
  off chips"). Cost in power: the two OTAs draw 38 uA, 45.6 uW of the
  analog 58.8 uW (power, tt); a pair sized for 2 MHz would need about a
  fifth of the GBW. Cost in noise: the sensitivity estimate integrates 1
  MHz after the chain, so the wider stages add nothing to it; the
  comparator sees BB's noise over the stages' whole band, up to its input
  RC's 4 MHz pole; the model sizes its noise from BB's `.noise` from 1 kHz
  to 100 MHz, so its BER carries that cost.
- **X clamp (MQ).** An NMOS diode, gate and drain on X, source on OUT,
  0.5u / 0.5u. In the loop X - OUT is about 0 V (X ~0.33 V at OUT's rest),
  and at the -40 dBm swing of BB (down to ~0.15 V) its VGS is ~0.2 V, below
  threshold: the -40 dBm burst's worst on / off levels moved by 0.8 mV at
  most (125.1 / 74.6, 179.8 / 84.8, 83.8 / 65.4 mV at tt / ss_cold / ff_hot
  against 124.8 / 74.7, 179.3 / 85.6, 83.9 / 65.8 before; burst at each
  corner, extracted), its step A by -4 / -16 / -1 mV (354 / 385 / 280 mV).
  When the stage rails
  low, it holds X about a threshold above OUT (~0.56 V instead of up to
  0.78 V), so M6 lets go ~20 ns sooner in each stage ("An off chip still
  read 2 samples at CLK phase 62 ns", above). Drawn beside M6 under the
  OUT track.
- **CC, RZ.** CC 11u x 11u cmim (1.52 fF/um2) = 0.183 pF, kept from the
  first cut. RZ ~40 k (> 1/gm6 = 6.7 k): a left-half-plane zero near 26 MHz,
  lead at the stage crossover; rppd 0.5u x 78u, drawn as 8 units of 9.75u
  under CC.

### pw_bbamp (spice/pw_bbamp.spice)

Ports: pw_bbamp_fb1 and _fb2 OUT, INN, VDD, VSS; pw_bbamp_cpl OUT1, P2,
VREF, IB (the OTA's IB: MP1, MP2 mirror its MB), VDD, VSS.

- **Stage 1 feedback.** Rg 24.6 k (<= 25 k for noise), rppd 1u x 95.9u (1u
  wide: ratio accuracy, low 1/f); Rf 221 k, 9 units of Rg in series (ratio
  by matched units); Cg 16 cmim units 64.6u square (4 x 4) = 100.3 pF,
  Rg Cg 2.47 us.
- **Stage 2 feedback.** Rg 98.5 k, rppd 0.5u x 196.6u (2 x 70 ohm of heads on
  0.5u; 0.5u wide for the least parasitic C; Rg's noise matters only in
  stage 1, DR10); Cg 4 units = 25.1 pF, 2.47 us; Rf 886 k in 9 units, which
  spread its ~170 fF to the substrate along it. That C makes Rf an RC line
  (R C / 6 ~25 ns): without Cf stage 2's loop had PM 48 deg and 2.8 dB of
  peaking (pm, tt). Cf, 4.7u square = 34 fF, feeds the edge past the line:
  PM 82 deg at tt, 77 at ff_hot; its pole Rf Cf ~5 MHz keeps the closed-loop
  bandwidth at ~4 MHz.
- **Clamps.** Anti-parallel diode-connected PMOS with the body at VDD (the
  body effect lifts the knee): out of the signal at -40 dBm, holding the loop
  when a large carrier drives OUT1 away from INN. Stage 1, 0.3u x 0.5u: knee
  ~0.45 V, < 0.1 nA at 0.2 V (tt) against 0.9 uA in Rf (tt table at VSG
  0.2 V, L 0.5u: gm/ID 31, 1.5 mA/m, 0.44 nA in 0.3u before the body
  effect). Stage 2, 0.15u x 1u: BB swings +-0.3 V at -40 dBm, where they
  leak 0.4 nA (tt), 9 nA (ff, 85 C) against 0.33 uA in Rf; knee ~0.5 V (tt
  table at VSG 0.3 V, L 1u: gm/ID 29, 21 mA/m, 3.2 nA in 0.15u).
- **Coupling: C_c and Rb.** C_c 4 pF from OUT1 to P2 (51.4u square), Rb from
  P2 to VREF. Rb is a replica-biased pseudo-resistor, not a bare diode
  pair: the OTA's gate leaks ~5 pA (tt) to ~55 pA (ff, 85 C) into P2, which
  a 1e11 ohm pair would turn into a large offset. An NMOS (MNR) and a PMOS
  (MPR) sit in parallel from P2 to VREF, each gate set by a replica diode
  whose source is VREF and which carries I_rep ~20 nA; each conducts
  g = I_F / UT with I_F set by the W/L ratio to its replica (1/160 drawn;
  the long narrow devices conduct ~3x more). Measured Rb: 26 Mohm tt,
  38 Mohm ss_cold, 15.5 Mohm ff_hot, so Rb C_c = 102 / 152 / 61 us (>= 50
  us), while the gate leakage shifts P2 by 0.13 mV (tt) to 0.9 mV (ff_hot)
  at most. The NMOS takes large dips of P2 and the PMOS large rises, so both
  directions recover fast; the two replica currents cancel at VREF (0.7 nA
  net, tt). P2 carries ~60 fF (OTA gate, Rb): stage 2 sees 99.6 % of OUT1
  (-0.03 dB, pm bench) and stage 1 is loaded by ~60 fF only. C_c's top plate
  is on P2, its Metal5 plate (more C to the substrate) on the driven OUT1.
- **Coupling sizes (tt table).** MP1, MP2: 1/50 of the OTA's MB (gate at
  IB), W/L 0.075: gm/ID 18 at L 2u, 0.135 A/m, 20 nA in 0.15u at VSG 0.40 V
  (MB's 0.405 V at L 1u). MNQ: source at VREF, W/L 4, gm/ID 32 at L 1u,
  5.0 mA/m, 20 nA in 4u (the table has VSB 0). MND, MNS: the 1:1 sink for
  the PMOS replica, gm/ID 31 at L 2u, 0.019 A/m, 19 nA in 1u. MPQ: source and
  n-well at VREF, W/L 4, gm/ID 31 at L 1u, 5.4 mA/m, 22 nA in 4u. MNR, MPR:
  W/L 0.025 (l 6u gave 17 Mohm at tt and 9 Mohm at ff_hot, too low for
  Rb C_c >= 50 us); I_F ~3 x 20 nA / 160 ~0.4 nA in 0.3u (1.3 mA/m), gm/ID
  32 (NMOS), 31.5 (PMOS) at L 4u, the nearest to 12u: sized for resistance.

### pw_bias (spice/pw_bias.spice)

Ports: VDD, VSS; sinks IBD 0.5 uA (pw_det's diode), IB1 and IB2 1 uA (the
OTAs), IBC 0.5 uA (spare); VCT, the detector's centre tap (sets DET); VREF
0.45 V, stage 2's DC level and the comparator's threshold.

- **Core.** NMOS MN1 (diode) and MN2 (4 x MN1) in weak inversion, RB in
  MN2's source, a PMOS 1:1 mirror MP3/MP4 on top: I = n UT ln 4 / RB (~47 mV
  / RB; gm of MN1 = ln 4 / RB), so every I x R product below is n UT ln 4
  times a resistor ratio: PTAT, free of the thresholds, all resistors rppd
  (DR8). MN1: gm/ID 25 at L 2u (0.156 A/m, W 3.2u for the first cut's
  0.5 uA); W 3u now carries 0.37 uA (gm/ID ~26). MN2: 4 units (ln K 1.39),
  gm/ID ~30 (0.029 A/m, 0.35 uA in 12u). L 2u for matching (the K ratio's
  error is dVT / (n UT) in I) and gds. RB: 93 k by the weak-inversion law
  for 0.5 uA, but MN2's body effect and the two VDS lift I (91 k gave
  0.86 uA, startup bench): RB ~156 k (w 0.5u, 600 sq, l 300u). MP3/MP4:
  gm/ID ~11 at L 2u (0.68 A/m at gm/ID 10, 0.74u; W 1u).
- **Start-up.** At the zero state VGN = 0: MSD is off, MSU (a weak long
  PMOS, ~50 nA) pulls SU up, MSK pulls VGP down and the core runs; running,
  MSD (an MN1 copy, 0.5 uA capability) holds SU low and only MSU's trickle
  remains. In simulation the core also leaves the zero state by itself (loop
  gain 4 at near-zero current); MSK is the guaranteed path for slow, cold,
  low-leakage parts. Not sized by gm/ID: MSU (tt table at L 4u, VSG 1.2 V:
  gm/ID 1.8, 6.4 A/m; ~50 nA at L 30u), MSD (MN1's point, 0.47 uA in 3u),
  MSK (L 0.5u: 118 uA in 0.5u at VGS 1.2 V, 0.23 nA at 0 V).
- **CTAT share.** MC1 (gate CA) sinks MPX's PTAT copy (W/2 of MP4, ~0.2 uA
  at tt); the follower MC2 supplies what RC needs to hold CA at MC1's VGS,
  so MC2 carries I_C = VGS1 / RC. MC1 is wide for its current (0.025 A/m,
  gm/ID 30, deep weak inversion): its VGS is small and strongly CTAT, 0.20 /
  0.14 / 0.06 V (ss_cold / tt / ff_hot), so I_C 0.34 / 0.25 / 0.13 uA
  against the core's 0.25 / 0.37 / 0.54 uA. The local loop CA -> MC1 -> CX
  -> MC2 -> CA is negative and cannot rest at zero. RC 560 k (w 0.5u, 2154
  sq, l 1077u). MPX: gm/ID 12 at L 2u, 0.21 uA in 0.5u. MC2: gm/ID 28 at L
  1u, 0.25 uA in 2u. MPC: MP4's density, gm/ID 11.4 at L 2u.
- **Sum and sinks.** MNO (an MN1 copy) takes 0.66 of the PTAT current (MPP,
  0.33u of MP4's 1u) plus 0.93 of I_C (MPS, 0.46u of MPC's 0.5u); the sinks
  copy MNO. The sinks sit at the consumers' VDS (~0.55..0.9 V), MNO at its
  VGS (~0.15..0.3 V), and the kit's L 2u NMOS conducts 1.19 / 1.37 / 1.53x
  more at the former (DIBL of the halo implants), so the weights lean
  towards CTAT; they were solved from each share's corner currents (scratch
  .op). Startup bench: IBD 0.488 / 0.519 / 0.547 uA, IB1 and IB2 0.972 /
  1.035 / 1.090 uA (ss_cold / tt / ff_hot), -2.8 %..+9.4 % of nominal. VREF
  and VCT rest on the PTAT core alone. The mirror error, gm/ID x dVT ~25 x ~1 mV (WL
  6 um2), is ~3 % a unit. Sinks: gm/ID 24 at L 2u (|VDS| 0.6 V), 0.53 uA in
  3u (MOD, MOC), 1.05 uA in 6u (MO1, MO2).
- **VREF and AP.** MP6 (4 x MP4, ~1.6 uA at tt) feeds VREF -R1- AP -R2- VSS;
  the replica draws ~0.7 uA from AP, so R2 carries ~0.93 uA. R2: 375 k (w
  0.5u, l 721u) plus the first cut's 98 k R1 kept in series (l 188u): AP
  0.438 V at tt. R1 = (0.45 - 0.438) V / 1.6 uA ~7.4 k (l 14.2u): VREF = AP
  + 12 mV = 0.45 V at tt. CREF 2 pF, with ~0.4 M at VREF: tau ~0.8 us.
- **VCT.** From AP a replica of a detector device (MPR, body at its source)
  drops to VCTI, sunk by 0.5 uA (MOR), and VCT is the fraction r = 0.27 of
  VCTI (RT 584 k, l 1123u; RBT 216 k, l 415u): VCT = r (AP - VSG_rep), so
  DET = VCT + VSG_det ~ r AP + (1 - r) VSG. VCT = AP - VSG (DET = AP) fails:
  VCT cannot go below ~0 V, and the pair's VSG is 0.405 V at ss_cold (DET <=
  0.45 leaves VCT 0..0.045 V) but 0.195 V at ff_hot (DET >= 0.25 needs
  VCT >= 0.055 V); VCT must rise ~6x from ss_cold to ff_hot, where a fixed
  or PTAT VCT gives 1.4x. With AP ~0.44 V and r ~0.27, DET reads 0.416 /
  0.351 / 0.277 V (ss_cold / tt / ff_hot) at the tail's nominal current
  (settled, 5 ms run of the startup bench's circuit); with the first cut's
  PTAT sinks 0.404 / 0.349 / 0.292 V. MPR: the pair's 1.5 uA in 30u at L
  0.2u is 0.05 A/m; MPR carries the 0.5 uA sink and the divider's ~0.3 uA in
  16u (gm/ID 28, 0.78 uA). MOR: an MN1 copy, saturated from VDS ~4 UT.
- **VCT filter.** RF, a replica-biased NMOS pseudo-resistor from VCTF to
  VCT, into CCT (2 pF). VCT draws no DC current, so RF can be ~1e8 ohm: the
  pole moves from ~0.5 MHz (first cut: RT || RBT with 2 pF) to ~0.5 kHz,
  below the chain's band (shelf zeros ~6 kHz, x100 from ~64 kHz); RF's own
  kT/C noise is ~3 uV at DET in 64 kHz..1 MHz at tt. MNQ (3 fingers of 0.5u
  x 2u, source at VCTF) carries I_rep ~2.1 nA at tt from MPQ (a long narrow
  copy of MP4, ~1/170); RF is 4 fingers of the same 0.5u x 2u in series,
  gates at MNQ's gate, so each conducts g = I_F / UT with I_F = I_rep / 3 and
  the string I_F / 12 (same finger and L: the short/long-channel and
  narrow-width shifts cancel; L 5u..30u against an L 1u replica conducted
  3x..14x its W/L, and 0.5u fingers against a 6u replica moved 9x over the
  corners). RF (scratch .op/.ac): 3.0e8 / 1.7e8 / 4.3e7 ohm (I_rep 1.1 /
  2.1 / 3.9 nA), pole 270 Hz / 480 Hz / 1.9 kHz. Large signal: below VCTF
  (the start from 0 V) RF conducts I_F exp(dV / n UT) and VCT catches up;
  above VCTF it saturates at I_F ~ UT / RF (~150 pA at tt), which bounds the
  gate leakage VCT can take: ~3.5 pA (ss_cold) to ~7.5 pA (tt) a detector.
  VCT sits 0.7 / 1.2 / 0.65 mV above VCTF and I_rep into VCTF (RT || RBT
  ~158 k) adds 0.2 / 0.3 / 0.5 mV: DET ~1..1.6 mV higher than with a plain
  RC, left so (a ratio trim of RBT would move DET ~-3 mV at ff_hot, where
  its margin is smallest). From 0 V VCT and DET are within 1 mV of their
  final values after 0.78 / 0.95 / 0.26 ms (scratch 5 ms transient). Not
  sized by gm/ID: MPQ (2.1 nA in 0.15u x 60u; tt table at L 4u gm/ID 26.5),
  MNQ and MF1..MF4 (gm/ID 32 at L 2u, 1.5 mA/m; 0.7 nA a 0.5u finger).
- **Supply.** Bias itself at tt: core 2 x 0.37 uA, stack ~1.5 uA, CTAT
  generator and sum ~0.8 uA, start-up trickle (ibias_ua, startup bench,
  <= 5 uA); the sunk currents are counted at the consumers.

### pw_cmp (spice/pw_cmp.spice)

Ports: INP, INN, CLK, OUT, VDD, VSS. A StrongARM latch with a PMOS pair, then
a NOR SR latch that holds each decision until the next. It resets while CLK
is low and decides on CLK rising; OUT = 1 when V(INP) > V(INN). No static
bias.

- **Budget (typical).** Offset 3 sigma <= 11 mV; <= 1 uA at 8 MHz, ~100 fF
  switched in all (1 uA / (1.2 V x 8 MHz)); kickback <= 2 mV at INP (VREF,
  5 pF) and at INN (BB, driven by stage 2). Mismatch (sg13g2_moslv_mismatch
  .lib): sigma(Vt) = 2.2 mV um / sqrt(WL) PMOS, 3.9 mV um / sqrt(WL) NMOS; each
  matched device is its own instance.
- **Operation.** Evaluation (CLK high): the tail feeds the pair; P and Q
  charge from 0 V, the side with the lower input faster; past |Vtp| M3/M4
  pass it to X/Y and M5/M6 regenerate. INP > INN: M2 carries more, Q and Y
  rise first, Y = 1. Reset (CLK low): MR1..MR4 pull P, Q, X, Y to 0 V; X = Y
  = 0 is the latch's hold state. Latch: S = Y, R = X; Y = 1 sets QL = 1; each
  of X, Y drives one NOR input, so the loads are equal.
- **Input RC.** The input gates take ~5 fC each when the tail and P/Q jump
  at CLK rising. Straight onto BB (a few 100 fF, loop gain < 1 above
  ~3 MHz) that was a 21 mV kick at INN against 1.2 mV at INP, an 18 mV
  systematic offset (offset, tt). The same RC on each input puts the kick
  on CIP/CIN alike (common mode at the decision); BB and VREF see only its
  slow return. No DC flows, so R and C mismatch add no offset. tau sets the
  kick at BB (return ~Q / tau into stage 2's ~10 k at 4 MHz): 20 ns gave
  3.0 mV, 40 ns 1.8-1.9 mV (offset, tt). R 40 k: rppd 0.5u (508 ohm/um) x
  79u; C 1 pF: 25.8u square; CM kick on CIP/CIN ~5 mV; pole 4 MHz (the
  stages close at 2-4 MHz, the decision comes 250-495 ns into a chip);
  kT/C 64 uV rms.
- **Tail.** VSG 1.2 V, L 1u limits the integration current: 24.5 A/m, ~7 uA
  in 0.3u (tt table, L 1u); TAIL sits near 1.0 V while P and Q integrate.
  A small tail keeps the pair near gm/ID 9 (more gain ahead of the latch
  pairs) and costs no average power (the charge is set by the nodes).
- **Pair.** Pelgrom: WL 2 um2 each gives sigma(dVt) = 1.41 x 2.2 mV /
  sqrt(2) = 2.2 mV; the beta term (0.33 % / sqrt(WL) at gm/ID ~9) adds
  0.2 mV. VSG ~0.55 V: 1.7 A/m, ~3.4 uA a side, gm/ID 9. Gate 2 um2 x
  8 fF/um2 = 16 fF, whose channel charge (~5 fC) is the kick. L 1u rather
  than 0.5u at the same area: less overlap C and less DIBL imbalance.
- **Latch pairs.** PMOS M3/M4 turn on past |Vtp| ~0.4 V, when the pair has
  amplified the input ~(gm/ID) x |Vtp| ~4: their 4.4 mV (1.41 x 2.2 mV /
  sqrt(0.5)) refers as ~1.1 mV; gm/ID 8.8 at L 0.5u, 3.4 A/m in 1u. NMOS
  M5/M6: 7.8 mV referred through both phases' gain (~8) as ~1 mV; L 0.5u for
  area at little C; 39 uA at W 1u once regenerating (VGS 0.6 V), tau ~ C_X /
  gm ~0.1 ns.
- **Switches and logic.** Minimum devices (0.3u / 0.6u at L 0.13u: 128 uA
  and 99 uA at VGS 1.2 V): the clock inverter (CLKB drives ~3 fF; short
  crowbar on 1 ns edges), the resets (~15 fF to 0 V well within the 62 ns
  half period), the NOR latch and the output inverter (OUT = QL from QB,
  the correlator's input off the latch).
- **Junctions.** Single-finger devices take as = ad = W x 0.34u and ps = pd
  = 2 (W + 0.34u) (the kit's end diffusion z1); where a drain abuts the
  next device's source (P, Q) the shared diffusion is W x 0.38u (z2),
  counted half on each side.

### pw_core, pw_rx (spice/pw_core.spice, pw_rx.spice)

pw_core (RFP, RFN, VCT, BB, VREF, IBD, IB1, IB2, VDD, VSS) includes its
children from their files for LVS and extraction; a deck that lists them as
cells keeps its own. pw_rx (RFP, RFN, VCT, CLK, DOUT, VDD, VSS) wires
pw_core, pw_cmp and pw_bias: INP = VREF, INN = BB, so that DOUT is 1 while
the carrier is on (block interfaces); IBC is left open; VREF is decoupled
at the comparator by 5.05 pF (58u square), >= 5 pF so that the kick on
VREF stays under 2 mV.

### Benches

- **det** (benches/det.sp). The carrier from a 50 ohm source through pw_xfmr
  (k = {k}) with 10 ns envelope edges into pw_core, its real stage 1 on DET,
  biased by pw_bias (wired as pw_rx, 5 pF on VREF); 29 fF from DET to ground
  for the well (ddnwpsub, 10.6u x 7.9u: 22 fF at 0.8 V, 29 fF at 0 V). One
  core for every analysis: Z_L from 1 A (ac) across RFP-RFN less the
  admittance of a passive pw_xfmr copy on 50 ohm; C at DET from 1 A (ac)
  into DET; one source on at a time. Prints zl_re_ohm, zl_im_ohm, cin_ff,
  rp_ohm (2.45 GHz), cdet_ff (50 MHz, DR3), det_q_mv, ddet_m50_mv,
  ddet_m40_mv (DET's mean over 80..120 ns against 4..16 ns),
  det_step_m10_mv, det_fall_ns (10-90 % after 100 ns of -10 dBm), det_rec_ns
  (carrier off to 90 %), a_est_mv (100 x dV_DET at -40 dBm); no figure when
  the operating point is off (DR6; nominal supply 46.7 uA: core 43.5, bias
  ~3.2 at tt).
- **noise** (benches/noise.sp). The chain as in the product: 50 ohm source,
  pw_xfmr, pw_rx with the comparator held in reset (CLK = 0) loading BB.
  (a) .noise with output BB - VREF and input IINJ, a noiseless AC current
  into VCT (VCT reaches BB only through DET, DET = VCT + VSG): vn_bb_uv over
  1 kHz..1 MHz, the specification's 1 MHz (the chain is flat x100 from
  ~64 kHz to its 2-4 MHz roll-off, its lowest corners are Rb C_c ~1.5 kHz
  and the shelf zeros ~6 kHz); vn_bb_full_uv over 1 kHz..10 MHz, for the
  burst and model benches. (b) The detector's step: a transient with the
  carrier (pin_dbm = -50, open-circuit peak sqrt(8 R P)) after 40 cycles,
  DET's mean 60..100 ns against 4..16 ns; 10 dB higher for sq_ratio ~10.
  (c) .ac from IINJ: the gain from DET to BB - VREF at 500 kHz, g_bb_db.
  With step_BB(P) = G k_det P, k_det = step_DET / P and 12 dB SNR an
  amplitude ratio of 4: P_sens = 4 vn_bb / (G k_det) = 4 vn_det / k_det,
  sens_dbm = 10 log10(P_sens / 1 mW); sens_full_dbm the same with
  vn_bb_full. Shares: each part's output spectrum squared, integrated over
  the band and summed over its devices, as % of the output noise power;
  source, coil R, pw_bias and pw_cmp always, the core's devices only with
  shares = 1 on the schematic (`--at shares=1`; extracted devices are
  renumbered). Not in .noise: noise near 2.45 GHz mixed down by the carrier,
  ~60 dB below at -50 dBm. Checks (DR6): sinks within 30 %; BB - VREF,
  OUT1 - DET, P2 - VREF within 2 mV; a lone rppd of Rg's size (XRT, 1 uA)
  within 20 % of 4 k T R at 1 MHz; sq_ratio 8..12; DET before the carrier
  within 2 mV of the point.
- **pm** (benches/pm.sp, run by puffwake/pmbench.py). Each loop broken at
  its OTA's output by Tian's probe (series Vi, shunt Ii: DC stays closed,
  both directions count), in chains of the product's subcircuits wired as
  pw_core: stage 1 loaded by C_c, Rb and the whole stage 2; stage 2 by
  pw_cmp at INN = BB, held in reset (in evaluate, PM2 moved 81.6 -> 81.2 deg, tt). Each chain has its own
  pw_bias (5 pF on VREF) and pw_det with idle RF inputs. Four chains carry
  the injections, a fifth with AC on VCT gives the closed-loop gains and
  bandwidths, a sixth the shelf fixtures' levels. Tv = -v(a) / v(b); Ti =
  i_a / i_b with i_b = -i(Vi), i_a = 1 + i(Vi); T = (Tv Ti - 1) / (Tv + Ti +
  2); PM = 180 + phase(T) at |T| = 1. Shelf fixtures: OUT tied to INN takes
  Rf out, the node sees Rg + 1/sCg (and ~0.1 pF), 45 deg at 1 / (2 pi Rg
  Cg). Gains at 500 kHz, -3 dB above. Prints pm1_deg pm2_deg ugf1_mhz
  ugf2_mhz g1_db g2_db bw1_mhz bw2_mhz pk1_db pk2_db tau1_us tau2_us when the
  point checks out (OTA currents within 30 %, outputs within 2 mV of their
  references, in the chains and in the extracted core below).
  **The extracted core's node C.** A loop can't be broken inside the
  extracted core, so the bench (a command bench on pw_core, pw_cmp, pw_bias)
  reads pw_core's capacitors from $SIGNOFF_NETLIST (it stops, with no
  figure, when pw_core is missing, not marked "extracted", holds no
  capacitor, a line is garbled, or a net has none) and adds them to every
  chain as the subcircuit pm_cx. Magic's capacitors are wiring only (cap_cmim
  and the devices carry their own C; the kit's cap_cmim has no bottom-plate
  C, so C_c's 57 fF from OUT1 to the substrate is not in the schematic).
  Nets: DET, INN1, OUT1, P2, INN2, BB and each OTA's X, D1, CZ, TAIL. What is
  counted: every capacitor with one end on such a net; a capacitor between
  two of them stays between the two chain nodes (INN2-BB 2.5 fF beside Cf,
  OUT1-P2 3.4 fF beside C_c, INN1-OUT1 1.9 fF); any other far end (VSS, VDD,
  VREF, IB1/IB2, Rf's segments, Rb's gates) is taken as AC ground. OUT1's and
  BB's couplings to their own OTA's nets sit on the probe's OTA side (a1,
  a2), all else on the network side (b1, b2): a feedback C on the OTA side
  closes a path around the probe. A shunt C reads the same on either side
  (OUT1's and BB's C to ground moved to a1, a2: PM to the fourth digit, tt).
  Totals per net (extracted core of `make layout` at 2ba2609): DET 34.4 fF,
  INN1 17.7, OUT1 77.4 (VSS 57.1, VDD 7.6), P2 41.3, INN2 19.3, BB 58.0;
  X 11.1, D1 10.4, CZ 4.6, TAIL 20.5 in each OTA; printed as cx_NET_ff. Not
  counted: the wells' C to the substrate (no Magic device; DET's is outside
  both loops) and the drain junctions that the schematic OTA draws without
  as/ad. A copy of the extracted pw_core itself, with its own pw_bias and
  pw_cmp and AC on VCT, gives g1_core_db, g2_core_db, bw1_core_mhz,
  bw2_core_mhz, pk1_core_db, pk2_core_db: the closed loop needs no break, so
  it checks the chains with pm_cx, junctions included. Not a gate: under the
  fault ota_miller_tenth the chains move and the drawn core does not.
  Figures (`signoff sim signoff/puffwake.toml pm --corner C`, commit
  2ba2609; without: the schematic-only deck of ed4325f, the same command):

  | corner | PM1 without / with | PM2 without / with | bw1 MHz without / with / core | bw2 MHz without / with / core | peak of H2 over g2 |
  |---|---|---|---|---|---|
  | tt | 71.84 / 69.29 | 84.22 / 84.87 | 11.04 / 12.10 / 12.19 | 6.19 / 5.98 / 5.97 | 0.84 dB |
  | ss_cold | 74.87 / 72.53 | 95.88 / 96.93 | 10.49 / 11.78 / 11.89 | 5.52 / 5.33 / 5.33 | 0.50 dB |
  | ff_hot | 69.04 / 66.32 | 73.15 / 73.47 | 11.07 / 11.76 / 11.84 | 6.80 / 6.57 / 6.56 | 1.30 dB |

  In-band gains with the C: g1 19.86 / 19.90 / 19.79 dB, g2 20.01 / 20.02 /
  19.99 dB (tt / ss_cold / ff_hot). The chains with pm_cx give the drawn
  core's bandwidths within 1 %. Stage 1's bandwidth grows with the C, as
  PM1 falls (a less damped closed loop). Both stages are above the
  specification's 2 MHz at every corner. Crossings (`signoff sim
  signoff/puffwake_cross.toml pm -j 2`, 2ba2609): PM1 64.21 deg worst
  (ff_cold_lv; 66.94 schematic-only, CI of fa310a2), PM2 71.39 (ff_hot_lv;
  71.3); bw1 6.1 to 20.5 MHz, bw2 4.05 to 7.90 MHz (ss_hot_lv lowest).
  The fault ota_miller_tenth on a scratch copy (2ba2609's bench): PM1
  -18.1 / -24.2 / -8.7 deg at tt / ss_cold / ff_hot (pm_stage1 fails).
- **power** (benches/power.sp). pw_rx at idle, the RF input on the 50 ohm
  source at 0 V through pw_xfmr, CLK 8 MHz (1 ns edges) from the bench, DOUT
  on 5 fF. The transient starts from the settled point (CLK low), never
  from a supply ramp; analog_uw is VDD's mean current over 1..3 us (16
  periods) times VDD (idle power never from an operating point). i_bias_ua:
  pw_bias's PMOS on VDD at the point, checked against a copy of pw_bias on
  its own supply (XBR, sinks on diode loads from VLB) within 0.02 % (the
  list and the copy differ by 0.003 %; leaving out the ~2 nA MPQ is 0.07 %
  at tt); i_core_ua the static current less the bias's; i_cmp_ua the
  transient's mean less the static current; clk_uw from the CLK source,
  not in analog_uw. The sinks are read on pw_bias's devices (a leaf cell,
  never drawn: the names hold on the extracted core). bb_drift_mv: BB - VREF over the last period against the
  point; CLK's start lifts VREF ~0.4 mV, ~1/5 of it reaches DET and the x100
  chain shows +5.7 mV at 0.6 us (tt); the 10 mV bound catches a transient
  that did not start from the point. Checks: sinks within 30 %; BB - VREF,
  OUT1 - DET, P2 - VREF within 2 mV; comparator static < 50 nA.
- **s11, s11_sweep** (benches/s11.sp, s11_sweep.sp). A 50 ohm port into
  pw_xfmr (designed at k 0.8, coil Q 10) at coupling {k}, pw_core and
  pw_bias on its secondary: Z_in = V(rfin) / I(port), S11 = (Z_in - 50) /
  (Z_in + 50); s11_db, zin_re_ohm, zin_im_ohm. The sweep writes 2.2..2.7 GHz
  in 2 MHz steps (s11_sweep.txt) and the 2.45 GHz figure. Checks (DR6):
  supply within 30 % of 48.5 uA (det 3.5 + bbamp 41.8 + bias 3.2, s11, tt),
  DET 0.25..0.45 V, BB - VREF within 2 mV.
- **startup** (benches/startup.sp). Three copies of pw_bias, each on its
  own supply, released at 0.1 us: S, supply stepped in 1 ns from 0 V on
  every node; R, ramped over 1 us from 0 V; K, the stuck state: supply up,
  the PMOS gates (VGP, CP) at VDD and the NMOS gates (VGN, CA, CX, VGO, NGR
  and MSK's SU) at VSS through switches of 1 k on and 1e12 ohm off that open
  on a 10 ns edge at 0.1 us (ngspice's smooth switch, vh < 0). No uic: the
  operating point at t = 0 sets S and R at 0 V (their supplies at 0) and K
  held. Before release K must read its gates within 10 mV of the rails and
  every current under 10 % of nominal (held_pct 0.17 / 0.003 / 5.2 % at tt /
  ss_cold / ff_hot, the sinks' leakage at VGS 0; a first bound of 1 % failed
  at ff_hot on that leakage). Loads: pw_det on IBD and VCT, 2u x 2u diode
  PMOS on IB1, IB2, one on IBC, 5 pF on VREF; currents through 0 V sources.
  The short run (25 us, steps <= 10 ns) gives each copy's start time from
  release, the first point from which all four currents stay within 30 %,
  read to the step (t_start_s_us, t_start_r_us, t_stuck_us), and the
  currents, VREF and ibias_ua over 23..25 us. The long run (4 ms, steps
  <= 1 us) checks that every current stays in the window from 25 us to
  4 ms, logs the start of a copy not in by 25 us, and gives vct_v and det_v
  over 3.9..4 ms, printed only if each moved < 50 uV from 3.5 ms (VCT's
  filter settles in ~0.3..1 ms; at 25 us DET still reads ~70 mV low at tt).
  start_ok = 1 when K was held and every copy started within 20 us of its
  release and stayed. Steps up to 1 us read VCT and DET within 1 uV of steps
  up to 10 ns (5 ms scratch run, tt, 340 s against 4 s). A run at tt takes
  8.6 s alone (the two-copy deck 8.7 s on the same machine), 12 to 13 s at
  each corner with two runs side by side. The read-out runs on stand-ins in
  tests/test_startup.py (known start times, a late start, a start read from
  the long run, no start, a current leaving the window, a copy not held).
- **pw_corr_tb** (tb/pw_corr_tb.sv). Frames on a continuous comparator
  stream, sampled by the correlator on CLK falling; one line a case group,
  last "failures = N" (frames wrong or missed, wakes that should not be).
  d changes at chip boundaries at a phase PH against CLK; on -> off edges
  may come late by FALL_NS (DET's recovery, DR3). Idle before a frame is all
  0, all 1 or seeded random; after a frame d reads 0 for one bit time before
  the idle resumes. Each frame counts the rises of wake from its idle to 3 us
  after it: exactly 1 for an own frame, 0 for a violation, another address
  or idle; at the end every wake must be an own frame's (a wake in the idle
  between two frames' counts fails). After idle all 0 or all 1 the primary
  path's bits must be exactly the 16 of the address: the bench holds 16, and
  a frame that decodes more is a failure, counted, not read. Group 6 is the
  flow's power window (tb/pw_corr_window.svh): 64 own frames at one 27 us
  period from CLK rising, `power_window` high over them, each frame's
  period checked. The former bench took any wake as one, and read its 32-bit
  bit register at bits_seen[nbits - 1 -: 16]: past 32 bits the read was x,
  and `x != a` passed the frame. Planted faults (tests/cases/faults/):
  corr_one_path 19 failures, corr_early_wake 83, corr_wake_twice (wake rises
  twice a frame) 2161, corr_bit_valid_held (bit_valid on every sample) 104
  (each patch on a scratch copy, `python3 -m puffwake.corrbench`, commit
  664dd40); the former bench gave the last two 3 and 0.

#### burst (benches/burst.sp)

```
A 50 ohm source of available power {pin_dbm} sends a 2.45 GHz carrier,
on-off keyed with 10 ns envelope edges: idle, a 2 us preamble of chips
1010 (carrier on first), then the address bits 1 and 0 (chips 01 10),
500 ns a chip, then idle. The chain: pw_xfmr (k = {k}) -> pw_core ->
StrongARM pw_cmp clocked at 8 MHz (phase {clk_ns}) -> the correlator
pw_corr, co-simulated in Icarus through d_cosim (tb/pw_corr_cosim.sv,
compiled here from the committed RTL). The comparator is wired as in
pw_rx (INP = VREF with 5 pF at the comparator, INN = BB), with {vos_mv}
in series with INN (design review DR1). pw_rx itself is not used because
that source must sit inside it.

Writes (figures by its post, puffwake/burstpost.py; design review DR2,
DR3, DR6, DR12):
  burst:   the transmitted timing and chips, and the expected bits
  check:   the first point (the operating point): supply current, DET,
           BB - VREF, OUT1 - DET
  settle:  BB - VREF and OUT1 - DET 1 ns before the last CLK rising edge
           before the burst
  sample:  INN and VREF at every CLK rising edge (ns, V, V)
  bb:      BB idle before the burst, and at 150 and 450 ns into the first
           on chip
  decoded, runs:  the co-simulated correlator's captures
  corr sample:    DOUT at each falling edge of the correlator's clock
           (from the RTL, ps)
  wave.dat (run folder): BB, VREF, DOUT, CLK on ~2500 points, for plots
{corr_dly_ns} delays the correlator's clock only (design review DR7).
```

#### offset (benches/offset.sp)

```
Figures (mV):
  vos_st2_mv  stage 2's share: BB - VREF at the operating point (stage 2
              has DC gain 1 through Cg, and stage 1's offset is blocked
              by C_c, so this is stage 2's offset exactly).
  kick_mv     the largest kickback step at INP over a decision: the
              largest |V(INP) - its value just before CLK rises| from
              the edge to the reset (VREF decoupled by CREF there).
  kick_inn_mv the same at INN (BB, driven by stage 2).
  icmp_ua     the comparator's average supply current over two decisions
              at 8 MHz (no output toggling: a lower bound).
and from its post (puffwake/offsetpost.py), which reads the "search:" and
"trial:" lines (VX, OUT after the second decision, VDD):
  vos_mv      the DC source VX in series with VREF at the comparator's
              INP (INP = VREF + VX) at which OUT flips: the midpoint of
              the bisection's final bracket. Equivalently: a part with
              vos_mv acts as an ideal chain with +vos_mv in series with
              INN (on the BB side), which is how the burst bench applies
              {vos_mv}.
  vos_cmp_mv  the comparator's share: vos_mv - vos_st2_mv.
Each bisection step is a fresh transient of two CLK cycles from the
operating point (VX is a DC source: the point stays settled, and stage 2
never sees a ramp, design review DR4); OUT is read after the second
decision. The deck prints no figure when the operating point is off
(DR6); the post none when the trip lies outside the search range.

The chain as in pw_rx: pw_bias gives VREF and the bias currents, pw_core
(RF inputs idle) drives BB into INN; VREF, decoupled by CREF at the
comparator, goes to INP through the bisected source VX. Each bias current
passes a 0 V source so the operating point can be checked.
vt2 (default 0) is a DC source in series with pw_core's VREF pin, i.e.
with stage 2's input through Rb: +10 mV there must read +10 mV more in
vos_st2_mv and vos_mv (design review DR4's check).
The SR latch starts from .ic in every transient; the operating point
(.op, where .ic does not act) may leave it between its states, so the
comparator's static current is read at the first transient point.
```

#### The correlator in d_cosim (tb/pw_corr_cosim.sv)

```
pw_corr_cosim: the correlator inside ngspice's d_cosim (Icarus), for the
burst bench. One input vector and one output vector. d_cosim hands the
vectors over as written in Verilog (most significant first), so the ranges
ascend: index 0 is the first node in the deck's list.
  din[0] CLK, din[1] DOUT (the comparator's decision), din[2] rst_n
  dout[0] wake, dout[1] bit_o, dout[2] bit_valid, dout[3] sync,
  dout[4] first decoded bit, dout[5] second decoded bit,
  dout[6..7] decoded bits so far (saturating at 3), least significant first,
  dout[8..11] shortest run of 0 samples between 1 samples (saturating at
  15; 0 when no such run was seen), least significant first,
  dout[12..15] shortest run of 1 samples between 0 samples (the same),
  dout[16] constant 1: the bench reads it to know that the co-simulation ran.
Each sample of DOUT out of reset is printed as "corr sample: <ps> <d>".
d_cosim keeps time in this module's unit: 1 ps, so that a clock moved by
0.5 ns (design review DR7) moves the samples.
The captures and run lengths are the bench's measurements, not part of the
product: pw_corr is instantiated as it is.
```

### pw_corr (rtl/pw_corr.sv)

Ports: clk (8 MHz), rst_n, d (the decision, 1 = carrier on), addr; wake,
bit_o, bit_valid, sync. ("bit" is a keyword, hence bit_o.)

- **Frame.** Idle, a 2 us preamble of chips 1010 (carrier on first), 16
  address bits MSB first, Manchester as IEEE 802.3 (0 = chips 10, 1 = 01),
  500 ns a chip; d sampled on CLK falling (DR7: the StrongARM decides on
  CLK rising), 4 samples a chip.
- **Framing** (DR1, F1). The last 16 samples against 1111 0000 1111 0000
  at every sample, less each off chip's first two samples (late falls);
  <= 1 disagreement of the 12 frames a path. No idle level frames.
- **Paths.** NP = 3 candidate paths decode side by side (second review,
  case 3). A match one or two samples after a live path started is the same
  preamble; a live path is never evicted. A path re-centres its chip grid on
  rising edges a sample early or late, decides a chip from samples 1..3,
  decodes a bit from two chips and ends on a violation (00 or 11).
- **Wake.** A violation after 16 or more valid bits whose last 16 equal
  addr: the address is the 16 bits before the frame ends (the carrier stays
  off after it). A path framed one bit early on idle (second review, case 2)
  sees one more valid bit, so a neighbour's address shifted by one bit never
  wakes. wake is high for one bit time; bit_o/bit_valid give the primary
  path's bits (the path framed while none was primary; then the lowest
  live path); sync while a primary path is live.

### Drawn core (layout/)

pw_core.py floorplan: fb2 | channel A | det, OTA1, cpl, OTA2 (bottom up) |
channel B | fb1; verticals on Metal3 in the channels, horizontals on
Metal4; OTA2 as high as fb2's resistor array needs, the slack on OUT1 (a
driven node). klib.guard_ring: ntap rings with NWell 0.24 um beyond the
ring. draw_fb: ry is the bottom of the resistor bodies.

### Tools (puffwake/)

- **xfmr.** After E. Bloch and E. Socher, "Beyond the Smith Chart", IEEE
  Microwave Magazine, Nov./Dec. 2014. The transformer (L1, L2, k) as a
  series leakage a L, a shunt k^2 L1 and an ideal N:1, N = k sqrt(L1/L2),
  a = (1 - k^2)/k^2; Z = R (1 - jQ) (capacitive Q positive). Matching Z_S*
  gives, in t = w a L / R_S, (1 + a) t^2 - (Q_L + Q_S (1 + 2a)) t + a (1 +
  Q_S^2) = 0, and with Q_i = Q_S - t, Q_XL1 = t / (1 - k^2), Q_XL2 = (t / a)
  (1 + Q_L^2) / (1 + Q_i^2). Finite coil Q: R_n = w L_n / Q_coil; R_1 comes
  off the source's resistance (the ideal part presents Z_S* - R_1, so that
  the lossy network presents Z_S*), R_2 adds to the load's, and the solve
  repeats until L1 and L2 move by < 1e-9. Equalisation (L1 = L2): a series C
  at the load (raises Q_L) or a series L at the source (lowers Q_S), found by
  bisection on root 1. The netlist's secondary is two halves coupled by
  k_ab, each L2 / (2 (1 + k_ab)), coupled to the primary by k sqrt((1 +
  k_ab)/2), so the winding is L2 at k; coil_c puts CSELF across RFP-RFN.
- **gmid.** For each device and L (0.13..4 um), VGS swept at |VDS| = VDD/2,
  VSB = 0, on a W 10 um one-finger device with the kit's cornerMOSlv.lib:
  gm/ID, ID/W, gm/gds, fT = gm / (2 pi Cgg), Cgg/W in a CSV read by
  (gm/ID, L); ngspice on one thread in a temporary folder.
