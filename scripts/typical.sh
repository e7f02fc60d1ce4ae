#!/usr/bin/env bash
# DIETRA main job (make): the whole circuit converts the function bench's staircase at the
# typical corner, I_REF 5 and 20 uA, both runs at once (one ngspice thread each). As each run
# ends it prints one line (bench, corner, I_REF, code_errors, minutes) and the code read at
# each staircase level's two edges. Exits 1 if a run fails or prints no code_errors.
#   scripts/typical.sh [OUT]     runs under OUT (default build/typical)
set -u
cd "$(dirname "$0")/.."
OUT="${1:-build/typical}"
command -v signoff >/dev/null 2>&1 || { echo "typical: signoff is not on the PATH"; exit 1; }
mkdir -p "$OUT"

start=$(date +%s)
declare -A iref_of
for i in 5u 20u; do
  signoff sim signoff/dietra.toml function --corner tt --at "iref=$i" --samples 0 \
    --out "$OUT/$i" > "$OUT/$i.log" 2>&1 &
  iref_of[$!]=$i
done
echo "typical: function bench at tt, I_REF 5 and 20 uA, both running (about 7 minutes on an idle 8-core machine)"

status=0
while [ ${#iref_of[@]} -gt 0 ]; do
  wait -n -p pid "${!iref_of[@]}"
  rc=$?
  i=${iref_of[$pid]}
  unset "iref_of[$pid]"
  mins=$(awk -v s="$(( $(date +%s) - start ))" 'BEGIN { printf "%.1f", s / 60 }')
  log=$(ls "$OUT/$i"/spec/function/*/run.log 2>/dev/null | head -n 1)
  errs=$([ -n "$log" ] && sed -n 's/^code_errors = \([0-9.e+-]*\)$/\1/p' "$log" | head -n 1)
  if [ -z "$errs" ]; then
    echo "function tt iref=$i: no code_errors printed (signoff exit $rc) after $mins min; its log:"
    cat "$OUT/$i.log"
    status=1
    continue
  fi
  errs=$(awk -v e="$errs" 'BEGIN { printf "%d", e }')
  echo "function tt iref=$i: code_errors = $errs after $mins min"
  # each level's code at its two read edges, one line a level
  awk '/^level [0-9]+ edge [01]: code/ {
         lv = $2; sub(":", "", $4); c = $6; sub(",", "", c)
         codes[lv] = codes[lv] (codes[lv] == "" ? "" : " ") c; want[lv] = $8; n = lv + 1 }
       END { for (l = 0; l < n; l++) printf "  level %2d: codes %s (expected %s)\n", l, codes[l], want[l] }' "$log"
  [ "$errs" = 0 ] || status=1
done
exit $status
