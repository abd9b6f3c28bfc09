#!/usr/bin/env bash
# layout_sweep.sh VARIANT [--drc]: generator regression on other sizes. Builds the cases of
# tests/cases/layout_sweep.tcl from build/<v>/sizing.dict into build/<v>_sw_<case>/ and runs
# layout, LVS and the guard-ring check on each (and KLayout DRC with --drc, ~25 s per case).
source "$(dirname "$0")/common.sh"
V=${1:?usage: layout_sweep.sh VARIANT [--drc]}
DRC=${2:-}
B=$(variant_dir "$V") || exit 1
t0=$(now)
names=$(tclsh "$IVTRAK_ROOT/scripts/sweep_gen.tcl" "$B/sizing.dict" "$IVTRAK_ROOT/tests/cases/layout_sweep.tcl" \
        "$IVTRAK_ROOT/build" "${V}_sw") || die "SWEEP $V: FAIL, $names"
bad=0
for n in $names; do
    for s in layout lvs guardring ${DRC:+drc}; do
        out=$("$IVTRAK_ROOT/scripts/$s.sh" "$n" 2>&1); rc=$?
        echo "$out" | tail -1
        (( rc != 0 )) && bad=$((bad + 1))
    done
done
echo "sweep: $(elapsed "$t0") s"
if (( bad == 0 )); then echo "SWEEP $V: PASS ($(echo $names | wc -w) cases)"; exit 0; fi
echo "SWEEP $V: FAIL ($bad checks failed)"; exit 1
