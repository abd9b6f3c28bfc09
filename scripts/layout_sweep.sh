#!/usr/bin/env bash
# layout_sweep.sh VARIANT [--drc]: generator regression on other sizes. Builds the cases of
# tests/cases/layout_sweep.tcl from build/<v>/sizing.dict into build/<v>_sw_<case>/ and runs
# layout, LVS, the guard-ring and the common-centroid check on each (and KLayout DRC with --drc,
# ~25 s per case). An odd number of cap units per side has no common centroid on 2 rows: that
# centroid FAIL (its only reason, named by the checker) is printed and not counted.
source "$(dirname "$0")/common.sh"
V=${1:?usage: layout_sweep.sh VARIANT [--drc]}
DRC=${2:-}
B=$(variant_dir "$V") || exit 1
t0=$(now)
names=$(tclsh "$IVTRAK_ROOT/scripts/sweep_gen.tcl" "$B/sizing.dict" "$IVTRAK_ROOT/tests/cases/layout_sweep.tcl" \
        "$IVTRAK_ROOT/build" "${V}_sw") || die "SWEEP $V: FAIL, $names"
odd='^COMMON CENTROID [^:]*: FAIL: centroid offset [^;]*no common centroid exists[^;]*$'
bad=0
for n in $names; do
    for s in layout lvs guardring centroid ${DRC:+drc}; do
        out=$("$IVTRAK_ROOT/scripts/$s.sh" "$n" 2>&1); rc=$?
        line=$(echo "$out" | tail -1)
        if [[ $s == centroid && $rc != 0 && $line =~ $odd ]]; then
            echo "$line: expected, not counted"
            continue
        fi
        echo "$line"
        (( rc != 0 )) && bad=$((bad + 1))
    done
done
echo "sweep: $(elapsed "$t0") s"
if (( bad == 0 )); then echo "SWEEP $V: PASS ($(echo $names | wc -w) cases)"; exit 0; fi
echo "SWEEP $V: FAIL ($bad checks failed)"; exit 1
