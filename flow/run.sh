#!/usr/bin/env bash
# pw_corr through ORFS on sg13g2
set -euo pipefail
W=$(realpath -m "${1:?usage: flow/run.sh WORK_FOLDER}")
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
F=$ROOT/flow
P=$FLOW_HOME/platforms/ihp-sg13g2
R=$W/results/ihp-sg13g2/pw_corr/base

# a fresh run, never in the project's root
if [ "$W" = "$ROOT" ] || [ -e "$W/.git" ]; then
  echo "run.sh: not a work folder: $W" >&2
  exit 2
fi
mkdir -p "$W"
cd "$W"
rm -rf logs objects reports results power drc
mkdir -p power drc

# RTL to GDS
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$F/config.mk" WORK_HOME="$W" NUM_CORES=2 finish

# activity: the corr bench's frames, routed netlist
iverilog -g2012 -o power/gate.vvp "$R/6_final.v" "$P/verilog/sg13g2_stdcell.v" \
  "$ROOT/tb/pw_corr_tb.sv" "$F/vcd_window.v" -I "$ROOT/tb" 2> power/iverilog.log
(cd power && vvp -n gate.vvp > gate.log)

# power at typical, 1.2 V
PW_TYP_LIB=$P/lib/sg13g2_stdcell_typ_1p20V_25C.lib PW_RESULTS=$R PW_SDC=$F/pw_corr.sdc \
  PW_VCD=$W/power/pw_corr.vcd PW_REPORTS=$W/power \
  openroad -no_init -exit "$F/power.tcl" > power/openroad.log 2>&1

# the kit's deck, one thread; exit 1 means markers, read from the lyrdb
rc=0
python3 "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" --path "$R/6_final.gds" \
  --topcell pw_corr --run_dir "$W/drc" --mp 1 --density_thr 1 --no_density > drc/run.log 2>&1 || rc=$?
echo "klayout drc exit $rc"
[ "$rc" -le 1 ]
