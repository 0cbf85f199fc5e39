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
- **The start-up circuit is not shown to be needed.** With every node at 0 V
  the core starts by leakage through its loop gain of 4, even with the
  start-up device removed (a scratch deck holding the zero state, then
  releasing it). The device stays as the guaranteed path.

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

**DR5** (`make review-dr5`): vos_mv over 200 mismatch samples, every sample
with a figure (the 50-sample row in CI: -12.22 to +8.33 mV at tt).

| corner | samples | without figure | mean (mV) | 3 sigma (mV) | mean +- 3 sigma (mV) |
|---|---|---|---|---|---|
| tt | 200 | 0 | -0.78 | 9.76 | -10.54 to 8.98 |
| ss_cold | 200 | 0 | -0.39 | 8.47 | -8.86 to 8.08 |
| ff_hot | 200 | 0 | -1.23 | 12.71 | -13.94 to 11.48 |

The aim (3 sigma <= 14 mV, abs(mean) <= 2 mV) holds at all three.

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
| 2 | no figure | no figure | no figure | no figure | no figure |
| 3 | 2 | 84.5 | 65.1 | 281.4 | 1 |
| 4 | 2 | 83.6 | 67.4 | 283.8 | 1 |

Sample 2 printed no figure: the deck's operating-point check holds BB - VREF
within 2 mV, and stage 2's own mismatch offset put it at -2.02 mV (a settled
point; the check was written for the nominal part). It stays a miss here and
on the open list. The shortest off runs of 1 sample in samples 3 and 4 are
idle chatter before the burst (the run counts the whole transient; at
-40 dBm no row reads it).

**-10 dBm at four CLK phases** (`make review-m10-phase`, tt): finding F1.

| CLK phase | bits_ok | worst on | worst off | shortest off run |
|---|---|---|---|---|
| 0 ns | 2 | 418.3 | 504.3 | 3 |
| 31 ns | 2 | 417.9 | 656.3 | 3 |
| 62 ns | 0 | 417.7 | 656.1 | 2 |
| 94 ns | 2 | 417.6 | 649.3 | 3 |

At 62 ns the first off chip of the preamble reads only 2 samples at DOUT
and the correlator does not frame. The cause is the stages' recovery from
the -10 dBm clip (about 130 ns, see "The -10 dBm burst lost its off
chips"): the off chip is 4 samples long, and at this phase the recovery
eats two. The locked row `burst_m10` runs at the bench's phase (0 ns) and
passes; the phase dependence is open (pending `m10-phase`).

## Correlator (pw_corr)

- The second review's cases 2 and 3 (a neighbour's address shifted by one
  bit; idle chatter taking both candidate paths) were met by design, before
  any run: the wake needs a violation right after the 16-bit match, and three
  paths with matches one or two samples apart merged. The `corr` bench shows
  both with planted versions of the RTL (one path; a wake on the 16th bit),
  which fail 17 and 75 frames of the bench.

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
  half of it is the architecture's 15 min for the burst transient.
- **A shorter lead-in moved the sampling phase and lost the -10 dBm bits.**
  With the burst at 0.8 us (6.4 CLK periods), the -10 dBm burst at tt gave
  `bits_ok` 0 and `min_off_run` 2 at reltol 1e-4 and 1e-3 alike; with the
  first cut's 1.5 us (12 periods) and reltol 1e-3, both bits (burst, tt,
  schematic). The lead-in is now 0.5 us (4 periods, the first cut's phase).
  The phase dependence itself is a finding of this issue (review table, F1;
  `make review-m10-phase`).
- **The pm bench stood ideal sources in for the IP's blocks.** Each loop
  copy now has its own pw_bias (with the 5 pF at VREF) and pw_det, and the
  closed-loop copy is driven by AC on VCT. PM1 fell from 67.7 / 68.5 / 66.8
  to 64.8 / 66.4 / 63.6 deg at tt / ss_cold / ff_hot (pm, schematic
  networks) before RZ went to 40 k.
- **The offset bench's latch sat between its states at .op** (at ff_hot in
  every sample, at ss_cold in 22 of 51). `.ic` acts in the transients only,
  not in `op`; the comparator's static current is now read at the first
  point of the first transient (latch set by `.ic`) and again in the reset
  phase before the second decision. Every sample gives a figure: 6 of 6 at
  ss_cold and at ff_hot (offset, schematic), 200 of 200 at tt (extracted).
- **A check that the extracted core cannot serve was dropped.** The offset
  deck checked BB - INN2 (no current in stage 2's Rf) at its operating
  point; INN2 is not a labelled net of the drawn core, so the check is gone
  and P2 - VREF and BB - VREF remain. Labelling INN1 and INN2 in the core's
  top cell would bring it back; not done in this issue.
- **The det bench drove ideal gates with 1 ps edges.** It now feeds the
  carrier from the 50 ohm source through pw_xfmr with 10 ns edges into
  pw_core (its real stage 1 on DET), biased by pw_bias, and prints C at DET
  at 50 MHz. One core serves every analysis: Z_L is the admittance across
  RFP-RFN less that of a passive copy of pw_xfmr (the same Z_L as a separate
  core copy to the digit, det at tt). The three-copy bench took 441 s at tt
  in the CI run (load ~13 on 8 cores); the one-copy bench 98 s (det, tt,
  load ~8).

## Run time

Measured in the CI run on a clean clone of commit 483c753 (`bash .ci/run`,
8 cores, nothing else on the machine): 1503 s (25.0 min) wall, exit 0. The
longest run of each bench, from its run folder's first to last write,
against its time-out (30 min unless set):

| configuration | bench | longest run | time-out | within half? |
|---|---|---|---|---|
| puffwake | burst | 787 s | 1800 s | yes (900 s) |
| puffwake | det | 136 s | 1800 s | yes |
| puffwake | noise | 58 s | 1800 s | yes |
| puffwake | offset (one sample) | 52 s | 1800 s | yes |
| puffwake | corr | 33 s | 1800 s | yes |
| puffwake | power | 20 s | 1800 s | yes |
| puffwake | startup, pm, s11 | 6, 4, 2 s | 1800 s | yes |
| puffwake_cross | det | 124 s | 1800 s | yes |
| puffwake_cross | offset, startup, pm | 42, 6, 4 s | 1800 s | yes |
| puffwake_core | s11 | 3 s | 1800 s | yes |

Check times in that run: puffwake_core 15 s (DRC 7 s), puffwake_cross
202 s, puffwake 1257 s of spec and 27 s of faults. Under a heavier load the
burst is slower: in the CI run of commit 581ad5c, with six recorded bursts
sharing the 8 cores (load ~14), its longest run was 1132 s, past half its
time-out; the first CI run of this issue (commit 9fa0b7a, the three-copy
det bench, recorded runs beside it) took 2910 s.
