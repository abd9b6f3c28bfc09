#!/usr/bin/env bash
# sim.sh VARIANT MODE: run every bench deck of a variant in one mode (sch | pex | dev | xsch | xpex),
# each ngspice run in its own run folder, IVTRAK_JOBS (default nproc) runs at once, one ngspice
# thread each (the .spiceinit's "set num_threads=1").
#   run folder build/<v>/runs/<mode>/<deck>/: the deck as generated in benches/<mode>/, its paths
#   made absolute and its outputs (results/<mode>/<name>) written into the folder instead; the
#   kit's .spiceinit copy from benches/<mode>/; the ngspice log <deck>.log.
# One line per finished run (n of N, the deck, its time points and seconds), so that a designer
# sees the stage move and which deck is slow; wall times also go to benches/<mode>/deck_times.tsv.
# After all runs the outputs are gathered into results/<mode>/. A deck that fails, misses one of
# its outputs or writes no result line fails the stage.
#   IVTRAK_BUILD: build root (tests use another); IVTRAK_DECKS: glob, run only the decks that match.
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
jobs=${IVTRAK_JOBS:-$(nproc)}
decks=()
while read -r deck; do case $deck in $only) decks+=("$deck");; esac; done < "$dir/decks.txt"
N=${#decks[@]}
(( N > 0 )) || { echo "sim $variant $mode: no deck matches '$only'"; exit 1; }
rm -f "$res"/*.txt "$res"/*.wave; mkdir -p "$res"
rm -rf "$runs"; mkdir -p "$runs"

# the generated decks name their include files and outputs relative to benches/<mode>/
# ("../../netlist/...", "../../results/<mode>/<name>"): in the run folder, outputs by their plain
# name, every other "../../" from the variant folder
sedq() { printf '%s' "$1" | sed -e 's/[]\/$*.^|[]/\\&/g'; }          # as a literal sed pattern
sedr() { printf '%s' "$1" | sed -e 's/[\/&|]/\\&/g'; }               # as a literal replacement
rel_res=$(sedq "../../results/$mode/")
rel_up=$(sedq "../../")
abs_up=$(sedr "$vdir/")
outputs() { grep -o -E "\.\./\.\./results/$mode/[A-Za-z0-9_.+-]+" "$dir/$1" | sed 's|.*/||' | sort -u; }

# one run: its folder, the deck, its log with "rc N" and "wall S s" at the end
run_one() {
    local deck=$1 rd=$runs/${1%.sp}
    mkdir -p "$rd"
    cp "$dir/.spiceinit" "$rd/.spiceinit"
    sed -e "s|$rel_res||g" -e "s|$rel_up|$abs_up|g" "$dir/$deck" > "$rd/$deck"
    if grep -q '\.\./' "$rd/$deck"; then
        echo "sim: $deck names a path sim.sh cannot place: $(grep -m1 -o '[^ "]*\.\./[^ "]*' "$rd/$deck")" > "$rd/$deck.log"
        echo "rc 1" >> "$rd/$deck.log"; return 1
    fi
    local s e rc
    s=$(date +%s.%N)
    (cd "$rd" && ngspice -b "$deck" > "$deck.log" 2>&1)
    rc=$?
    e=$(date +%s.%N)
    echo "rc $rc" >> "$rd/$deck.log"
    awk -v s="$s" -v e="$e" 'BEGIN { printf "wall %.1f s\n", e - s }' >> "$rd/$deck.log"
}
# the progress line of a finished run: its time points (ngspice's "No. of Data Rows", summed over
# the deck's analyses) and its wall time
progress() {  # n deck
    local log=$runs/${2%.sp}/$2.log pts wall
    pts=$(awk '/^No\. of Data Rows :/ { n += $NF } END { print n + 0 }' "$log")
    wall=$(sed -n 's/^wall \([0-9.]*\) s$/\1/p' "$log" | tail -1)
    printf 'sim %s %*d/%d %-26s %8d time points %7s s\n' "$mode" ${#N} "$1" "$N" "$2" "$pts" "${wall:-?}"
}

echo "sim $variant $mode: $N decks, $jobs at a time, run folders in $runs"
declare -A running=()
next=0; done_n=0
while (( done_n < N )); do
    while (( next < N && ${#running[@]} < jobs )); do
        run_one "${decks[next]}" &
        running[$!]=${decks[next]}
        next=$((next + 1))
    done
    wait -n -p pid
    deck=${running[$pid]}; unset "running[$pid]"
    done_n=$((done_n + 1))
    progress "$done_n" "$deck"
done

# gather the outputs, then judge every run
fail=0
: > "$dir/deck_times.tsv"
# ngspice -b exits 0 after a failed analysis or a failed measurement inside .control: read the log
bad='aborted|could not be simulated|Error: RHS|no such vector|is not available|fatal error|rc [1-9]|names a path'
for deck in "${decks[@]}"; do
    rd=$runs/${deck%.sp}; log=$rd/$deck.log
    printf '%s\t%s\n' "$deck" "$(sed -n 's/^wall \([0-9.]*\) s$/\1/p' "$log" | tail -1)" >> "$dir/deck_times.tsv"
    missing=""
    for o in $(outputs "$deck"); do
        if [ -f "$rd/$o" ]; then cp "$rd/$o" "$res/$o"; else missing="$missing $o"; fi
    done
    r=$res/${deck%.sp}.txt
    if grep -q -E "$bad" "$log"; then
        echo "sim: $deck failed: $(grep -m1 -E "$bad" "$log") (see $log)"; fail=1
    elif [ -n "$missing" ]; then
        echo "sim: $deck did not write$missing (see $log)"; fail=1
    elif [ ! -s "$r" ] || [ "$(grep -vc '^#' "$r")" -lt 1 ]; then
        echo "sim: $deck wrote no results (see $log)"; fail=1
    elif grep -q -i -E "(nan|inf)" "$r"; then
        echo "sim: $deck gave a non-number (see $r)"; fail=1
    elif awk '$1 !~ /^#/ && NF == 1 { bad = 1 } END { exit !bad }' "$r"; then
        echo "sim: $deck wrote a key without a value (see $r)"; fail=1
    fi
done
[ $fail = 0 ] && echo "sim $variant $mode: $N decks, all wrote results (gathered in $res)" || { echo "sim $variant $mode: FAILED"; exit 1; }
