#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# crossings.sh   Shortest benches at the crossing corners
# ------------------------------------------------------------------------------
# Records only: every miss is written to build/crossings and listed in the
# datasheet. A run that cannot start stops the script.

set -uo pipefail
cd "$(dirname "$0")/.."
out=build/crossings
corners=slow_cold_high_vdd,fast_hot_low_vdd,slow_low_passives,fast_high_passives,typical_low_cold,typical_high_cold,typical_low_hot,typical_high_hot
mkdir -p "$out"

# ac for the biquads, ota_gm for the OTA and bank, startup for the bias,
# stability for the followers and the common-mode buffer
for bench in ac ota_gm startup stability; do
    signoff sim tools/crossings.toml "$bench" --corner "$corners" --samples 0 > "$out/$bench.log" 2>&1
    echo "$bench: exit $?"
    grep -q '^Not a sign-off' "$out/$bench.log" || { echo "crossings.sh: $bench did not run" >&2; exit 1; }
    grep '^row\|^[a-z_]* [a-z_]*:' "$out/$bench.log"
done
