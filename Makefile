# puffwake: set-up, the main run and the tests.
#   make run    the burst at typical on transistors, showing the decoded bits
#   make test   pytest, then the whole sign-off: the drawn core, the
#               crossings and the receiver (signoff run, three configurations)
# Both install what they need first (make setup).
SHELL    := /bin/bash
PYTHON   ?= python3
CONFIG   := signoff/puffwake.toml
CONFIGS  := puffwake_core puffwake_cross puffwake
RUNDIR   := build/run
# the transformer: the extracted core's Z_L at 2.45 GHz (det bench, tt)
ZL       := 710.02-3295.8j

.PHONY: setup run test pytest signoff xfmr gmid charts layout clean

setup:
	@for t in ngspice iverilog vvp signoff; do \
	  command -v $$t >/dev/null || { echo "setup: $$t is not on PATH (the project needs it)"; exit 1; }; done
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

run: setup layout
	signoff sim $(CONFIG) burst --corner tt --at pin_dbm=-40 --at vos_mv=0 --out $(RUNDIR)
	@grep -hE "^(check|decoded):" $(RUNDIR)/spec/burst/tt_*/run.log

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
	@mkdir -p build
	@echo "signoff/pending (open items):"; sed 's/^/  /' signoff/pending
	@rc=0; for c in $(CONFIGS); do \
	  echo "== signoff run signoff/$$c.toml"; \
	  signoff run signoff/$$c.toml 2>&1 | tee build/signoff_$$c.log; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || rc=1; done; \
	echo "verdicts:"; for c in $(CONFIGS); do echo "  $$c: $$(tail -n 1 build/signoff_$$c.log)"; done; \
	exit $$rc

test: pytest signoff

# generators (their outputs are committed with a header naming the command)
xfmr:
	$(PYTHON) -m puffwake.xfmr netlist --f 2.45e9 --k 0.8 --zs 50 --zl $(ZL) --coil-q 10

gmid:
	for c in tt ss ff; do $(PYTHON) -m puffwake.gmid --corner $$c; done

charts:
	$(PYTHON) -m puffwake.xfmr chart --k 0.8 --out doc/img/matching_chart.png
	$(PYTHON) -m puffwake.xfmr s11 --f 2.45e9 --k 0.8 --zs 50 --zl $(ZL) --coil-q 10 --out doc/img/s11.png

# the drawn core: build/gds/pw_core.gds and doc/img/pw_core.png (KLayout's Python, the kit's PCells)
layout:
	@if [ -n "$$PYTHON_EXE" ]; then $$PYTHON_EXE layout/pw_core.py; else \
	  KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pw_core.py; fi

clean:
	rm -rf build
