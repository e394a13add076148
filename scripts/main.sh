#!/usr/bin/env bash
# ------------------------------------------------------------------------
# main.sh  Whole macro at typical: codes, responses and missed rows
# ------------------------------------------------------------------------
set -u

config=signoff/trait_key.toml
out=build/main
log=build/main.log
figures='^(# challenge|all_zero_refused|trim_code|cal_done|cal_rail|answered|model_misses|flipped_bits|response_word) '

silent=0
mkdir -p build
signoff sim "$config" top --corner tt --samples 2 -j "${JOBS:-2}" --out "$out" 2>&1 | tee "$log"
status=${PIPESTATUS[0]}

# ========================================================================
# Calibration and responses of each seed
# ========================================================================

for seed in 1 2; do
  run=$out/spec/top/tt_sample_$seed
  echo
  echo "== tt, mismatch seed $seed"
  if grep -q '^trim_code ' "$run/command.log" 2>/dev/null; then
    grep -E "$figures" "$run/command.log"
  else
    echo "no calibration code was printed; see $run"
    grep -v '^SIGNOFF_' "$run/command.log" 2>/dev/null | tail -5
    silent=1
  fi
done

# ========================================================================
# Verdict
# ========================================================================

echo
missed=$(grep -E '^row [^,]+, (missed|not measured)' "$log")
if [ -n "$missed" ]; then
  echo "Missed rows:"
  echo "$missed" | sed -E 's/^row ([^,]+), ([^:]+): (.*)/  \1 (\2): \3/'
elif [ "$status" -ne 0 ]; then
  echo "signoff sim exited with $status without naming a missed row; see $log"
elif [ "$silent" -ne 0 ]; then
  echo "A seed printed no calibration code."
  status=1
else
  echo "Every row of the top bench is met at tt on both seeds."
fi
exit "$status"
