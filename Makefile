# puffwake: set-up, the main run and the tests.
#   make run    the burst at typical on transistors, showing the decoded bits
#   make test   pytest, then the whole sign-off (signoff run)
# Both install what they need first (make setup).
SHELL    := /bin/bash
PYTHON   ?= python3
CONFIG   := signoff/puffwake.toml
RUNDIR   := build/run
# the transformer: the detector's Z_L at 2.45 GHz from the det bench at tt
ZL       := 725.51-3329.8j

.PHONY: setup run test pytest signoff xfmr gmid charts clean

setup:
	@for t in ngspice iverilog vvp signoff; do \
	  command -v $$t >/dev/null || { echo "setup: $$t is not on PATH (the project needs it)"; exit 1; }; done
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

run: setup
	signoff sim $(CONFIG) burst --corner tt --at pin_dbm=-40 --at vos_mv=0 --out $(RUNDIR)
	@grep -hE "^(check|decoded):" $(RUNDIR)/spec/burst/tt_*/run.log

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@mkdir -p build
	@echo "signoff/pending (open items):"; sed 's/^/  /' signoff/pending
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log; exit $${PIPESTATUS[0]}

test: pytest signoff

# generators (their outputs are committed with a header naming the command)
xfmr:
	$(PYTHON) -m puffwake.xfmr netlist --f 2.45e9 --k 0.8 --zs 50 --zl $(ZL) --coil-q 10

gmid:
	for c in tt ss ff; do $(PYTHON) -m puffwake.gmid --corner $$c; done

charts:
	$(PYTHON) -m puffwake.xfmr chart --k 0.8 --out docs/img/matching_chart.png
	$(PYTHON) -m puffwake.xfmr s11 --f 2.45e9 --k 0.8 --zs 50 --zl $(ZL) --coil-q 10 --out docs/img/s11.png

clean:
	rm -rf build
