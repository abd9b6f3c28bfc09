#!/usr/bin/env bash
# tests/drc_repeat.sh COUNT [VARIANT]: scripts/drc.sh (the full deck: main + sg13g2_maximal, in the
# form without concurrency) COUNT times in a row on the variant's layout, one record line per run:
# wall seconds, violations, exit status, attempts (2 = a crash was retried), the two decks' own
# times from their logs. Writes build/<v>/drc_repeat.md (the table of docs/drc-stability.md).
# Not part of CI; no time limit (a hang would show as a run that never ends).
set -u
N=${1:?usage: drc_repeat.sh COUNT [VARIANT]}
V=${2:-fast200_nmos}
root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/scripts/common.sh"
B=$(variant_dir "$V") || exit 1
S=$B/signoff/drc
out=$B/drc_repeat.md
{
    echo "| run | wall s | violations | exit | attempts | main deck s | maximal deck s |"
    echo "|---:|---:|---:|---:|---:|---:|---:|"
} > "$out"
cat "$out"
for i in $(seq 1 "$N"); do
    t0=$(now)
    log=$("$root/scripts/drc.sh" "$V" 2>&1); rc=$?
    t=$(elapsed "$t0")
    n=$(echo "$log" | sed -n 's/^DRC .*: \([0-9]*\) violations$/\1/p')
    att=$(echo "$log" | sed -n 's/.*, attempt \([0-9]*\),.*/\1/p')
    dm=$(sed -n "s/.*KLayout DRC run for tables 'main' completed in \([0-9.]*\) seconds.*/\1/p" "$S"/*_main.log 2>/dev/null)
    dx=$(sed -n 's/.*maximum ruleSet completed in \([0-9.]*\) seconds.*/\1/p' "$S"/*_sg13g2_maximal.log 2>/dev/null)
    line="| $i | $t | ${n:-none} | $rc | ${att:-none} | ${dm:-none} | ${dx:-none} |"
    echo "$line" | tee -a "$out"
done
echo "drc_repeat: $N runs of scripts/drc.sh $V, record in $out"
