#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# review.sh   Block runs behind the design review table
# ------------------------------------------------------------------------------
# Records only: a row missed here is written to the log and does not stop the
# other runs. A run that cannot start stops the script.

set -uo pipefail
cd "$(dirname "$0")/.."
out=build/review
config=signoff/drift_sieve.toml
mkdir -p "$out"

record() {
    local name=$1
    shift
    signoff sim "$config" "$@" > "$out/$name.log" 2>&1
    local status=$?
    echo "$name: exit $status" | tee -a "$out/status.log"
    grep -v '^Not a sign-off' "$out/$name.log"
    grep -q '^Not a sign-off' "$out/$name.log" || { echo "review.sh: $name did not run" >&2; exit 1; }
}

rm -f "$out/status.log"

# gm times R and tail current against supply, every corner
record ota_gm ota_gm --corner typical,slow,fast --at vdd=1.62,1.98

# noise shares of one OTA, every corner
record ota_noise ota_noise --corner typical,slow,fast

# wake 0.6 ms after a supply ramp, slow corner, 4 kHz
record late_wake late_wake --corner slow

# devices on vcm in run mode
record vcm_load vcm_load --corner typical

# the planted start-up fault, on the wake bench at the slow corner
copy=$out/fault_copy
rm -rf "$copy"
mkdir -p "$copy/build"
git ls-files -z | xargs -0 cp --parents -t "$copy"
cp -r build/control "$copy/build/"
(cd "$copy" && patch -s -p1 < tests/faults/startup_no_rearm.patch)
(cd "$copy" && signoff sim "$config" wake --corner slow) > "$out/fault_wake.log" 2>&1
echo "fault_wake: exit $?" | tee -a "$out/status.log"
grep -v '^Not a sign-off' "$out/fault_wake.log"
