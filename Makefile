# puffwake: set-up, the main run and the tests.
#   make run    the burst at typical on transistors, showing the decoded bits
#   make test   pytest, the antenna deck on each drawn block and the macro,
#               then the whole sign-off: the drawn core, comparator and bias,
#               the macro pw_rx, the crossings and the receiver (signoff run,
#               six configurations)
# Both install what they need first (make setup).
SHELL    := /bin/bash
PYTHON   ?= python3
CONFIG   := signoff/puffwake.toml
CONFIGS  := puffwake_core puffwake_cmp puffwake_bias puffwake_rx puffwake_cross puffwake
RUNDIR   := build/run
# the transformer: the extracted core's Z_L at 2.45 GHz (det bench, tt)
ZL       := 710.02-3295.8j

.PHONY: setup setup-run run test pytest antenna lef cdl signoff xfmr gmid charts layout clean review-dr2 review-m10-phase review-dr4 review-dr5 review-chain cross-bursts plot-s11 plot-offset review-dr7 review-model review-model-recovery review-model-perturb review-recovery flow plot-burst plot-model

# the tools each command needs: make run uses the first set, make test all
RUN_TOOLS  := ngspice iverilog vvp klayout magic signoff
TEST_TOOLS := $(RUN_TOOLS) netgen openroad yosys
define check_tools
	@for t in $(1); do \
	  command -v $$t >/dev/null || { echo "setup: $$t is not on PATH (the project needs it)"; exit 1; }; done
	@$(PYTHON) -c 'import sys; sys.exit(0 if sys.version_info >= (3, 11) else "setup: Python 3.11 or later is needed")'
	@[ -d "$${PDK_ROOT:-}/ihp-sg13g2" ] || { echo "setup: the IHP SG13G2 kit is not under PDK_ROOT"; exit 1; }
	@echo "setup: $$(signoff --version)"
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
endef

setup-run:
	$(call check_tools,$(RUN_TOOLS))

setup:
	$(call check_tools,$(TEST_TOOLS))
	@[ -d "$${FLOW_HOME:-}" ] || { echo "setup: FLOW_HOME (OpenROAD-flow-scripts) is not set"; exit 1; }

run: setup-run layout
	signoff sim $(CONFIG) burst --corner tt --at pin_dbm=-40 --at vos_mv=0 --out $(RUNDIR)
	@grep -hE "^(check|decoded):" $(RUNDIR)/spec/burst/tt_*/run.log

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout lef
	@mkdir -p build
	@echo "signoff/pending (open items):"; sed 's/^/  /' signoff/pending
	@rc=0; for c in $(CONFIGS); do \
	  echo "== signoff run signoff/$$c.toml"; \
	  signoff run signoff/$$c.toml 2>&1 | tee build/signoff_$$c.log; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || rc=1; done; \
	echo "verdicts:"; for c in $(CONFIGS); do echo "  $$c: $$(tail -n 1 build/signoff_$$c.log)"; done; \
	exit $$rc

test: pytest antenna cdl signoff

# generators (their outputs are committed with a header naming the command)
xfmr:
	$(PYTHON) -m puffwake.xfmr netlist --f 2.45e9 --k 0.8 --zs 50 --zl $(ZL) --coil-q 10

gmid:
	for c in tt ss ff; do $(PYTHON) -m puffwake.gmid --corner $$c; done

charts:
	$(PYTHON) -m puffwake.xfmr chart --k 0.8 --out doc/img/matching_chart.png
	$(PYTHON) -m puffwake.xfmr s11 --f 2.45e9 --k 0.8 --zs 50 --zl $(ZL) --coil-q 10 --out doc/img/s11.png

# datasheet plots (each caption names its command)
PLOTS    := build/plots

plot-s11: setup layout
	$(PYTHON) -m puffwake.plot_s11 --folder $(PLOTS)/s11 --out doc/img/s11_k.png

plot-offset: setup layout
	$(PYTHON) -m puffwake.plot_offset $(PLOTS)/dr5_tt --run --corner tt --samples 200 -j 3 --out doc/img/offset_hist.png

# the drawn blocks and the macro: build/gds/*.gds and doc/img/*.png (KLayout's Python, the kit's PCells)
LAYOUTS  := pw_core pw_cmp pw_bias pw_rx
layout:
	@for s in $(LAYOUTS); do \
	  if [ -n "$$PYTHON_EXE" ]; then $$PYTHON_EXE layout/$$s.py || exit 1; else \
	  KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/$$s.py || exit 1; fi; done

# the macro's abstract: Magic's LEF of build/gds/pw_rx.gds -> build/lef/pw_rx.lef
MAGICRC  := $${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
lef: layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pw_rx_lef.tcl > build/lef.log 2>&1 || { tail -20 build/lef.log; exit 1; }
	@test -s build/lef/pw_rx.lef || { echo "lef: build/lef/pw_rx.lef not written"; exit 1; }

# the macro's CDL netlist from its SPICE view -> build/cdl/pw_rx.cdl
cdl:
	$(PYTHON) -m puffwake.cdl spice/pw_rx.spice --top pw_rx --out build/cdl/pw_rx.cdl

# the kit's KLayout antenna deck on each drawn block and the macro: signoff
# runs no antenna rules, so this is the project's own check (fails on any violation)
antenna: setup layout
	@for c in $(LAYOUTS); do \
	  $(PYTHON) -m puffwake.antenna build/gds/$$c.gds --top $$c --work build/antenna/$$c || exit 1; done

# recorded runs on the extracted core (run once; their tables are in the
# design notes); each prints its table, a failed run stays in it
REVIEW   := build/review
WORST    := ff_hot
TABLE    := $(PYTHON) -m puffwake.runs table
MARGINS  := bits_ok,worst_on_mv,worst_off_mv,bb_step_mv,min_off_run
XCORNERS := ss_hot_lv ff_cold_lv ff_hot_lv sf_cold_lv sf_hot_lv fs_cold_lv fs_hot_lv ff_wcs ss_bcs
comma    := ,
space    := $(subst ,, )

review-dr2: setup layout
	-signoff sim $(CONFIG) burst --corner $(WORST) --at pin_dbm=-40 --at clk_ns=0,31,62,94 --at vos_mv=-20,20 --out $(REVIEW)/dr2
	$(TABLE) $(REVIEW)/dr2 --bench burst --figures $(MARGINS)

review-m10-phase: setup layout
	-signoff sim $(CONFIG) burst --corner tt --at pin_dbm=-10 --at clk_ns=0,31,62,94 --at vos_mv=0 --out $(REVIEW)/m10_phase
	$(TABLE) $(REVIEW)/m10_phase --bench burst --figures $(MARGINS)

review-chain: setup layout
	-signoff sim signoff/review_chain.toml burst --samples 4 --out $(REVIEW)/chain
	$(TABLE) $(REVIEW)/chain --bench burst --figures $(MARGINS)

review-dr5: setup layout
	for c in tt ss_cold ff_hot; do signoff sim $(CONFIG) offset --corner $$c --samples 200 --out $(REVIEW)/dr5_$$c || true; done
	for c in tt ss_cold ff_hot; do $(PYTHON) -m puffwake.runs stats $(REVIEW)/dr5_$$c --bench offset --figure vos_mv; done

review-dr4: setup layout
	-signoff sim $(CONFIG) offset --corner tt --samples 0 --at vt2=0 --at ideal_vref=0,1 --out $(REVIEW)/dr4
	$(TABLE) $(REVIEW)/dr4 --bench offset --figures vos_mv,vos_cmp_mv,kick_mv

cross-bursts: setup layout
	@mkdir -p $(REVIEW)
	printf 'include = "signoff/puffwake_cross.toml"\nname = "xburst"\n[[bench]]\nname = "burst"\ndeck = "benches/burst.sp"\npost = "python3 -m puffwake.burstpost figures"\nminutes = 30\n' > $(REVIEW)/xburst.toml
	-signoff sim $(REVIEW)/xburst.toml burst --corner $(subst $(space),$(comma),$(XCORNERS)) --at pin_dbm=-40 --at vos_mv=0 --out $(REVIEW)/xburst
	$(TABLE) $(REVIEW)/xburst --bench burst --figures $(MARGINS)

# recovery after a strong burst: a -10 dBm lead burst, then the -40 dBm
# burst GAP us after the lead's last on chip, judged alone; the transient
# (GAP + 8.5 us) outruns the burst bench's 30 min, so a scratch entry
GAP      ?= 5
review-recovery: setup layout
	@mkdir -p $(REVIEW)
	printf 'include = "signoff/puffwake.toml"\nname = "recovery"\n[[bench]]\nname = "burst_long"\ndeck = "benches/burst.sp"\npost = "python3 -m puffwake.burstpost figures"\nminutes = 120\n' > $(REVIEW)/recovery.toml
	-signoff sim $(REVIEW)/recovery.toml burst_long --corner tt,ss_cold,ff_hot -j 3 --at pin_dbm=-40 --at lead_dbm=-10 --at gap_us=$(GAP) --at vos_mv=0 --out $(REVIEW)/recovery
	$(TABLE) $(REVIEW)/recovery --bench burst_long --figures $(MARGINS)

review-dr7: setup layout
	-signoff sim $(CONFIG) burst --corner tt --at pin_dbm=-40 --at vos_mv=0 --at corr_dly_ns=0,0.5,2 -j 3 --out $(REVIEW)/dr7
	$(PYTHON) -m puffwake.burstpost streams $(REVIEW)/dr7 --expect 3

# the model's recorded runs: its bench at each corner, then the frame cases
# (second review, cases 2 and 3; DR1; DR2; DR11; the -55..0 dBm sweep)
review-model: setup layout
	-signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j 3 --out $(REVIEW)/model/bench
	-signoff sim $(CONFIG) burst --corner tt --at pin_dbm=-10 --at vos_mv=0 -j 1 --out $(REVIEW)/model/burst_m10
	-signoff sim $(CONFIG) burst --corner tt --at pin_dbm=-10 --at vos_mv=0 --at clk_ns=62 -j 1 --out $(REVIEW)/model/burst_m10_p62
	$(PYTHON) -m puffwake.modelreview $(REVIEW)/model -j 6 --tr $(REVIEW)/model/burst_m10 --tr62 $(REVIEW)/model/burst_m10_p62

# the recovery gap searched in the model: a -10 dBm burst or frame, then
# -40 dBm frames 2 to 10 us later, 20 pairs a gap, at each corner
review-model-recovery: setup layout
	-signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j 3 --out $(REVIEW)/model_rec/bench
	$(PYTHON) -m puffwake.modelreview $(REVIEW)/model_rec -j 6 --match rec_

# the rows again with every real parameter moved by one part in 10^7: the
# same addr_errors at each corner, or the target fails
review-model-perturb: setup layout
	-signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j 3 --out $(REVIEW)/perturb
	rc=0; for c in tt ss_cold ff_hot; do \
	  $(PYTHON) -m puffwake.modelbench perturb $(REVIEW)/perturb/spec/model/$$c --rel 1e-7 || rc=1; done; exit $$rc

# the correlator through ORFS on sg13g2 (about 5 min; reports in build/flow)
flow: setup
	$(PYTHON) -m puffwake.flowbench --work build/flow

plot-burst: setup layout
	$(PYTHON) -m puffwake.plot_burst --out doc/img/burst_m40.png

plot-model:
	$(PYTHON) -m puffwake.plot_model $(REVIEW)/model --out doc/img/model_sweep.png

clean:
	rm -rf build
