# puffwake — the review table

Each finding of the design review of the plan ("puffwake — design review of
the plan") and of the second review of the plan, the test or run that covers
it, and its state. Rows and benches are those of the project's sign-off
configuration (`signoff/puffwake.toml`); a state names the run that showed
it. "tt" runs are `signoff sim signoff/puffwake.toml BENCH --corner tt`; the
whole sign-off is `make test`.

State words: **shown** (the named run shows the fix), **partly** (part of the
named check runs; the rest is said), **open** (built, but the run shows it
unmet; on the pending list), **not built** (the part does not exist yet; on
the pending list, with the issue that brings it).

## Design review of the plan

| id | finding | the test or run that covers it | state |
|---|---|---|---|
| DR1 | framing on the first edge fails | `corr` bench (row `corr_bench`): frames after idle all 0, all 1 and random, at sample phases 0, 31, 62, 94 ns, 32 frames each; `burst` at tt, -40 dBm, with -20 and +20 mV in series with the comparator's INN (row `burst_m40_vos`) | partly: `corr` bench 0 failures (row `corr_bench`); burst at -20 and +20 mV: both bits right (row `burst_m40_vos`); the model's 200 frames after random idle gaps and 10 ms of idle noise wait for the model (pending `model`) |
| DR2 | -40 dBm decision margin near zero at the corners | `burst` prints `worst_on_mv`, `worst_off_mv` at the decision samples; `det` prints `a_est_mv` (row `det_a_m40`, >= 200 mV every corner) | partly: worst decision levels 128 mV (on) and 78 mV (off) at tt, 187 / 88 mV at ss_cold (burst); the worst corner with CLK phases 0/31/62/94 ns and +-20 mV, and the model's 1000 frames, are not run yet (pending `review-runs`, `model`) |
| DR3 | DET's capacitor erases the off chips at -10 dBm | `det` prints `det_fall_ns` (row `det_fall`, <= 60 ns every corner); `burst` at -10 dBm prints `min_off_run` (row `burst_m10_off_run`, >= 3 samples); clamps across each Rf in pw_bbamp | partly: DET recovers in 29 ns (36 ns ss_cold, 23 ns ff_hot; det at each corner, with a 50 fF stand-in for stage 1's input that predates the OTA's doubled input pair: the C at DET with the real input is on the pending list, `review-runs`); the -10 dBm burst decodes both bits with a shortest off run of 3 samples (burst, tt, pin_dbm -10), after the OTA's current was doubled (design notes) |
| DR4 | a slow ramp measures the shelf; an ideal VREF hides kickback | `offset` bench: stage 2's share from the operating point, the comparator's trip by bisecting a source in series with the real VREF (5 pF at the comparator), one run a sample (15 s); row `offset_dr4`: +10 mV in series with stage 2's input reads 10 +- 0.5 mV | partly: row `offset_dr4` reads 10.09 mV (offset, tt); one sample takes about 15 s; the ideal-against-real VREF comparison (within 2 mV) is not run yet (pending `review-runs`) |
| DR5 | the offset row passes or fails with the seed | row `offset` (50 samples, locked); the 200-sample run outside CI | partly: the locked row passes, mean +- 3 sigma -11.2 to +8.8 mV over 50 samples (offset, tt, in the whole sign-off run); the 200-sample run outside CI is not made yet (pending `review-runs`) |
| DR6 | a failed operating point passes silently | every deck checks its own operating point and prints no figure when it is off (det, s11, pm, offset, burst, power, noise, startup); `startup` from 0 V and from a 1 us ramp (row `startup`, every corner) | shown: start_ok = 1 at tt, ss_cold and ff_hot (startup at each corner); the burst deck's supply check caught a metastable SR latch at ff_hot (design notes) |
| DR7 | comparator and correlator act on one CLK edge | pw_corr samples on CLK falling (rtl/pw_corr.sv); static timing in the flow; burst with the correlator's clock delayed 0, 0.5, 2 ns | partly: the falling-edge sampling is built and runs in every burst; the flow's timing and the delayed-clock bursts are not made (pending `flow`, `review-runs`) |
| DR8 | rhigh moves everything that rests on R | R_p, Rf, Rg and the bias resistor are rppd (spice/pw_det, pw_bbamp, pw_bias); `pm` prints `tau1_us tau2_us`, `det` prints `a_est_mv` | shown: tau 2.47 / 2.97 / 2.02 us at tt / ss_cold / ff_hot (pm at each corner); A estimate 320 / 418 / 243 mV (row `det_a_m40`, det at each corner) |
| DR9 | the body effect divides the gain by n | PMOS pair with its body at DET in its own n-well (spice/pw_det.spice); `det` prints `ddet_m40_mv` (row `dv_det_m40`, >= 2 mV at tt) | shown at tt: 3.20 mV (det, tt) |
| DR10 | the shelf capacitors overrun the core | stage 2: Rg 98.5 k, Cg 25.1 pF; stage 1: Rg 24.6 k, Cg 100.3 pF; `.noise` in the `noise` bench; `pm` reran | partly: the core's area waits for the layout (pending `pw_core-layout`) |
| DR11 | a linear model hides the large-signal failures | the model with the whole detector law, DET's slew, rails and clipped recovery; model against transistors at -10 dBm | not built: the model (pending `model`) |

## Second review of the plan (cases found by reading)

| case | finding | the test or run that covers it | state |
|---|---|---|---|
| SR1 | the -40 dBm level budget does not close at the hot corner with R_p = 10 k | R_p 16.0 k and input C 18.6 fF in pw_det (Q_L 4.6, the match kept); row `det_a_m40` (A >= 200 mV every corner); `burst` prints `bb_step_mv` | partly: A estimate 320 / 418 / 243 mV at tt / ss_cold / ff_hot (row `det_a_m40`); the transistor burst gives A = 242 mV at tt and 330 mV at ss_cold (burst, `bb_step_mv`); ff_hot: see the pending list and the design notes |
| SR2 | a neighbour's address shifted by one bit wakes the receiver | pw_corr wakes only when a Manchester violation follows a 16-bit match, so the address is the 16 bits just before the frame ends; `corr` bench: 0x2468 frames after idle ending 1111 0000 and after 400 random idles, none may wake | shown: `corr` bench, 0 failures; the model's frames wait for the model (its description carries the rule) |
| SR3 | idle chatter can take both candidate paths | pw_corr: three paths, a match one or two samples after a live path's start starts nothing, no live path is evicted; `corr` bench: idle ending 111100001 then a frame, and 2000 frames after random idle | shown: `corr` bench, 0 failures |
