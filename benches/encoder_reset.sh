#!/usr/bin/env bash
# DIETRA encoder reset test runner (command bench 'encoder_reset', no corners: Icarus logic).
# Runs benches/encoder_reset.sv in three views of the encoder:
#   rtl      rtl/dietra_encoder.sv
#   gate     the synthesised kit-cell netlist, build/logic/dietra_encoder_mapped.v (make encoder)
#   routed   the stock flow's routed kit-cell netlist, the one the transistor benches simulate,
#            build/flow/results/sky130hd/dietra_encoder/base/6_final.v (make flow-spice)
# the two netlists with the kit's sky130_fd_sc_hd Verilog models (-DFUNCTIONAL: Icarus can't
# run their timing-check blocks, whose delayed copies of RESET_B stay unknown; flops switch
# 1 ns after their edge, gates at once), then prints, for each view V:
#   unknown_outputs_V          CODE bits ever x/z once RST_N has fallen (0..4)
#   unknown_register_bits_V    bits of the thermometer register ever x/z then (0..15; the
#                              RTL's ROM reads an unknown register as 0)
#   sync_errors_V              failed checks of the synchroniser's sequence: a release between
#                              edges, a reset asserted mid-conversion, a release at an edge
# and over the three views:
#   unknown_outputs            the sum (row logic_reset)
#   unknown_sync_bits          synchroniser bits ever x/z, summed
#   nonzero_outputs            CODE bits at 1 in reset, summed
#   sync_errors, sync_checks   the sum of the failed checks, and of the checks made
# Works in $SIGNOFF_DIR when signoff runs it, else in build/encoder_reset/.
#   benches/encoder_reset.sh [GATE [ROUTED]]   other netlists in place of the two defaults
#                                              (GATE named as Yosys names it: vectors t_q and
#                                              rst_sync; ROUTED as the flow does: \t_q[k])
# A test that can't run (a missing tool, file or kit model, a stale netlist, a compile error,
# a run without its 'done' line or a figure) prints no figure and exits 1.
set -u
ROOT="$(cd "$(dirname "$0")/.." && pwd)"
OUT="${SIGNOFF_DIR:-$ROOT/build/encoder_reset}"
PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
KIT="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
RTL="$ROOT/rtl/dietra_encoder.sv"
GATE="${1:-$ROOT/build/logic/dietra_encoder_mapped.v}"
ROUTED="${2:-$ROOT/build/flow/results/sky130hd/dietra_encoder/base/6_final.v}"
BENCH="$ROOT/benches/encoder_reset.sv"
fail() { echo "encoder_reset: $*" >&2; exit 1; }

for tool in iverilog vvp; do command -v "$tool" >/dev/null 2>&1 || fail "$tool is not on the PATH"; done
for f in "$RTL" "$GATE" "$ROUTED" "$BENCH" "$KIT/primitives.v" "$KIT/sky130_fd_sc_hd.v"; do
  [ -f "$f" ] || fail "$f is missing"
done
# the default netlists must be newer than their sources
if [ $# -lt 1 ]; then
  [ ! "$RTL" -nt "$GATE" ] || fail "$GATE is older than $RTL: run make encoder"
fi
if [ $# -lt 2 ]; then
  for src in "$RTL" "$ROOT/flow/dietra_encoder.sdc" "$ROOT/flow/config.mk"; do
    [ ! "$src" -nt "$ROUTED" ] || fail "$ROUTED is older than $src: run make flow-spice"
  done
fi
mkdir -p "$OUT" || fail "cannot make $OUT"

declare -A fig
names=(unknown_outputs nonzero_outputs unknown_register_bits unknown_sync_bits sync_errors sync_checks samples)
for view in rtl gate routed; do
  case $view in
    rtl)    src=("$RTL"); defs=() ;;
    gate)   src=("$KIT/primitives.v" "$KIT/sky130_fd_sc_hd.v" "$GATE"); defs=(-DFUNCTIONAL -DUNIT_DELAY=#1) ;;
    routed) src=("$KIT/primitives.v" "$KIT/sky130_fd_sc_hd.v" "$ROUTED"); defs=(-DFUNCTIONAL -DUNIT_DELAY=#1 -DROUTED_NAMES) ;;
  esac
  rm -f "$OUT/reset_$view.vvp" "$OUT/reset_$view.log"
  iverilog -g2012 "${defs[@]}" -o "$OUT/reset_$view.vvp" -s encoder_reset "${src[@]}" "$BENCH" \
    > "$OUT/reset_$view.compile.log" 2>&1 || { grep -v 'Choosing typ expression' "$OUT/reset_$view.compile.log" | tail -20 >&2; fail "$view: compile error"; }
  vvp -n "$OUT/reset_$view.vvp" > "$OUT/reset_$view.log" 2>&1 || fail "$view: vvp exit $? (see $OUT/reset_$view.log)"
  grep -qx 'encoder_reset: done' "$OUT/reset_$view.log" || fail "$view: the test did not finish (see $OUT/reset_$view.log)"
  for name in "${names[@]}"; do
    line=$(grep -E "^$name = [0-9]+$" "$OUT/reset_$view.log")
    [ "$(printf '%s\n' "$line" | grep -c .)" -eq 1 ] || fail "$view: no single '$name' line"
    fig[$view.$name]=${line##* }
  done
  [ "${fig[$view.samples]}" -gt 0 ] || fail "$view: no sample taken"
  [ "${fig[$view.sync_checks]}" -gt 0 ] || fail "$view: no check of the synchroniser made"
done
sum() { echo $(( fig[rtl.$1] + fig[gate.$1] + fig[routed.$1] )); }
# the failed checks (at most 20 a view) and which edge took the release at an edge
for view in rtl gate routed; do
  grep -E '^(sync error at|release at an edge)' "$OUT/reset_$view.log" | sed "s/^/$view: /"
done
for view in rtl gate routed; do echo "unknown_outputs_$view = ${fig[$view.unknown_outputs]}"; done
echo "unknown_outputs = $(sum unknown_outputs)"
for view in rtl gate routed; do echo "unknown_register_bits_$view = ${fig[$view.unknown_register_bits]}"; done
echo "unknown_sync_bits = $(sum unknown_sync_bits)"
echo "nonzero_outputs = $(sum nonzero_outputs)"
for view in rtl gate routed; do echo "sync_errors_$view = ${fig[$view.sync_errors]}"; done
echo "sync_errors = $(sum sync_errors)"
echo "sync_checks = $(sum sync_checks)"
