#!/usr/bin/env bash
# drc.sh VARIANT [FAULT] -> build/<v>/signoff/drc/ (or build/<v>/faults/<FAULT>/signoff/drc/)
# The kit's KLayout DRC (run_drc.py): full deck including the sg13g2_maximal deck, --no_density
# (density and fill belong to a finished tile). Zero violations required, counted from the .lyrdb
# reports, not from the exit code. Guarded against the known KLayout 0.30.x hang/crash in the
# maximal deck: hard timeout (SIGKILL) and a check for "generated an exception" in the log; such a
# run is retried once, a second failure fails the check.
#   IVTRAK_DRC_MP (default 1) is run_drc.py's --mp: with 1 the kit runs the whole deck in one
#   KLayout process; with more it runs each of its ~38 rule tables in a process of its own, each
#   loading the layout again. Measured on th_fast200_nmos (2026-12-17, 4 cores free): --mp 1 25 s
#   and 24 s of CPU, --mp 2 60 s and 113 s, --mp 4 75 s and 116 s (docs/speed.md). Each KLayout
#   process runs IVTRAK_DRC_THREADS (default 1) threads (run_drc.py --density_thr, which also sets
#   the threads of the main and maximal decks); IVTRAK_DRC_TIMEOUT (default 300 s; a clean run
#   takes 25-55 s) per attempt.
source "$(dirname "$0")/common.sh"
V=${1:?usage: drc.sh VARIANT [FAULT]}
F=${2:-none}
signoff_layout "$V" "$F" DRC
S=$(dirname "$L")/signoff/drc
MP=${IVTRAK_DRC_MP:-1}
TO=${IVTRAK_DRC_TIMEOUT:-300}
t0=$(now)
for attempt in 1 2; do
    rm -rf "$S"; mkdir -p "$S"
    timeout -s KILL "$TO" "$PYTHON_EXE" "$KLDRC" --path="$GDS" --topcell="$CELL" --run_dir="$S" \
        --mp="$MP" --density_thr="${IVTRAK_DRC_THREADS:-1}" --no_density > "$S/run_drc.log" 2>&1
    rc=$?
    bad=""
    (( rc == 137 )) && bad="killed after ${TO} s (hang)"
    grep -q "generated an exception" "$S/run_drc.log" && bad="a deck generated an exception"
    grep -q "Signal number" "$S/run_drc.log" && bad="KLayout crashed"
    [[ -z $bad ]] && break
    echo "drc.sh: attempt $attempt: $bad, see $S/run_drc.log" >&2
    cp "$S/run_drc.log" "$(dirname "$S")/run_drc.attempt$attempt.log" 2>/dev/null
done
[[ -n $bad ]] && die "DRC $CELL: FAIL ($bad twice)"
klayout -zz -rd dir="$S" -r "$IVTRAK_ROOT/scripts/lyrdb_count.py" > "$S/summary.txt" 2>&1
n=$(sed -n 's/^TOTAL //p' "$S/summary.txt")
nrep=$(sed -n 's/^REPORTS //p' "$S/summary.txt")
[[ -n $n && $n -ge 0 ]] || die "DRC $CELL: FAIL, no result database in $S"
# the main deck and the maximal deck must both have reported (merged or not)
grep -qs "maximum ruleSet completed" "$S"/*_sg13g2_maximal.log || die "DRC $CELL: FAIL, the maximal deck did not complete"
grep -v -E "^(TOTAL|REPORTS)" "$S/summary.txt"
echo "drc: --mp $MP, $(elapsed "$t0") s, $nrep report(s) in $S"
echo "DRC $CELL: $n violations"
(( n == 0 ))
