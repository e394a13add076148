#!/usr/bin/env bash
# ------------------------------------------------------------------------
# standin.sh  Trim bench stand-ins against the real blocks, outside CI
# ------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/standin
mkdir -p "$out"
config="$out/standin.toml"
corners=${CORNERS:-tt,ss_cold,ff_hot}
samples=${SAMPLES:-4}
cores=${CORES:-4}

# configuration with the stand-in bench and its row
sed '/^\[\[fault\]\]/,$d' signoff/trait_key.toml > "$config"
cat >> "$config" <<'BENCH'

[[bench]]
name    = "standin"
command = "python3 benches/trim/standin.py"
cell    = ["tk_unit", "tk_bias", "tk_inmux", "tk_comparator", "tk_dac", "tk_latch",
           "sky130_fd_sc_hd__buf_1"]
minutes = 120

[[spec]]
name    = "standin_gap"
figure  = "standin.standin_gap_mv"
max     = 0.3
unit    = "mV"
samples = 20
corners = ["tt", "ss_cold", "ff_hot"]
about   = "Trip point at the trim bench's code, real blocks against the bench's stand-ins"
BENCH

signoff sim "$config" standin --corner "$corners" --samples "$samples" -j "$cores" \
  --out "$out/run" 2>&1 | tee "$out/summary.txt"
