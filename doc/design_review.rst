puffwake — design review table
==============================

Each finding of the design review made before the build (DR1 to DR21, all
rounds), of its second round (cases SR1 to SR3), of the build itself (F1 to
F4) and of the reviews of the built receiver (M1 to M24), with its
failing case, its severity, the fix (or the reason for none), the test or run that covers it,
and its state. Rows and benches are those of the sign-off configurations
(``signoff/puffwake.toml``, ``signoff/puffwake_core.toml``,
``signoff/puffwake_cmp.toml``, ``signoff/puffwake_bias.toml``,
``signoff/puffwake_rx.toml``, ``signoff/puffwake_cross.toml``); "CI" is the whole sign-off inside
``bash .ci/run`` on a clean clone; "BENCH, CORNER" is ``signoff sim
signoff/puffwake.toml BENCH --corner CORNER``. Figures are on the extracted
core unless the row says schematic.

Severity: **high** (a binding row fails or passes by chance), **medium** (a
budget or margin is lost; the row may still pass), **low** (a measurement or
process fault).

State: **shown** (the named run shows the fix), **partly** (the rest is
said), **open** (on ``signoff/pending``), **not built** (the part is not
built yet; on ``signoff/pending``).

.. list-table:: Design review before the build (both rounds)
   :header-rows: 1
   :widths: 5 14 18 6 20 20 17

   * - id
     - finding
     - failing case
     - severity
     - fix (or the reason for none)
     - test or run
     - state
   * - DR1
     - Framing on the first rising edge fails
     - With the threshold at VREF the idle level follows offset and noise: a part with +5 mV offset idles at DOUT = 1, chip 1 makes no edge and the correlator frames on chip 3.
     - high
     - The correlator tests the 16-sample preamble template at every sample (at first <= 2 disagreements; since F1, <= 1 of the 12 samples that are not an off chip's first two), keeps candidate paths, drops a path on a Manchester violation and wakes only on the 16-bit match; it never frames on the idle level.
     - ``corr`` bench (row ``corr_bench``); ``burst`` at tt, -40 dBm, with -20 and +20 mV at INN (row ``burst_m40_vos``); the model's 200 frames after random idle gaps and 10 ms of idle noise.
     - shown: ``corr`` 0 failures and ``burst_m40_vos`` both bits at -20 and +20 mV (CI); the model's 200 frames after random idle gaps: 0 missed, 10 ms of idle noise: 0 wakes (``make review-model``, tt)
   * - DR2
     - The -40 dBm decision margin is near zero at the corners
     - A = 120 mV and a worst realisable decision level of ~0.2 A leave 17-20 mV against 20 mV offset plus noise at ff_hot.
     - high
     - A >= 200 mV at every corner (R_p 16 k rppd, body at DET, C_in <= 32 fF); stage bandwidth ~4-6 MHz; a chip decided from its late samples; offset aimed at 14 mV 3 sigma.
     - ``burst`` prints ``worst_on_mv``, ``worst_off_mv`` (rows ``burst_margin_on``, ``burst_margin_off`` >= 40 mV, every corner); ``make review-dr2``: the worst corner at CLK phases 0, 31, 62, 94 ns with -20 and +20 mV at INN; the model's 1000 frames.
     - shown: margins >= 65.8 mV at every corner (burst, CI); at ff_hot over four CLK phases and +-20 mV: both bits in all 8 runs, margins >= 41.0 mV (``make review-dr2``); the model's 1000 frames at ff_hot, -40 dBm: 0 missed at +20 and at -20 mV with the F1 correlator (``make review-model``'s cases; 1 missed at -20 mV before it)
   * - DR3
     - DET's capacitor erases the off chips at -10 dBm
     - A 3.5 pF DET falls at I_tail/C = 0.85 V/us, so an isolated 500 ns off chip is not seen; clipped shelves recover 10x slower.
     - high
     - No filter capacitor at DET: C at DET 174 fF (det, tt, extracted); clamps across each Rf; the OTA at 20 uA for the clip recovery.
     - ``det`` (carrier through pw_xfmr, pw_bias, the real stage 1): ``det_fall_ns`` (row ``det_fall`` <= 60 ns every corner, ``x_det_fall`` at the crossings), ``cdet_ff``; ``burst`` at -10 dBm: ``min_off_run`` (row ``burst_m10_off_run`` >= 3); ``make review-m10-phase``.
     - partly: DET recovers in 39 / 49 / 31 ns (det, tt / ss_cold / ff_hot, CI) and 34 to 49 ns at the nine crossings (CI); C at DET 174 fF (det, tt); the -10 dBm burst decodes with a shortest off run of 3 samples at CLK phases 0, 31, 62 and 94 ns with the OTAs' X clamp (burst, tt, one run each; the row at 62 ns in CI): findings F1, M12
   * - DR4
     - A slow ramp measures the shelf; an ideal VREF hides kickback
     - A ramp of 50 mV in 100 us shifts each trip by 9 mV; an ideal VREF hides the StrongARM's kick on the real, high-impedance VREF.
     - medium
     - Stage 2's share from the operating point; the comparator's trip by bisecting a source in series with the real VREF at INN, in the same run; 5 pF at VREF.
     - ``offset``: row ``offset_dr4`` (+10 mV at stage 2's input reads 10 +- 0.5 mV, tt; ``x_offset`` at the crossings); ``make review-dr4``: ideal against real VREF, within 2 mV.
     - shown: ``offset_dr4`` 10.06 mV (CI) and 9.94 to 10.12 mV at the crossings (CI); ideal against real VREF -0.56 against -0.81 mV, 0.25 mV apart (``make review-dr4``)
   * - DR5
     - The offset row passes or fails with the seed
     - With 17 mV of 3 sigma, mean + 3 sigma from 50 samples exceeds 20 mV in 9 % of seeds.
     - medium
     - Aim 3 sigma <= 14 mV and abs(mean) <= 2 mV; equal kickback at both inputs; the SR latch starts from .ic in every sample, its static current read at the first transient point.
     - row ``offset`` (50 samples, tt, CI); ``make review-dr5``: 200 samples at tt, ss_cold and ff_hot.
     - shown: the 50-sample row -12.22 to +8.33 mV (CI); 200 samples, all 200 with a figure in that run (a later run at tt gave 198: F3): 3 sigma 9.76 / 8.47 / 12.71 mV, mean -0.78 / -0.39 / -1.23 mV at tt / ss_cold / ff_hot (``make review-dr5``)
   * - DR6
     - A failed operating point passes silently
     - ngspice replaces a failed point by a short transient; PM, noise and offset are then taken at a wrong bias.
     - high
     - Every deck checks its own operating point and prints no figure when it is off; long transients start from a settled point.
     - each deck's check; ``startup`` from 0 V, from a 1 us ramp and from its stuck state (row ``startup``, every corner; ``x_startup`` at the crossings).
     - shown: start_ok = 1 at every corner and the nine crossings (CI); the offset bench's latch defined in every sample (design notes)
   * - DR7
     - Comparator and correlator act on one CLK edge
     - Flops that sample on CLK rising catch small decisions a cycle late, with hold and metastability risk once a clock tree adds delay.
     - medium
     - The correlator samples DOUT on CLK falling; the flow's SDC gives DOUT an input delay from CLK rising.
     - static timing of the DOUT path in the flow (rows ``flow_setup``, ``flow_hold``: SDC input delay of DOUT from CLK rising, -max 20 ns, -min 2 ns); ``make review-dr7``: the burst with the correlator's clock alone delayed 0, 0.5 and 2 ns.
     - shown: DOUT path slack 37.8 ns setup, 64.1 ns hold (flow, scratch run before CI; CI figures in the datasheet); one sample stream at all three delays, 38 samples, both bits (``make review-dr7``, tt, -40 dBm, design notes)
   * - DR8
     - rhigh moves everything that rests on R
     - rhigh is -25 % at bcs and -2300 ppm/K: R_p, Rg Cg and the bias current move together at ff_hot.
     - medium
     - R_p, Rf, Rg and the bias resistors in rppd.
     - ``pm`` prints ``tau1_us``, ``tau2_us``; ``det`` prints ``a_est_mv`` (row ``det_a_m40``, every corner).
     - shown: tau 2.47 / 2.97 / 2.02 us at tt / ss_cold / ff_hot (pm, schematic networks); A estimate >= 245 mV at every corner and >= 249 mV at the crossings (CI)
   * - DR9
     - The body effect divides the detector's gain by n
     - With the body at VSS the gain is ~25 % lower.
     - medium
     - A PMOS pair with its body at DET in its own n-well (drawn: the pair's well is DET).
     - ``det``: ``ddet_m40_mv`` (row ``dv_det_m40`` >= 2 mV, tt).
     - shown: 3.18 mV at tt (det, CI)
   * - DR10
     - The shelf capacitors overrun the core
     - Rg <= 25 k and tau 2 us in both stages give 160 pF of MIM, ~0.14 mm2 of core.
     - medium
     - Stage 2 Rg 98.5 k, Cg 25.1 pF; stage 1 Rg 24.6 k, Cg 100.3 pF; Cg as arrays of 64.6 um MIM units.
     - the layout script and the sign-off print ``pw_core.area_um2``; ``noise`` and ``pm`` rerun.
     - shown: 116,926 um2 against 150,000 um2 (``make layout``, CI)
   * - DR11
     - A linear model hides the large-signal failures
     - At -10 dBm the detector peak-detects, DET slews and the stages clip; a linear model would pass.
     - high
     - The model carries the detector's whole law (n U_T ln I0), DET's floor and slew-limited recovery, the stages' clamps, rails and slew, a railed stage's open loop (Cg from the Rf-Rg divider) and its recovery time from the low rail (fitted on the rf deck's -10 dBm carrier), and the comparator's input RC.
     - ``make review-model``: the model's -10 dBm burst (chips 1010 0110) against the transistor burst at tt, CLK phases 0 and 62 ns: DOUT's edges within 60 ns.
     - partly: at phase 0 the five edges agree within 1.7 ns; at phase 62 ns the falling edges agree and the two rising edges after a carrier comes on are one CLK period late in the model (its BB falls from the high rail ~20 ns slower, and the sample lands on the other side); listed miss (design notes, "Model")
   * - DR12
     - The burst's A is read after the shelves' droop
     - BB read 450 ns into the first on chip kept ~0.66 of the step at ff_hot: 174 mV against a budget set on the undrooped step.
     - medium
     - A is the step before the droop (BB at 150 and 450 ns into the first on chip, extended back to the chip's start); the decision margins carry the budget. No circuit change.
     - ``burst``: ``bb_step_mv`` (row ``burst_a_m40`` >= 200 mV), ``worst_on_mv`` and ``worst_off_mv`` (rows ``burst_margin_on``, ``burst_margin_off`` >= 40 mV), every corner.
     - shown: A 358 / 400 / 281 mV; worst on / off 125 / 75, 179 / 86, 84 / 66 mV at tt / ss_cold / ff_hot (burst, CI)
   * - DR13
     - The model bench and its fault rerun break the CI budget
     - Each model run makes its own transistor runs; with the -10 dBm comparison at three corners and a fault rerun, CI needs 20-49 min more.
     - medium
     - The model bench in CI carries only its rows; the long comparisons are make targets, run once.
     - CI time on 8 cores, measured once; the make targets' tables.
     - shown: the model bench carries only its rows (block decks and 12 frames a level, 100 at -45 dBm), about 5 min a corner alone; the DR1, DR2, DR11 and second-review runs are ``make review-model``; CI time in the design notes
   * - DR14
     - Circuit faults can't reach rows that simulate the extracted core
     - A patch to spice/pw_det.spice changes nothing once pw_core is simulated from its layout; unlabelled probes crash under a layout fault.
     - medium
     - Faults aimed at a view that their row simulates; DET, OUT1 and P2 are nets of pw_core and labelled in its top cell.
     - faults ``ota_miller_tenth`` (pm's schematic networks, row ``pm_stage1``), ``ota_diode_open`` (the layout script, ``make layout``, LVS), ``cmp_inp_quarter`` (pw_cmp's INP device at a quarter width, undrawn block, row ``model_address``), ``corr_reset_bit_o`` (RTL, row ``corr_reset``), ``corr_one_path`` and ``corr_early_wake`` (RTL, row ``corr_bench``).
     - shown: every fault caught in CI (datasheet's run); ``cmp_inp_quarter`` moves the model's trip to 113 mV at ff_hot and fails 8 / 3 / 8 frames at tt / ss_cold / ff_hot with amp_err_pct unchanged (model, before CI); a first try, pw_bias's OTA mirrors at half width, moved amp_err_pct to 7.8-9.6 % and failed no row (design notes)
   * - DR15
     - Recorded runs made before the sizes freeze describe an unsigned netlist
     - A resize after drawing forces a redraw, a new extraction and a new transformer.
     - medium
     - Sizes frozen (RZ 40 k, no CF at DET), then drawn, extracted and the transformer re-solved from the extracted core's Z_L (710.0 - 3295.8j, det, tt), then the recorded runs.
     - the recorded tables name the extracted core and the committed pw_xfmr (design notes, "Recorded runs").
     - shown: every recorded run is on the extracted core with the re-solved pw_xfmr
   * - DR16
     - Failing crossings can't become rows of a locked corner
     - Six of nine crossings change process or passives, so they need corners; added to the main configuration they rerun every row.
     - medium
     - The project's own configuration puffwake_cross with the crossings as corners and rows on short benches; the bursts at the crossings a make target.
     - CI runs puffwake_cross whole (rows ``x_det_a_m40``, ``x_det_fall``, ``x_pm_stage1``, ``x_pm_stage2``, ``x_startup``, ``x_offset``); ``make cross-bursts``.
     - shown: puffwake_cross SIGNOFF PASS (CI) after RZ 40 k (PM1 59.8 -> 66.9 deg at ff_cold_lv) and no CF at DET (det_fall 69.6 -> 48.5 ns at ss_hot_lv); the bursts at the crossings: both bits at all nine, margins >= 56.8 mV (``make cross-bursts``, design notes)
   * - DR17
     - The 915 MHz match rests on an external capacitor that no corner moves
     - With 100 fF of shunt C held ideal, -20 fF gives abs(S11) -6.8 to -7.4 dB at k 0.75 to 0.85 at 915 MHz.
     - medium
     - Not built: the 915 MHz band is later work.
     - none yet
     - not built
   * - DR18
     - A at -40 dBm is 20 to 25 % lower at 915 MHz
     - Q_XL2 4.98 against 3.57 and the secondary's coil R near the load's series R: the gain to R_p is about 1 dB lower.
     - medium
     - Not built: the 915 MHz band is later work.
     - none yet
     - not built
   * - DR19
     - Faults stop reaching their rows once the comparator and bias are drawn
     - A patch to a drawn block's SPICE file changes nothing that the rows simulate (DR14 again).
     - high
     - Fixed: every fault on a drawn block patches its schematic and its layout script together with build = "make layout" (ota_miller_tenth, cmp_inp_quarter, bias_startup_off), so LVS matches and the extracted netlist carries the slip; cmp_inp_quarter aims at the comparator's row in puffwake_cmp and, in puffwake, at model_address_tt (model_address at tt: a fault reruns its row one corner after another); bias_startup_off at the bias's row; the layout-only faults cmp_latch_swap, bias_k_ratio_slip and ota_diode_open at LVS.
     - CI: each [[fault]] of the six configurations caught
     - fixed
   * - DR20
     - The comparator's own row and the flow's SDC must agree on DOUT's time
     - The SDC gives DOUT 20 ns from CLK rising; a comparator row allowing more passes a part with negative real slack.
     - medium
     - Fixed: t_dout_ns = 20 lives only in flow/dout_delay.sp, which the comparator's deck includes and the SDC reads; row cmp_resolve (puffwake_cmp) needs slack_ns = t_dout_ns - t_res >= 0 at every corner on the extracted comparator, +-1 mV about the IP's VREF.
     - row cmp_resolve (puffwake_cmp); flow_setup on the same SDC
     - fixed
   * - DR21
     - The additions overrun the CI budget
     - The burst's 40 ps step makes a 915 MHz burst cost the same as a 2.45 GHz one; more configurations add their runs and fault reruns.
     - medium
     - In part: the burst's step is a tenth of the carrier's period (tstep = 0.1/fc, 40.8 ps at 2.45 GHz); KLU in the burst, det, pm and model decks; the det deck on trap; the offset's trials at up to 0.5 ns (19 s a sample); the comparator fault reruns the model at tt alone (row model_address_tt). The CI run of commit c0374a4 took 41.7 min wall and 185.5 CPU-min on 8 cores (about 93 min on 2 cores, within 120), and that of commit 5b3d374, the same decks, 46.8 min and 214.4 CPU-min: over the 40 min and 180 CPU-min. Every bench's longest run was within half its time-out in the first, but not the bursts in the second (909 to 1024 s of 1800). The next lever, the correlator after the burst's transient in place of d_cosim (its bridges cut the carrier's steps to about 15 ps), is not built.
     - CI's wall and CPU time and each bench's longest run (design notes, "Run time")
     - partly: open items ``ci-budget`` and ``burst-time`` on ``signoff/pending``

.. list-table:: Second round of the review before the build, and findings of the build
   :header-rows: 1
   :widths: 5 14 18 6 20 20 17

   * - id
     - finding
     - failing case
     - severity
     - fix (or the reason for none)
     - test or run
     - state
   * - SR1
     - The -40 dBm level budget did not close at the hot corner with R_p = 10 k
     - A = 174 mV at ff_hot in the first cut's burst (drooped figure).
     - high
     - R_p 16 k and input C 18.8 fF (Q_L 4.6); A measured before the droop (DR12).
     - rows ``det_a_m40`` and ``burst_a_m40`` (>= 200 mV every corner).
     - shown: A estimate 318 / 409 / 245 mV and A before the droop 358 / 400 / 281 mV at tt / ss_cold / ff_hot (det, burst, CI)
   * - SR2
     - A neighbour's address shifted by one bit wakes the receiver
     - The 16 bits of a longer frame match the address one bit early.
     - high
     - pw_corr wakes only when a Manchester violation follows the 16-bit match.
     - ``corr`` bench: 0x2468 frames after idle ending 1111 0000 and after 400 random idles; fault ``corr_early_wake``; the model's 1000 one-bit-shifted neighbour frames at -40 dBm.
     - shown: ``corr`` 0 failures; the planted fault fails the bench (CI); the model: 0 wakes in 1000 neighbour frames (``make review-model``, tt)
   * - SR3
     - Idle chatter can take both candidate paths
     - A path framed on chatter just before the preamble evicts the true frame.
     - high
     - Three paths; a match one or two samples after a live path's start starts nothing; no live path is evicted.
     - ``corr`` bench: idle ending 111100001 then a frame, 2000 frames after random idle; fault ``corr_one_path``; the model's 2000 frames after random idle.
     - shown: ``corr`` 0 failures; the planted fault fails the bench (CI); the model: 0 of 2000 frames missed (``make review-model``, tt)
   * - F1
     - The -10 dBm burst decodes or not with the sampling phase
     - The -10 dBm burst at tt decodes at the bench's CLK phase but not 62 ns later: ``bits_ok`` 0, shortest off run 2 (extracted); first seen with a 0.8 us lead-in on the schematic.
     - high
     - The stages' recovery from the clip delays DOUT's falling edges by up to 2 samples. The correlator's template no longer compares an off chip's first two samples (<= 1 disagreement of 12), and a path re-centres its grid on rising edges only. Three recorded attempts (design notes, "Correlator"). Then the stages' recovery itself shortened by an X clamp in each OTA (M12).
     - ``corr`` bench: late falls of 60 to 250 ns at four phases after each idle kind; the ``model_address`` row; ``make review-m10-phase`` (transistors, tt, CLK phases 0, 31, 62, 94 ns); ``make review-model``.
     - shown, but for the off run: the model frames 0 wrong from -40 to 0 dBm at every corner, 30 frames a level (design notes, "Correlator"); the transistor burst decodes both bits at CLK phases 0, 31, 62 and 94 ns (``make review-m10-phase``), and since the OTAs' X clamp (M12) its shortest off run is 3 samples at each of them; the ``model_address`` row: 0 frames wrong at every corner, and the fault ``cmp_inp_quarter`` caught (CI of fa310a2)
   * - F2
     - Gear at 40 ps damps the 2.45 GHz carrier
     - DET's step at -40 dBm read 2.40 mV at 40 ps (gear, reltol 1e-3) against 3.18 mV at 20 ps and 3.19 mV at 10 ps (det deck, tt): the model's first rf deck read A 274 mV.
     - medium
     - The model's rf deck runs trap at 40 ps (3.11 mV; A 355 mV against the burst's 358 mV at tt). The burst keeps gear: its A agrees with the trap run.
     - the model bench's rf deck (``amp_err_pct``, every corner); design notes, "Model".
     - shown: amp_err_pct 0.1 / 0.25 / 3.6 % at tt / ss_cold / ff_hot (model, before CI; CI figures in the datasheet)
   * - F3
     - The offset deck's operating point fails in 2 of 200 mismatch samples
     - Sample 174: the DC point failed, ngspice ran its transient point, P2 and BB were off (BB - VREF 0.559 V) and the deck printed no figure; sample 134 stopped on "timestep too small" (tt, extracted, 200 samples).
     - low
     - None yet: both are runs that print no figure, as DR6 asks, not parts that fail; the CI row's 50 samples do not include them.
     - ``make plot-offset`` (200 samples, tt).
     - open: 198 of 200 with a figure, mean +- 3 sigma -10.40 to +8.90 mV (design notes, "Recorded runs")
   * - F4
     - The routed correlator drew 98.6 uW
     - With the analog 58.8 uW the total was 157 uW against the 100 uW goal: 132 flip-flops at 8 MHz, ~40 fJ a flip-flop a cycle of clock-pin energy in the typical Liberty, and 26.8 uW of clock tree.
     - high
     - Clock gating with the library's sg13g2_lgcp_1 on an inverted clock (the same cycles), per path and on the outputs; 101 flip-flops; CTS without latency-balancing buffers. Seven recorded attempts (design notes, "Correlator power").
     - ``flow`` bench (``power_uw``, goal ``power_total_uw``); the corr bench and a lockstep bench against the former RTL.
     - shown: 29.8 uW routed (scratch run), 27.6 uW with the F1 correlator (CI of fa310a2), 0 mismatches in 1.1 M lockstep checks of the gated RTL against the RTL before the gating

.. list-table:: Review of the built receiver: the model and the recovery after a strong signal (M1 to M9)
   :header-rows: 1
   :widths: 5 14 18 6 20 20 17

   * - id
     - finding
     - failing case
     - severity
     - fix (or the reason for none)
     - test or run
     - state
   * - M1
     - The model's verdict depends on the machine
     - A clean clone read ``model_address`` 1 at ff_hot (1 of 12 frames at -15 dBm), so ``cmp_inp_quarter`` "can catch nothing"; another machine read 0. The blocks raced on one step edge, the low-rail hold started on a comparison that rounding decided, the parameters were written to 9 digits (the written hold replayed 167 ns late at ff_hot).
     - high
     - One ordered step in which every block reads the step before's outputs; stimulus off every step and CLK edge; stages stepped in the deviation from their target (a settled stage stays to the bit); the hold counted in whole steps from the target's release; parameters written at full precision (repr), per-step factors from the bench.
     - The model bench's replay check (every corner: each stage's recovery crossing on the written package within one step of the fit, or no figure); ``make review-model-perturb`` (every real parameter moved by 1e-7, the same addr_errors); tests: the package read back exactly, a settled stage exact, the hold from the release, the short perturbation test.
     - shown: replay within one step at tt / ss_cold / ff_hot (crossings equal to the fit's, model bench); ``make review-model-perturb``: addr_errors 0 / 0 / 0 as written and moved by 1e-7, equal to the bench's own (rec_errors and BER equal too)
   * - M2
     - The coupler is linear in the model
     - 200 ns after the rf deck's -10 dBm carrier P2 - VREF is 49.9 / 59.3 / 37.7 mV on transistors, 37.6 / 40.9 / 32.1 mV in the model (tt / ss_cold / ff_hot).
     - high
     - The rb deck sweeps Rb's I(V) at each corner (P2 - VREF from -1.1 to +1.1 V); C_c charges through it (C = TAUC g0, so the small-signal fit holds at rest), linearly implicit.
     - The model bench prints the P2 comparison at every corner (CI) and the recovery agreement on the rec deck.
     - shown: 60.3 / 82.3 / 41.5 mV against 50.5 / 60.0 / 37.7 mV (model bench, commit of this table); the model errs high, so its recovery is the longer
   * - M3
     - The address row never puts a weak frame after a strong one
     - Levels only rose, 12 frames a level, half of them the own address; on transistors a -40 dBm burst 2.5 us after a -10 dBm burst is misread at all three corners.
     - high
     - Levels in both orders, 25 own and 5 other frames a level and order (50 own a level); in the falling order each level is entered from a -10 dBm frame, with the stated recovery as the gap where the level falls by more than 10 dB; 10 strong-weak pairs at that gap (row ``model_recovery``).
     - Rows ``model_address`` and ``model_recovery`` at every corner (CI); the counts are checked by the bench (fewer than 50 own frames a level in both orders gives no figure).
     - shown: 0 frames at every corner in both rows with the stated 14 us (model bench, ``make review-model-recovery``)
   * - M4
     - ``ber_m45`` is not the receiver's BER
     - It came from an aligned reader that knew the sent chips and counted no missed frame: 2.5e-4 at ff_hot beside 92 of 1000 frames missed; 1600 bits cannot show 1e-3.
     - medium
     - The correlator's decoded bits, each in its bit's slot by time, a slot without its bit an error (a missed frame 16); ``fer_m45`` beside it; 188 frames (3008 bits) in CI; 30,000 bits at each corner recorded. The aligned reader is gone.
     - Row ``model_ber`` (stretch) and ``model_fer`` (measured), every corner (CI); ``make review-model`` case ber30k.
     - shown; the stretch row is not met at ff_hot: 3008 bits 0 / 0 / 5.3e-3 (FER 0 / 0 / 1.6 %, model bench); 30,000 bits 0 / 0 / 3.4e-3, 17 of 1875 frames missed at ff_hot
   * - M5
     - ``model_agreement`` restates its own fit
     - The detector's n came from the same -40 dBm step that gives the transistor amplitude.
     - medium
     - n and GX fitted at -30 and -20 dBm (the rf deck's second transient); the -40 dBm step is a prediction (within 1.7 % of the transistors' at every corner).
     - Row ``model_agreement``, every corner (CI).
     - shown: 2.1 / 0.7 / 5.1 % (model bench)
   * - M6
     - The comparator's noise is not in the model
     - Only DET's noise entered; the decision noise was zero.
     - low
     - The cmpn deck's estimate from ``.noise`` of the input stage held at one point of its integration window (an estimate: no periodic noise analysis), drawn at each decision.
     - The model bench (``SIGMA_CMP`` printed, every corner).
     - shown: 0.71 / 0.59 / 0.81 mV rms
   * - M7
     - The receiver's recovery after a strong signal is neither measured nor short
     - A -40 dBm burst 2.5 us after the last on chip of a -10 dBm burst reads wrong at all three corners (transistors); BB sits up to 0.6 V off VREF while the shelves and the coupler recover.
     - high
     - Measured and stated (datasheet, "Recovery"). Not shortened: the aim of 5 us with the -40 dBm margins within 10 mV of their values without the strong burst is not met; two attempts recorded (design notes, "Recovery after a strong burst"); the lever found (stage 1's output swing limited near its idle level) is not a design yet.
     - ``make review-recovery GAP=5``, ``GAP=8``, ``GAP=10`` (transistors, three corners); ``make review-model-recovery`` (the model's search).
     - partly: transistors decode both bits 10 us after a -10 dBm burst at every corner (5 us fails at ff_hot); at 8 us tt decodes (worst off level 6.2 mV), ss_cold and ff_hot stopped on 'timestep too small' at 12 and 13 us (no figure); model 8 / 6 / 7 us after a burst, 11 / 13 / 8 us after a frame; open: ``recovery-5us`` on ``signoff/pending``
   * - M8
     - The model costs 0.67 s of Icarus a frame
     - The detector's 60-term series ran at every 2.5 ns step; 50 own frames a level in both orders would not fit CI.
     - low
     - The law only where the envelope moves; per-step factors from the bench; static tasks.
     - The model bench's time a corner (design notes, "Run time").
     - shown: about 0.2 s a frame; the model bench 7.7 min a corner alone at tt (decks 5.6 min, frames 2.2 min; design notes); with pw_bias and pw_cmp extracted 9.6 min (decks 7.5 min, frames 2.0 min; the comparator fault's run at tt in the CI run of commit c0374a4)
   * - M9
     - The stages' railed state was wrong at large signals
     - Found here on the rec deck (a -10 dBm burst forced at DET, tt): stage 1 came back +342 mV over rest against the transistors' +181 mV; stage 2 stayed on its high rail ~0.5 us too long and undershot less.
     - high
     - The loop opens when the target lies beyond a rail, not only when the output is within 1 mV of it; INN's share of the output's excursion while the loop is open (BR) fitted per stage on the rec deck.
     - The model bench: BR printed and the recovery agreement (P2 and BB, 2 to 8 us after the burst, transistors against the model's chain) at every corner (CI).
     - shown: stage 1 within 2 mV through 12 us; BR1 0.0998 / 0.1008 / 0.0999 (1/G 0.1008); BB within ~10 mV from 7 us at tt on the transistors' P2

.. list-table:: Review of the built receiver: the start-up, the benches and the records (M10 to M24)
   :header-rows: 1
   :widths: 5 14 18 6 20 20 17

   * - id
     - finding
     - failing case
     - severity
     - fix (or the reason for none)
     - test or run
     - state
   * - M10
     - The start-up is not shown from the state that it exists to leave
     - The startup bench started every node at 0 V with a supply step, which starts the beta multiplier by its own loop gain whatever the start-up does; no fault touched the start-up.
     - high
     - A third copy starts from the stuck state (PMOS gates held at VDD, NMOS gates at VSS by switches of 1 kohm, the supply up, released at 0.1 us on a 10 ns edge); ``start_ok`` needs every current of every copy within 30 % within 20 us of release and there to 4 ms; the start times are printed; fault ``bias_startup_off`` (MSK's gate at VSS).
     - Row ``startup`` at every corner and ``x_startup`` at the crossings (CI); the fault reruns the row.
     - shown: from the stuck state 0.113 / 0.105 / 0.135 us at tt / ss_cold / ff_hot (startup at each corner); with the fault the core leaves the stuck state by leakage in 4.1 us at tt and 0.40 us at ff_hot, but only after 203 us at ss_cold, so the row fails there and the fault is caught
   * - M11
     - VCT settles slowly from the stuck state at ss_cold
     - Found here: VCT starts at 0.10 V, above its point, where its pseudo-resistor saturates; VCT and DET come within 1 mV after 4.6 ms (0.78 ms from 0 V); DET peaks at 0.48 V.
     - medium
     - None yet.
     - Scratch 20 ms run of the startup deck's circuit at ss_cold.
     - open: ``vct-stuck`` on ``signoff/pending``
   * - M12
     - ``burst_m10_off_run`` is judged only at CLK phase 0 ns, where it passes
     - At 62 ns the shortest off run was 2 samples (listed miss then); the recovery from the clip less the fall's delay was 158 ns against the 125 ns period.
     - high
     - An X clamp in each OTA (an NMOS diode from X to OUT) keeps the second stage out of deep saturation on the low rail: the recovery less the fall's delay is 119 ns. Three attempts recorded (design notes, "An off chip still read 2 samples at CLK phase 62 ns"). The row runs at 62 ns.
     - Row ``burst_m10_off_run`` at 62 ns (CI); ``make review-m10-phase`` (0, 31, 62, 94 ns).
     - shown: shortest off run 3 at all four phases (burst, tt, extracted, one run each); the row in CI (datasheet)
   * - M13
     - The phase-margin loops are schematic
     - The extracted core puts 77 fF on OUT1 (57 fF of it C_c's bottom plate), 41 fF on P2, 19 fF on INN2 and 58 fF on BB, none of them in the pm bench.
     - medium
     - The pm bench is a command bench that reads pw_core's capacitors from the run's extracted netlist and adds them to the loops' nets (DET, INN1, OUT1, P2, INN2, BB and each OTA's inner nets); it checks the loops' bandwidths against the extracted core in closed loop.
     - Rows ``pm_stage1``, ``pm_stage2`` at every corner, ``x_pm_stage1``, ``x_pm_stage2`` at the crossings (CI); fault ``ota_miller_tenth``.
     - shown: PM1 69.3 / 72.5 / 66.5 deg, PM2 84.7 / 96.6 / 73.4 deg at tt / ss_cold / ff_hot with the capacitances (pm at each corner); worst crossing PM1 64.2 deg
   * - M14
     - The stages' closed-loop bandwidths are stated nowhere
     - The specification gives each stage 2 MHz; stage 1 closes at 11 to 12 MHz and stage 2 at 5 to 7 MHz.
     - low
     - The pm bench prints each stage's -3 dB bandwidth at gain 10; the datasheet states them at every corner and the design notes give the reason for the figure (the -10 dBm recovery) and its cost.
     - pm at every corner (CI).
     - shown: stage 1 12.0 / 11.7 / 11.7 MHz, stage 2 5.96 / 5.32 / 6.55 MHz (pm at each corner)
   * - M15
     - The flow's power window had drifted
     - It spanned about 468 frames, 404 of them neighbour frames, where the notes said 64 own frames.
     - medium
     - The window is stated once (64 own frames, 27 us apart, random idle) and marked by the corr bench's ``power_window`` signal; the flow bench gives no figure unless the VCD's window holds exactly that.
     - Row ``power_logic`` and the goal ``power_total_uw`` (CI); the flow bench's readers' tests.
     - shown: 64 own frames, 0 others, 64 wakes over 1728 us; 27.78 uW (flow run of the window's commit)
   * - M16
     - The corr bench checks that a wake happened, not how many, and reads past its bit register
     - With more than 32 bits it indexed past bit 31, and a frame with two wakes passed: the planted ``corr_bit_valid_held`` passed the former bench with 0 failures.
     - medium
     - Each frame must give exactly 1 wake (own) or 0; the total equals the own frames sent; a frame's bits are exactly 16 and at most 16 are kept (more is a counted failure).
     - Row ``corr_bench`` (CI); faults ``corr_wake_twice`` and ``corr_bit_valid_held``.
     - shown: 0 failures; the two new faults fail 2161 and 104 frames (corr, scratch copies)
   * - M17
     - "DRC and LVS clean" says more than was run
     - Antenna rules are not run by the sign-off and density only on request.
     - medium
     - The kit's KLayout antenna deck runs on the drawn core in ``make test`` (``make antenna``), with a ``tool:`` row on ``signoff/pending``; every "DRC clean" names the rule sets that ran.
     - ``make antenna`` (CI); its tests (a long metal on a small gate fails).
     - shown: 0 antenna violations on pw_core, 31 rules
   * - M18
     - "Every sample gives a figure" beside F3's two samples
     - A later 200-sample run at tt gave 198 figures.
     - low
     - Each such sentence names its run and the F3 run beside it.
     - Reading the design notes and this table.
     - shown
   * - M19
     - The README's set-up omits tools that it needs
     - openroad, yosys, FLOW_HOME and Python 3.11 were checked but not named; ``make run`` checked the flow's tools it does not use.
     - low
     - The README names every tool that the set-up checks, and signoff's version; ``make run`` checks only what it uses.
     - ``make setup``, ``make setup-run`` (CI runs ``make test``).
     - shown
   * - M20
     - The datasheet's source column is typed in
     - The view of each figure was a fixed text per bench.
     - medium
     - The column is read from each row's runs: the blocks that the run instantiates and their view from its netlist (extracted by Magic or schematic); a ``tool:`` row says that values.csv's own column disagrees.
     - The datasheet generator's tests; the table of the CI run named there.
     - shown
   * - M21
     - The total power is typed by hand
     - It stood outside the generated table.
     - low
     - The goal ``power_total_uw`` is a line of the generated table, read from the sign-off's report.
     - The datasheet generator's tests; the CI run named there.
     - shown
   * - M22
     - Files refer to an issue, the plan and documents outside the repository
     - The interfaces pointed to another document for the ports; rows spoke of "the architecture's" budget.
     - low
     - The interfaces carry the ports; rows and notes speak of the level budget; this table names the review before the build.
     - Reading the repository's text.
     - shown
   * - M23
     - The run-time table predates the model and the flow
     - It was measured on a commit before both.
     - low
     - Measured again on a clean clone at the end: each bench's longest run and CI's wall and CPU time.
     - The CI run named in the design notes, "Run time".
     - shown (design notes, "Run time")
   * - M24
     - The datasheet's BER and sensitivity lines say less than they should
     - The BER paragraph gave no missed frames or corners; the sensitivity line did not say what the half-step convention gives.
     - low
     - Both added.
     - The CI run named in the datasheet.
     - shown
