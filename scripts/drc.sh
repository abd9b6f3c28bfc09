#!/usr/bin/env bash
# drc.sh VARIANT [LAYOUT_DIR] -> build/<v>/signoff/drc/ (or LAYOUT_DIR/../signoff/drc/)
# The kit's KLayout DRC (run_drc.py): full deck including the sg13g2_maximal deck, --no_density
# (density and fill belong to a finished tile). Zero violations required, counted from the .lyrdb
# reports, not from the exit code. Guarded against the known KLayout 0.30.x hang/crash in the
# maximal deck: hard timeout (SIGKILL) and a check for "generated an exception" in the log; such a
# run is retried once, a second failure fails the check.
#   IVTRAK_MAXCPU (default 4) caps --mp (parallel rule tables); each KLayout process runs
#   IVTRAK_DRC_THREADS (default 1) threads (run_drc.py --density_thr, which also sets the threads of
#   the main and maximal decks); IVTRAK_DRC_TIMEOUT (default 300 s; a clean run takes 25-55 s) per attempt.
source "$(dirname "$0")/common.sh"
V=${1:?usage: drc.sh VARIANT [LAYOUT_DIR]}
signoff_layout "$V" "${2:-}" DRC
S=$(dirname "$L")/signoff/drc
MP=${IVTRAK_DRC_MP:-$(ncpu)}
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
