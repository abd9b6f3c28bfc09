#!/usr/bin/env bash
# run_deck.sh BENCH_DIR DECK: one ngspice run (one thread: the .spiceinit's "set num_threads=1") in
# its own run folder, build/<v>/runs/<mode>/<deck>/ (BENCH_DIR is build/<v>/benches/<mode>): the
# deck as generated, its paths made absolute and its outputs (results/<mode>/<name>) written into
# the folder instead, the kit's .spiceinit copy, the ngspice log <deck>.log ending with the exit
# code ("rc N") and the wall time ("wall N s"). Prints one line when done: n of N runs of the mode
# finished, the deck, its time points (ngspice's "No. of Data Rows", summed) and seconds. The job
# of scripts/sim.sh and scripts/pool.sh; scripts/sim.sh gathers and judges the outputs.
set -u
dir=$(cd "${1:?bench dir}" && pwd) || exit 1
deck=${2:?deck}
mode=$(basename "$dir")
vdir=$(cd "$dir/../.." && pwd)
runs=$vdir/runs/$mode
rd=$runs/${deck%.sp}
rm -rf "$rd"; mkdir -p "$rd"
cp "$dir/.spiceinit" "$rd/.spiceinit"
# the generated decks name their include files and outputs relative to benches/<mode>/
# ("../../netlist/...", "../../results/<mode>/<name>"): in the run folder, outputs by their plain
# name, every other "../../" from the variant folder
sedq() { printf '%s' "$1" | sed -e 's/[]\/$*.^|[]/\\&/g'; }          # as a literal sed pattern
sedr() { printf '%s' "$1" | sed -e 's/[\/&|]/\\&/g'; }               # as a literal replacement
sed -e "s|$(sedq "../../results/$mode/")||g" -e "s|$(sedq "../../")|$(sedr "$vdir/")|g" "$dir/$deck" > "$rd/$deck"
if grep -q '\.\./' "$rd/$deck"; then
    echo "sim: $deck names a path run_deck.sh cannot place: $(grep -m1 -o '[^ "]*\.\./[^ "]*' "$rd/$deck")" > "$rd/$deck.log"
    echo "rc 1" >> "$rd/$deck.log"; exit 0
fi
s=$(date +%s.%N)
(cd "$rd" && ngspice -b "$deck" > "$deck.log" 2>&1)
rc=$?
e=$(date +%s.%N)
echo "rc $rc" >> "$rd/$deck.log"
awk -v s="$s" -v e="$e" 'BEGIN { printf "wall %.1f s\n", e - s }' >> "$rd/$deck.log"
n=$(grep -l '^wall ' "$runs"/*/*.log 2>/dev/null | wc -l)
N=$(grep -c . "$dir/decks.txt")
pts=$(awk '/^No\. of Data Rows :/ { n += $NF } END { print n + 0 }' "$rd/$deck.log")
printf 'sim %s %*d/%d %-26s %8d time points %7s s\n' "$mode" ${#N} "$n" "$N" "$deck" "$pts" "$(sed -n 's/^wall \([0-9.]*\) s$/\1/p' "$rd/$deck.log" | tail -1)"
