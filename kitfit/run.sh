#!/usr/bin/env bash
# Re-run the kit characterisation decks whose results are the constants in tcl/kit.tcl.
set -eu
here=$(cd "$(dirname "$0")" && pwd)
run=$here/../build/kitfit; mkdir -p "$run"; cp "$here"/*.sp "$run"/
export PDK=ihp-sg13g2
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run"/ && echo 'set num_threads=1' >> "$run/.spiceinit"
cd "$run"
for d in gate_cap ron kp_long; do echo "== $d"; ngspice -b $d.sp 2>&1 | grep -E "=|^[0-9]+\s"; done
