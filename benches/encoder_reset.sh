#!/usr/bin/env bash
# DIETRA encoder reset test runner (command bench 'encoder_reset', no corners: Icarus logic).
# Runs benches/encoder_reset.sv on the RTL (rtl/dietra_encoder.sv) and on the synthesised
# kit-cell netlist (build/logic/dietra_encoder_mapped.v, from `make encoder`) with the kit's
# sky130_fd_sc_hd Verilog models (-DFUNCTIONAL: Icarus can't run their timing-check blocks,
# whose delayed copies of RESET_B stay unknown), then prints
#   unknown_outputs_rtl, unknown_outputs_gate    CODE bits ever x/z with RST_N low (0..4 each)
#   unknown_outputs                              their sum (row logic_reset)
#   unknown_register_bits_rtl, _gate             bits of the register t_q ever x/z then (the
#                                                RTL's ROM reads an unknown register as 0)
#   nonzero_outputs                              CODE bits at 1 in reset, both views summed
# Works in $SIGNOFF_DIR when signoff runs it, else in build/encoder_reset/.
#   benches/encoder_reset.sh [NETLIST]   another kit-cell netlist in place of the mapped one
#                                        (e.g. the flow's routed build/flow/results/.../6_final.v)
# A test that can't run (a missing tool, file or kit model, a compile error, a run without
# its 'done' line or a figure) prints no figure and exits 1.
set -u
ROOT="$(cd "$(dirname "$0")/.." && pwd)"
OUT="${SIGNOFF_DIR:-$ROOT/build/encoder_reset}"
PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
KIT="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
RTL="$ROOT/rtl/dietra_encoder.sv"
GATE="${1:-$ROOT/build/logic/dietra_encoder_mapped.v}"
BENCH="$ROOT/benches/encoder_reset.sv"
fail() { echo "encoder_reset: $*" >&2; exit 1; }

for tool in iverilog vvp; do command -v "$tool" >/dev/null 2>&1 || fail "$tool is not on the PATH"; done
for f in "$RTL" "$GATE" "$BENCH" "$KIT/primitives.v" "$KIT/sky130_fd_sc_hd.v"; do
  [ -f "$f" ] || fail "$f is missing"
done
[ $# -gt 0 ] || [ ! "$RTL" -nt "$GATE" ] || fail "$GATE is older than $RTL: run make encoder"
mkdir -p "$OUT" || fail "cannot make $OUT"

declare -A fig
for view in rtl gate; do
  names=(unknown_outputs nonzero_outputs unknown_register_bits samples)
  if [ $view = rtl ]; then
    src=("$RTL"); defs=()
  else
    src=("$KIT/primitives.v" "$KIT/sky130_fd_sc_hd.v" "$GATE"); defs=(-DFUNCTIONAL -DUNIT_DELAY=#1)
    # a netlist other than Yosys's mapped one may rename the register t_q
    if [ $# -gt 0 ]; then defs+=(-DNO_REGISTER_NAMES); names=(unknown_outputs nonzero_outputs samples); fi
  fi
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
done
echo "unknown_outputs_rtl = ${fig[rtl.unknown_outputs]}"
echo "unknown_outputs_gate = ${fig[gate.unknown_outputs]}"
echo "unknown_outputs = $(( fig[rtl.unknown_outputs] + fig[gate.unknown_outputs] ))"
echo "unknown_register_bits_rtl = ${fig[rtl.unknown_register_bits]}"
[ $# -gt 0 ] || echo "unknown_register_bits_gate = ${fig[gate.unknown_register_bits]}"
echo "nonzero_outputs = $(( fig[rtl.nonzero_outputs] + fig[gate.nonzero_outputs] ))"
