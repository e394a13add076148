#!/usr/bin/env bash
# ------------------------------------------------------------------------
# crossings.sh  Short benches at the corner crossings, outside CI
# ------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/crossings
mkdir -p "$out"
config="$out/crossings.toml"

# configuration with the crossings
# The rows keep their own corners, so these corners only serve signoff sim.
sed '/^\[\[fault\]\]/,$d' signoff/trait_key.toml > "$config"
cat >> "$config" <<'CORNERS'

[[corner]]
name    = "ff_hot_low"
process = "ff"
vdd     = 1.62
temp    = 70
res     = "low"
cap     = "low"

[[corner]]
name    = "ss_cold_high"
process = "ss"
vdd     = 1.98
temp    = 0
res     = "high"
cap     = "high"

[[corner]]
name    = "ss_res_low"
process = "ss"
vdd     = 1.8
temp    = 27
res     = "low"
cap     = "low"

[[corner]]
name    = "ff_res_high"
process = "ff"
vdd     = 1.8
temp    = 27
res     = "high"
cap     = "high"
CORNERS

# shortest bench of each block
status=0
: > "$out/summary.txt"
for corner in ff_hot_low ss_cold_high ss_res_low ff_res_high; do
  for bench in spread power dac comparator noise; do
    samples=0
    [ "$bench" = spread ] && samples=40
    echo "== $bench at $corner" | tee -a "$out/summary.txt"
    signoff sim "$config" "$bench" --corner "$corner" --samples "$samples" -j "${CORES:-2}" \
      --out "$out/run.$bench.$corner" > "$out/$bench.$corner.log" 2>&1 || status=1
    tee -a "$out/summary.txt" < "$out/$bench.$corner.log"
  done
done

# trim span and step at every crossing
for corner in ss_cold_high ff_hot_low ss_res_low ff_res_high; do
  echo "== trim at $corner" | tee -a "$out/summary.txt"
  signoff sim "$config" trim --corner "$corner" --samples "${TRIM_SAMPLES:-8}" -j "${CORES:-2}" \
    --out "$out/run.trim.$corner" > "$out/trim.$corner.log" 2>&1 || status=1
  tee -a "$out/summary.txt" < "$out/trim.$corner.log"
done

# trim span and step with the reference current off its nominal 1 uA
for iref in 0.8 1.2; do
  echo "== trim at ss_cold,ff_hot with IREF $iref uA" | tee -a "$out/summary.txt"
  TRIM_IREF_UA=$iref signoff sim "$config" trim --corner ss_cold,ff_hot --samples "${TRIM_SAMPLES:-8}" \
    -j "${CORES:-2}" --out "$out/run.trim.iref$iref" > "$out/trim.iref$iref.log" 2>&1 || status=1
  tee -a "$out/summary.txt" < "$out/trim.iref$iref.log"
done
exit $status
