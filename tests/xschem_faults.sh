#!/usr/bin/env bash
# xschem_faults.sh VARIANT: the xschem views' planted copies. Each tests/xfaults/<id>.tcl damages
# a COPY of the generated views (view xsch: th_<v>.sch, xsym: th_<v>.sym; planted by
# tests/faults/apply.tcl text), and scripts/xschem_lvs.sh runs on the copy: xschem's LVS netlist
# against the CDL ("compare") and the layout's LVS against that netlist ("lvs"). A copy is caught
# when every check its file names fails for a reason of its own (compare: a finding; lvs: the
# comparison, the port order or the finger counts, not a missing file). Each copy has its twin:
# the same copy of the views undamaged, run the same way, which must pass both checks.
# Work folders build/<v>/xschem_faults/<id>/ and twin_<id>/; table in build/<v>/xschem_faults/table.txt.
source "$(dirname "$0")/../scripts/common.sh"
V=${1:?usage: tests/xschem_faults.sh VARIANT}
B=$(variant_dir "$V") || exit 1
CELL=th_$V
FDIR=$IVTRAK_ROOT/tests/xfaults
OUT=$B/xschem_faults
[[ -s $B/xschem/$CELL.sch && -s $B/layout/$CELL.gds ]] || die "XSCHEM FAULTS $CELL: FAIL, no views or layout (make netlist layout)"
t0=$(now)
rm -rf "$OUT"; mkdir -p "$OUT"

# verdicts of one run folder: "compare yes|no evidence" and "lvs yes|no evidence" (yes: it failed)
verdicts() {  # run_dir
    local r=$1 line
    if grep -q "^XSCHEM-CDL .*: FAIL" "$r/compare.txt" 2>/dev/null; then
        echo "compare yes $(grep -m1 '^  ' "$r/compare.txt" | sed 's/^ *//')"
    elif grep -q "^XSCHEM-CDL .*: PASS" "$r/compare.txt" 2>/dev/null; then echo "compare no equal"
    else echo "compare no not_run"; fi
    line=$(grep -m1 "^LVS $CELL: " "$r/lvs.txt" 2>/dev/null)
    if [[ $line == *": FAIL"* ]] && grep -q -E "port order|Comparison mode: FAIL|finger counts|lvsdb mismatch" <<< "$line"; then
        echo "lvs yes ${line#*FAIL }"
    elif [[ $line == *": PASS"* ]]; then echo "lvs no passes"
    else echo "lvs no ${line:-not_run}"; fi
}

# one copy: twin (undamaged) or damaged by the fault file; writes <dir>/result
run_copy() {  # id twin|damage
    local id=$1 mode=$2 ff=$FDIR/$1.tcl view d file
    d=$OUT/$([[ $mode == twin ]] && echo "twin_$id" || echo "$id")
    mkdir -p "$d/views"
    cp "$B/xschem/$CELL.sch" "$B/xschem/$CELL.sym" "$d/views/"
    view=$(tclsh "$IVTRAK_ROOT/tests/faults/apply.tcl" field "$ff" view)
    case $view in xsch) file=$CELL.sch ;; xsym) file=$CELL.sym ;; *) echo "$id ? no unknown_view_$view" > "$d/result"; return ;; esac
    if [[ $mode != twin ]]; then
        tclsh "$IVTRAK_ROOT/tests/faults/apply.tcl" text "$ff" "$B/xschem/$file" "$d/views/$file" > "$d/plant.out" 2>&1 \
            || { echo "$id $view no fault_does_not_apply" > "$d/result"; return; }
    fi
    "$IVTRAK_ROOT/scripts/xschem_lvs.sh" "$V" "$d/views" "$d/run" > "$d/xschem_lvs.out" 2>&1
    verdicts "$d/run" > "$d/verdicts"
    local checks res=yes ev=""
    checks=$(tclsh "$IVTRAK_ROOT/tests/faults/apply.tcl" field "$ff" check)
    while read -r c r e; do
        if [[ $mode == twin ]]; then
            [[ $r == no ]] || res=no
        elif [[ " $checks " == *" $c "* ]]; then
            [[ $r == yes ]] || res=no
        fi
        ev+="$c: $(echo "$e" | cut -c1-90); "
    done < "$d/verdicts"
    echo "$id $view $res ${ev%; }" > "$d/result"
}

IDS=$(cd "$FDIR" && for f in *.tcl; do [[ $f != lib.tcl ]] && echo "${f%.tcl}"; done)
[[ -n $IDS ]] || die "XSCHEM FAULTS $CELL: FAIL, no fault files in $FDIR"
jobs=2    # at most two KLayout runs at once
for id in $IDS; do
    for mode in damage twin; do
        run_copy "$id" "$mode" &
        while (( $(jobs -rp | wc -l) >= jobs )); do wait -n; done
    done
done
wait

bad=0
{
printf '%-16s %-5s %-6s %s\n' copy view failed "evidence (compare: xschem netlist vs CDL; lvs: layout vs xschem netlist)"
for id in $IDS; do
    for k in "$id" "twin_$id"; do
        if [[ -s $OUT/$k/result ]]; then read -r _ view res ev < "$OUT/$k/result"; else view=?; res=ERROR; ev="no result"; fi
        if [[ $k == twin_* ]]; then shown=$([[ $res == yes ]] && echo "no" || echo "YES"); else shown=$([[ $res == yes ]] && echo "yes" || echo "NO"); fi
        printf '%-16s %-5s %-6s %s\n' "$k" "$view" "$shown" "$ev"
    done
done
} > "$OUT/table.txt"
cat "$OUT/table.txt"
for id in $IDS; do
    for k in "$id" "twin_$id"; do
        [[ -s $OUT/$k/result ]] && read -r _ _ res _ < "$OUT/$k/result" || res=ERROR
        [[ $res == yes ]] || bad=$((bad + 1))
    done
done
n=$(echo $IDS | wc -w)
echo "xschem_faults: $(elapsed "$t0") s"
if (( bad == 0 )); then
    echo "XSCHEM FAULTS $CELL: PASS ($n planted copies fail both checks, their $n undamaged twins pass)"
    exit 0
fi
echo "XSCHEM FAULTS $CELL: FAIL ($bad copies not caught or twins failing)"
exit 1
