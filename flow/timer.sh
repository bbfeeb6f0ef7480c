#!/usr/bin/env bash
# ==============================================================================
# timer.sh  Booster timer through the stock OpenROAD flow
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")

fail() { echo "timer.sh: $*" >&2; exit 1; }

# ---- flow and tools ----------------------------------------------------------
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] \
  || fail "FLOW_HOME='${FLOW_HOME:-}' holds no OpenROAD-flow-scripts Makefile"
[ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] || fail "$FLOW_HOME has no ihp-sg13g2 platform"

# The project's PYTHON_EXE is KLayout's Python, which may lack PyYAML, so the
# flow is given the system Python that its own settings need.
flow_python=/usr/bin/python3
"$flow_python" -c "import yaml" 2>/dev/null || fail "$flow_python has no yaml module (python3-yaml)"

orfs=(make -f "$FLOW_HOME/Makefile" --no-print-directory
      FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      PYTHON_EXE="$flow_python" NUM_CORES=2)

mkdir -p "$work"
cd "$work"
"${orfs[@]}" check-openroad check-yosys check-klayout >&2 || fail "a tool of the flow is missing"

# ---- flow --------------------------------------------------------------------
# Each run starts from empty result folders, because the flow's make does not
# see a changed setting. It runs from the work folder, where some steps write.
rm -rf logs objects reports results flow.log
"${orfs[@]}" finish > flow.log 2>&1 \
  || { tail -n 40 flow.log >&2; fail "the flow failed; see $work/flow.log"; }

# ---- timing at each corner ---------------------------------------------------
for corner in slow fast; do
  "${orfs[@]}" run RUN_SCRIPT="$root/flow/sta.tcl" TIMER_CORNER=$corner \
      RUN_LOG_NAME_STEM=7_timing_$corner >> flow.log 2>&1 \
    || { tail -n 40 flow.log >&2; fail "timing at $corner failed; see $work/flow.log"; }
done

# ---- figures -----------------------------------------------------------------
reports=$work/reports/ihp-sg13g2/booster_timer/base
logs=$work/logs/ihp-sg13g2/booster_timer/base
cd "$root"
[ -x .venv/bin/python ] || fail "the project's Python environment is missing; run make venv"
.venv/bin/python -m measure.flow \
  --timing "$reports/7_timing_slow.txt" "$reports/7_timing_fast.txt" \
  --route "$logs/5_2_route.json"
