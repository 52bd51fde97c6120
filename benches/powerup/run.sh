#!/bin/bash
# Tie and decap power-up runs

set -euo pipefail

bench=$(cd "$(dirname "$0")" && pwd)
project=$(cd "$bench/../.." && pwd)
library=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined/sky130.lib.spice
decks=(tie_decap_powerup.sp tie_load_powerup.sp)
test -f "$library" || { echo "powerup: kit library $library not found" >&2; exit 1; }
command -v ngspice >/dev/null || { echo "powerup: ngspice not found on PATH" >&2; exit 1; }

# fill one run folder per corner
prepare() {
    local name=$1 corner=$2 vdd=$3 temperature=$4
    local folder=$project/build/powerup/$name
    mkdir -p "$folder"
    cp "$bench/tie_circuits.sp" "${decks[@]/#/$bench/}" "$folder/"

    # copy the corner's models, the sign-off's options and the kit's spinit
    (cd "$project" && python3 -m sable.spice "$folder" "$corner") >/dev/null

    printf '.param vdd=%s\n.temp %s\n' "$vdd" "$temperature" > "$folder/corner.spice"
}

# run one deck at one corner and check its log
simulate() {
    local corner=$1 deck=$2
    local folder=$project/build/powerup/$corner
    local stem=${deck%.sp}
    echo "powerup: $corner $deck started $(date -u +%Y-%m-%dT%H:%M:%SZ)"
    (cd "$folder" && ngspice -b "$deck" > "$stem.log" 2>&1) || { echo "powerup: $corner $deck ngspice failed, see $folder/$stem.log" >&2; return 1; }
    if grep -qiE "\berror\b|\bfatal\b|failed" "$folder/$stem.log"; then
        echo "powerup: $corner $deck log reports an error, see $folder/$stem.log" >&2
        return 1
    fi
    { grep "^powerup " "$folder/$stem.log" || true; } | sed "s/^powerup /$corner /" > "$folder/$stem.txt"
    test -s "$folder/$stem.txt" || { echo "powerup: $corner $deck reported nothing" >&2; return 1; }
    echo "powerup: $corner $deck done, results in $folder/$stem.txt"
}

# The cold slow corner is no sign-off corner. It is run because leakage, and so
# the release of a trapped tie, slows by orders of magnitude at -40 C.
names=(tt ss ss_cold)
prepare tt tt 1.8 25
prepare ss ss 1.6 100
prepare ss_cold ss 1.6 -40

# run every deck at every corner side by side
jobs=()
for name in "${names[@]}"; do
    for deck in "${decks[@]}"; do
        simulate "$name" "$deck" & jobs+=($!)
    done
done
status=0
for job in "${jobs[@]}"; do
    wait "$job" || status=1
done
test $status -eq 0 || exit 1
for name in "${names[@]}"; do
    for deck in "${decks[@]}"; do
        cat "$project/build/powerup/$name/${deck%.sp}.txt"
    done
done
