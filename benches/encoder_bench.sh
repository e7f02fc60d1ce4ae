#!/usr/bin/env bash
# DIETRA encoder bench runner (command bench 'encoder_bench', no corners: a logic simulation).
# Compiles benches/encoder_bench.sv around the real-number model and the encoder RTL with
# Icarus (iverilog -g2012), runs it (vvp), and prints its figures: failures, checks,
# known_limits. Works in $SIGNOFF_DIR when signoff runs it, else in build/encoder_bench/.
# A bench that can't run (a missing tool or file, a compile error, a run that does not
# reach 'encoder_bench: done' with its 'checks' and 'failures' lines) prints no figure and
# exits 1. Failed checks are figures (row logic_bench), not an exit status.
#   benches/encoder_bench.sh [RTL]     RTL defaults to rtl/dietra_encoder.sv
set -u
ROOT="$(cd "$(dirname "$0")/.." && pwd)"
OUT="${SIGNOFF_DIR:-$ROOT/build/encoder_bench}"
RTL="${1:-$ROOT/rtl/dietra_encoder.sv}"
SRC=("$ROOT/model/dietra_model.sv" "$RTL" "$ROOT/benches/encoder_bench.sv")
fail() { echo "encoder_bench: $*" >&2; exit 1; }

for tool in iverilog vvp; do command -v "$tool" >/dev/null 2>&1 || fail "$tool is not on the PATH"; done
for f in "${SRC[@]}"; do [ -f "$f" ] || fail "$f is missing"; done
mkdir -p "$OUT" || fail "cannot make $OUT"
rm -f "$OUT/encoder_bench.vvp" "$OUT/encoder_bench.log"
iverilog -g2012 -o "$OUT/encoder_bench.vvp" -s encoder_bench "${SRC[@]}" > "$OUT/encoder_bench.compile.log" 2>&1 \
  || { cat "$OUT/encoder_bench.compile.log" >&2; fail "compile error"; }
vvp -n "$OUT/encoder_bench.vvp" > "$OUT/encoder_bench.log" 2>&1
rc=$?
[ $rc -eq 0 ] || fail "vvp exit $rc (see $OUT/encoder_bench.log)"
log="$OUT/encoder_bench.log"
grep -qx 'encoder_bench: done' "$log" || fail "the bench did not finish (see $log)"
for name in failures checks known_limits; do
  [ "$(grep -cE "^$name = [0-9]+$" "$log")" -eq 1 ] || fail "no single '$name' line (see $log)"
done
grep -qE '^checks = [1-9][0-9]*$' "$log" || fail "no check was made"
# the bench's failure and known-limit lines (at most 20 failures listed), then the figures
grep -E '^(fail at|known limit at|release at an edge at) ' "$log"
grep -E '^(failures|checks|known_limits) = [0-9]+$' "$log"
