#!/usr/bin/env bash
# DIETRA encoder through the kit's stock OpenROAD flow (ORFS under $FLOW_HOME, sky130hd),
# one clean run in build/flow/, then the figures from the flow's own reports:
#   setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns,
#   route_violations, cells, hold_buffers, hold_buffers_on_t   (flow/report.py, with a line
#   for each hold buffer and its nets; nothing printed and exit 1 if one is missing)
# Run from anywhere:  flow/run.sh        (the command bench 'flow' of signoff/dietra.toml)
set -euo pipefail
ROOT="$(cd "$(dirname "$0")/.." && pwd)"
: "${FLOW_HOME:?is not set, so the stock flow cannot run}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
# Under signoff the run goes into its own folder ($SIGNOFF_DIR); by hand into build/flow/.
WORK="${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}"
WORK="${WORK:-$ROOT/build/flow}"
for tool in make openroad yosys python3; do
  command -v "$tool" >/dev/null 2>&1 || { echo "flow: $tool is not on the PATH" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no $FLOW_HOME/Makefile" >&2; exit 1; }

rm -rf "$WORK"          # a clean run: no report may stand from an earlier one
mkdir -p "$WORK"
export TMPDIR=/tmp      # Yosys's abc hangs where TMPDIR is long
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" \
       DIETRA_ROOT="$ROOT" WORK_HOME="$WORK" NUM_CORES=1 > "$WORK/flow.log" 2>&1; then
  echo "flow: the stock flow failed, see $WORK/flow.log" >&2
  tail -n 30 "$WORK/flow.log" >&2
  exit 1
fi
exec python3 "$ROOT/flow/report.py" "$WORK"
