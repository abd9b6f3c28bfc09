#!/usr/bin/env bash
# sim.sh VARIANT MODE: run every bench deck of a variant in one mode (sch | pex | dev | xsch | xpex),
# each ngspice run in its own run folder (scripts/run_deck.sh: build/<v>/runs/<mode>/<deck>/), the
# longest first (scripts/deck_jobs.tcl estimates a deck's cost from its text), IVTRAK_JOBS
# (default nproc) at once (scripts/pool.sh), one ngspice thread each; one line per finished run (n
# of N, the deck, its time points and seconds), so that a designer sees the stage move and which
# deck is slow. Then the outputs are gathered into results/<mode>/ and every run is judged: a deck
# that fails, misses one of its outputs or writes no result line fails the stage, and its outputs
# are not gathered (no figure reaches a datasheet that a deck did not measure). Wall times go to
# benches/<mode>/deck_times.tsv.
#   IVTRAK_BUILD: build root (tests use another); IVTRAK_DECKS: glob, run only the decks that match;
#   IVTRAK_SIM_RUN=0: only gather and judge the runs that a shared pool made (scripts/stage_sims.sh)
set -u
variant=${1:?variant}; mode=${2:?mode sch|pex|dev|xsch|xpex}
root=$(cd "$(dirname "$0")/.." && pwd)
build=${IVTRAK_BUILD:-$root/build}
only=${IVTRAK_DECKS:-*}
export PDK=ihp-sg13g2
vdir=$(cd "$build/$variant" 2>/dev/null && pwd) || { echo "sim: no $build/$variant (run the netlist stage first)"; exit 1; }
dir=$vdir/benches/$mode
res=$vdir/results/$mode
runs=$vdir/runs/$mode
[ -f "$dir/decks.txt" ] || { echo "sim: no decks in $dir (run the netlist stage first)"; exit 1; }
[ -f "$dir/.spiceinit" ] || { echo "sim: no .spiceinit in $dir (run the netlist stage first)"; exit 1; }
decks=()
while read -r deck; do case $deck in $only) decks+=("$deck");; esac; done < "$dir/decks.txt"
N=${#decks[@]}
(( N > 0 )) || { echo "sim $variant $mode: no deck matches '$only'"; exit 1; }
if [ "${IVTRAK_SIM_RUN:-1}" = 1 ]; then
    rm -rf "$runs"; mkdir -p "$runs"
    echo "sim $variant $mode: $N decks, ${IVTRAK_JOBS:-$(nproc)} at a time, run folders in $runs"
    printf '%s\n' "${decks[@]}" | "$root/scripts/deck_jobs.tcl" "$dir" | "$root/scripts/pool.sh"
fi
rm -f "$res"/*.txt "$res"/*.wave; mkdir -p "$res"
outputs() { grep -o -E "\.\./\.\./results/$mode/[A-Za-z0-9_.+-]+" "$dir/$1" | sed 's|.*/||' | sort -u; }

# judge every run, then gather the outputs of the runs that passed
fail=0
: > "$dir/deck_times.tsv"
# ngspice -b exits 0 after a failed analysis or a failed measurement inside .control: read the log
bad='aborted|could not be simulated|Error: RHS|no such vector|is not available|fatal error|rc [1-9]|names a path|op failed|timestep too small'
for deck in "${decks[@]}"; do
    rd=$runs/${deck%.sp}; log=$rd/$deck.log
    [ -f "$log" ] || { echo "sim: $deck did not run (no $log)"; fail=1; continue; }
    printf '%s\t%s\n' "$deck" "$(sed -n 's/^wall \([0-9.]*\) s$/\1/p' "$log" | tail -1)" >> "$dir/deck_times.tsv"
    missing=""; outs=$(outputs "$deck")
    for o in $outs; do [ -f "$rd/$o" ] || missing="$missing $o"; done
    r=$rd/${deck%.sp}.txt
    why=""
    if grep -q -E "$bad" "$log"; then why="failed: $(grep -m1 -E "$bad" "$log")"
    elif [ -n "$missing" ]; then why="did not write$missing"
    elif [ ! -s "$r" ] || [ "$(grep -vc '^#' "$r")" -lt 1 ]; then why="wrote no results"
    elif grep -q -i -E "(nan|inf)" "$r"; then why="gave a non-number"
    elif awk '$1 !~ /^#/ && NF == 1 { bad = 1 } END { exit !bad }' "$r"; then why="wrote a key without a value"
    fi
    if [ -n "$why" ]; then echo "sim: $deck $why (see $log); no result of it is kept"; fail=1; continue; fi
    for o in $outs; do cp "$rd/$o" "$res/$o"; done
done
[ $fail = 0 ] && echo "sim $variant $mode: $N decks, all wrote results (gathered in $res)" || { echo "sim $variant $mode: FAILED"; exit 1; }
