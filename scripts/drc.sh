#!/usr/bin/env bash
# drc.sh VARIANT [LAYOUT_DIR] -> build/<v>/signoff/drc/ (or LAYOUT_DIR/../signoff/drc/)
# The kit's KLayout DRC (run_drc.py): the main deck (every rule table) and the sg13g2_maximal deck,
# --no_density (density and fill belong to a finished tile). Zero violations required, counted from
# the .lyrdb reports, not from the exit code; both decks must report completion.
# Run in the form without concurrency (docs/drc-stability.md): --mp 1, so that run_drc.py runs the
# two decks one after the other, each as one `klayout -b` process (with --mp > 1 it starts a
# process pool of one klayout per rule table plus the maximal deck), and --density_thr 0, which
# every deck passes to threads(): 0 runs KLayout's deep-mode and tiling work in the main thread,
# with no worker threads (any n > 0 starts n workers beside it). No time limit.
# A KLayout crash (run_drc.py's traceback on a klayout exit other than 0, "Signal number" in the
# log, a deck that did not report completion) is run again, at most IVTRAK_DRC_RETRIES (default 1)
# more times; violations are a result, not a crash.
source "$(dirname "$0")/common.sh"
V=${1:?usage: drc.sh VARIANT [LAYOUT_DIR]}
signoff_layout "$V" "${2:-}" DRC
S=$(dirname "$L")/signoff/drc
RETRIES=${IVTRAK_DRC_RETRIES:-1}
[[ $RETRIES =~ ^[0-9]+$ ]] || die "DRC $CELL: FAIL, IVTRAK_DRC_RETRIES='$RETRIES' is not a count"
t0=$(now)
attempt=0
while :; do
    attempt=$((attempt + 1))
    rm -rf "$S"; mkdir -p "$S"
    "$PYTHON_EXE" "$KLDRC" --path="$GDS" --topcell="$CELL" --run_dir="$S" \
        --mp=1 --density_thr=0 --no_density > "$S/run_drc.log" 2>&1
    rc=$?
    bad=""
    grep -qs "KLayout DRC run for tables 'main' completed" "$S"/*_main.log || bad="the main deck did not complete"
    grep -qs "maximum ruleSet completed" "$S"/*_sg13g2_maximal.log || bad="the maximal deck did not complete"
    grep -q -E "Traceback|CalledProcessError" "$S/run_drc.log" && bad="run_drc.py stopped (exit $rc): $(grep -m1 -E 'CalledProcessError|Error' "$S/run_drc.log" | cut -c1-160)"
    grep -q "Signal number" "$S/run_drc.log" && bad="KLayout crashed: $(grep -m1 'Signal number' "$S/run_drc.log")"
    [[ -z $bad ]] && break
    echo "drc.sh: attempt $attempt: $bad, see $S/run_drc.log" >&2
    cp "$S/run_drc.log" "$(dirname "$S")/run_drc.attempt$attempt.log" 2>/dev/null
    (( attempt > RETRIES )) && die "DRC $CELL: FAIL ($bad; $attempt attempt(s))"
done
klayout -zz -rd dir="$S" -r "$IVTRAK_ROOT/scripts/lyrdb_count.py" > "$S/summary.txt" 2>&1
n=$(sed -n 's/^TOTAL //p' "$S/summary.txt")
nrep=$(sed -n 's/^REPORTS //p' "$S/summary.txt")
[[ -n $n && $n -ge 0 ]] || die "DRC $CELL: FAIL, no result database in $S"
grep -v -E "^(TOTAL|REPORTS)" "$S/summary.txt"
echo "drc: --mp 1, threads 0, $(elapsed "$t0") s, attempt $attempt, $nrep report(s) in $S"
echo "DRC $CELL: $n violations"
(( n == 0 ))
