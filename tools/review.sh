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
record vcm_load vcm_load --corner typical --schematic

# coupling onto the output, 160 kHz stopband, every corner
record coupling coupling --corner typical,slow,fast

# OTA excess phase at w0 and the OTA's own gm spread
record ota_phase ota_phase --corner typical,slow,fast
record ota_phase_mismatch ota_phase --corner typical --samples 16

# shared part of the tail current over mismatch
record shared_mismatch shared_mismatch --corner typical --samples 16

# planted faults on a copy, each judged by benches outside its own row
faulted() {
    local name=$1 patch=$2
    shift 2
    local copy=$out/copy_$name
    rm -rf "$copy"
    mkdir -p "$copy/build"
    git ls-files -z | xargs -0 cp --parents -t "$copy"
    cp -r build/control build/gds build/lvs "$copy/build/"
    (cd "$copy" && patch -s -p1 < "$patch")
    (cd "$copy" && signoff sim "$config" "$@") > "$out/$name.log" 2>&1
    echo "$name: exit $?" | tee -a "$out/status.log"
    grep '^row\|^[a-z_]* [a-z]*:' "$out/$name.log"
}

# the re-arm fault on the wake bench at the slow corner
faulted rearm_wake tests/faults/startup_no_rearm.patch wake --corner slow

# the disabled kick on the wake, start-up and step benches at every corner
faulted kick_wake tests/faults/kick_disabled.patch wake --corner typical,slow,fast
faulted kick_startup tests/faults/kick_disabled.patch startup --corner typical,slow,fast
faulted kick_step tests/faults/kick_disabled.patch step --corner typical,slow,fast

# the right-side NMOS mirror drawn ten times too wide, on the passband and stability rows
faulted mirror_shape tests/faults/mirror_width.patch ac stability --corner typical

# biquad_mid_q with its OTA inputs swapped, on the step bench at every corner
faulted rhp_step tests/faults/rhp_biquad.patch step --corner typical,slow,fast

# the first C1 hold switch left open, on the power-down bench
faulted hold_powerdown tests/faults/hold_open.patch powerdown --corner typical
