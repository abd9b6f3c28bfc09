#!/usr/bin/env bash
# stage_sims.sh VARIANT MODE... [faults]: the decks of every MODE (sch, xsch, pex, xpex, dev) in
# one pool, the longest first over IVTRAK_JOBS (nproc) workers (scripts/deck_jobs.tcl,
# scripts/pool.sh); with "faults", the planted layout faults (tests/faults.sh jobs) share the
# pool (tests/faults.sh jobs). Each deck runs in its own run folder (scripts/run_deck.sh). Then each
# mode's runs are gathered and judged by scripts/sim.sh (IVTRAK_SIM_RUN=0), and a mode's failure
# fails the stage; the faults' table is printed (tests/faults.sh report).
set -u
variant=${1:?variant}; shift
root=$(cd "$(dirname "$0")/.." && pwd)
build=${IVTRAK_BUILD:-$root/build}
only=${IVTRAK_DECKS:-*}
export PDK=ihp-sg13g2
modes=(); faults=no
for a in "$@"; do if [ "$a" = faults ]; then faults=yes; else modes+=("$a"); fi; done
jobs=$(mktemp); trap 'rm -f "$jobs"' EXIT
for mode in "${modes[@]}"; do
  dir=$build/$variant/benches/$mode; res=$build/$variant/results/$mode
  [ -f "$dir/decks.txt" ] || { echo "stage_sims: no decks in $dir (run the netlist stage first)"; exit 1; }
  rm -f "$res"/*.txt "$res"/*.wave; mkdir -p "$res"
  rm -rf "$build/$variant/runs/$mode"; mkdir -p "$build/$variant/runs/$mode"
  while read -r deck; do case $deck in $only) echo "$deck";; esac; done < "$dir/decks.txt" \
    | "$root/scripts/deck_jobs.tcl" "$dir" >> "$jobs"
done
[ $faults = yes ] && { "$root/tests/faults.sh" "$variant" jobs >> "$jobs" || exit 1; }
t0=$(date +%s)
"$root/scripts/pool.sh" < "$jobs"
echo "stage_sims $variant ${modes[*]} $([ $faults = yes ] && echo "+ faults "): $(wc -l < "$jobs") jobs in $(( $(date +%s) - t0 )) s on ${IVTRAK_JOBS:-$(nproc)} workers"
fail=0
for mode in "${modes[@]}"; do IVTRAK_SIM_RUN=0 "$root/scripts/sim.sh" "$variant" "$mode" || fail=1; done
# (the faults' verdict is the test's faults stage: tests/faults.sh VARIANT report)
[ $faults = yes ] && "$root/tests/faults.sh" "$variant" report
exit $fail
