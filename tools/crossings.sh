#!/bin/bash
# Shortest testbenches at the crossings of the specification's ranges, outside the sign-off.
# The corners go into a scratch configuration under build/ that includes the project's own, so the locked
# limits file is never touched. Usage: [CROSSINGS=name,name] tools/crossings.sh [BENCH ...]
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/crossings
mkdir -p "$out"
benches=("$@")
[ ${#benches[@]} -gt 0 ] || benches=(bias hold pulse inject enc stability inl psrr headroom pileup)

corner() {
  cat <<CORNER

[[corner]]
name = "$1"
process = "$2"
vdd = $3
temp = $4
res = "$5"
cap = "$5"
hbt = "$5"
params = {vddd = $3}
CORNER
}

{
  echo 'include = "signoff/aarix.toml"'
  echo 'name = "crossings"'
  corner ss_high_cold ss 1.32 -20 wcs
  corner ff_low_hot ff 1.08 85 bcs
  corner ff_hot_slow_passives ff 1.32 85 wcs
  corner ss_cold_fast_passives ss 1.08 -20 bcs
  corner ss_low_hot ss 1.08 85 wcs
  corner ff_high_cold ff 1.32 -20 bcs
} > "$out/crossings.toml"

# the long testbenches run at the two crossings of record only, e.g. CROSSINGS=ss_low_hot,ff_high_cold
crossings=${CROSSINGS:-ss_high_cold,ff_low_hot,ff_hot_slow_passives,ss_cold_fast_passives,ss_low_hot,ff_high_cold}
signoff sim "$out/crossings.toml" "${benches[@]}" --samples 0 -j "${JOBS:-4}" --out "$out/run" --corner "$crossings"
