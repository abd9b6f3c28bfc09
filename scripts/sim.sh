#!/usr/bin/env bash
# Run every bench deck of a variant in one mode (sch | pex | ...), one ngspice thread each, up to
# nproc decks at once. A deck that fails or writes no result file fails the stage.
set -u
variant=${1:?variant}; mode=${2:?mode sch|pex}
root=$(cd "$(dirname "$0")/.." && pwd)
build=${IVTRAK_BUILD:-$root/build}          # build root (tests use another)
only=${IVTRAK_DECKS:-*}                      # glob: run only the decks that match
dir=$build/$variant/benches/$mode
res=$build/$variant/results/$mode
export PDK=ihp-sg13g2
[ -f "$dir/decks.txt" ] || { echo "sim: no decks in $dir (run the netlist stage first)"; exit 1; }
# IVTRAK_SIM_RUN=0: only check the results that a shared pool made (scripts/stage_sims.sh)
run=${IVTRAK_SIM_RUN:-1}
[ "$run" = 1 ] && { rm -f "$res"/*.txt "$res"/*.wave; mkdir -p "$res"; }
cd "$dir"
list=$(mktemp); trap 'rm -f "$list"' EXIT
while read -r deck; do case $deck in $only) echo "$deck";; esac; done < decks.txt > "$list"
# each deck's wall time goes to its log ("wall N s") and to deck_times.tsv (deck, seconds); the
# decks run the longest first, IVTRAK_JOBS (nproc) at once (scripts/deck_jobs.tcl, scripts/pool.sh)
[ "$run" = 1 ] && "$root/scripts/deck_jobs.tcl" "$dir" < "$list" | "$root/scripts/pool.sh"
while read -r deck; do
  printf '%s\t%s\n' "$deck" "$(sed -n 's/^wall \([0-9.]*\) s$/\1/p' "$deck.log" | tail -1)"
done < "$list" > deck_times.tsv
fail=0
# ngspice -b exits 0 after a failed analysis or a failed measurement inside .control: read the log
bad='aborted|could not be simulated|Error: RHS|no such vector|is not available|fatal error|rc [1-9]'
while read -r deck; do
  r=$res/${deck%.sp}.txt
  if grep -q -E "$bad" "$deck.log"; then
    echo "sim: $deck failed: $(grep -m1 -E "$bad" "$deck.log") (see $dir/$deck.log)"; fail=1
  elif [ ! -s "$r" ] || [ "$(grep -vc '^#' "$r")" -lt 1 ]; then
    echo "sim: $deck wrote no results (see $dir/$deck.log)"; fail=1
  elif grep -q -i -E "(nan|inf)" "$r"; then
    echo "sim: $deck gave a non-number (see $r)"; fail=1
  elif awk '$1 !~ /^#/ && NF == 1 { bad = 1 } END { exit !bad }' "$r"; then
    echo "sim: $deck wrote a key without a value (see $r)"; fail=1
  fi
done < "$list"
n=$(wc -l < "$list")
[ $fail = 0 ] && echo "sim $variant $mode: $n decks, all wrote results" || { echo "sim $variant $mode: FAILED"; exit 1; }
