#!/usr/bin/env bash
# Planted fault for the spec check: the schematic's sampling switches at a quarter of their width
# (a key device mis-sized). Only the settling decks run; the check must report settling FAIL.
# The verdict goes to build/<v>/faults/sch_missize/result ("id check yes|no evidence"), which the
# unmet-list gate reads.
set -u
variant=${1:?variant}
root=$(cd "$(dirname "$0")/.." && pwd)
b=$root/build/spec_fault
r=$root/build/$variant/faults/sch_missize
rm -rf "$b" "$r"; mkdir -p "$r"
verdict() { echo "sch_missize spec $1 $2" > "$r/result"; }
tclsh "$root/tcl/ivtrak.tcl" gen "$variant" "$b" sch_missize > /dev/null || { echo "spec fault: generation failed"; verdict no generation_failed; exit 1; }
IVTRAK_BUILD=$b IVTRAK_DECKS='settle_*' "$root/scripts/sim.sh" "$variant" sch || { echo "spec fault: sim failed"; verdict no sim_failed; exit 1; }
out=$(tclsh "$root/tcl/ivtrak.tcl" check "$variant" "$b" sch)
echo "$out" | grep -E "^settling|^gate"
if echo "$out" | grep -q "binding row settling is 'FAIL'"; then
  echo "SPEC FAULT sch_missize: caught (settling fails)"
  verdict yes "binding row settling is FAIL"
else
  echo "SPEC FAULT sch_missize: NOT caught"; verdict no not_caught; exit 1
fi
