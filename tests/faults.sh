#!/usr/bin/env bash
# faults.sh VARIANT: plant every fault of tests/faults/<id>.tcl in a COPY of a generated view or of
# the sources (tests/faults/apply.tcl), run the check that must catch it, and require the checks
# its file names "clean" to pass on the same copy. Each way of copying (a copy of the Magic script,
# of the GDS, of the CDL, of the SPICE netlist, of the sources) also runs once undamaged, its
# "twin", which must pass the same checks. Work folders: build/<v>/faults/<id>/ and build/<v>/faults/twin_<view>/;
# each fault's verdict goes to build/<v>/faults/<id>/result ("id check yes|no evidence"), which the
# unmet-list gate (tclsh tcl/ivtrak.tcl unmet) reads. Prints the table; exit 1 if a fault is not
# caught, a clean check fails on a fault's copy, or a twin fails.
# A fault counts as caught only when its check really ran and failed for a layout or a
# specification reason (LVS: a completed comparison that fails, or the port order; DRC: violations
# counted in the report; guard ring and common centroid: the checker's FAIL verdict; spec: the
# settling row FAIL). The flow's own layout, netlists and benches must exist (make layout).
# Steps: all (default: every fault and twin, ncpu at a time, then the table), jobs (one pool job
# line per fault and twin, "cost<TAB>command", for scripts/stage_sims.sh), one ID, twin VIEW,
# report (the table and the verdict from the results written).
source "$(dirname "$0")/../scripts/common.sh"
V=${1:?usage: tests/faults.sh VARIANT [all|jobs|one ID|twin VIEW|report]}
STEP=${2:-all}
B=$(variant_dir "$V") || exit 1
CELL=th_$V
SD=$IVTRAK_ROOT/scripts
FDIR=$IVTRAK_ROOT/tests/faults
OUT=$B/faults
# a member whose layout stands on the unmet list (spec/unmet.tsv "<v> stage:layout"; its schematic
# step is built) has no layout to damage: only its schematic faults (view spice) are planted, and
# the faults planted in the layout are left to the list's row, as the list gate reads it
# (spec::list_gate). A fault file names the switch kinds it applies to (kinds; all by default).
LAYOUT_UNBUILT=no
tclsh "$IVTRAK_ROOT/tcl/ivtrak.tcl" unbuilt "$V" | grep -qx layout && LAYOUT_UNBUILT=yes
KIND=$(tclsh <(echo "puts [dict get [string trim [read [open {$B/sizing.dict}]]] switch_kind]"))
if [[ $LAYOUT_UNBUILT == no ]]; then
    [[ -s $B/layout/$CELL.tcl && -s $B/layout/$CELL.gds ]] || die "FAULTS $CELL: FAIL, no layout in $B/layout (make layout)"
fi
t0=$(now)
mkdir -p "$OUT"
# one field of a fault file (tests/faults/apply.tcl field)
field() { tclsh "$FDIR/apply.tcl" field "$1" "$2"; }

# the copy of a view or of the sources, damaged unless $3 is "twin"; sets LD (layout folder) and
# CDL for the checks, or runs the settling decks for the spice view
plant() {  # fault_file dir twin|damage -> 0 on success
    local ff=$1 d=$2 mode=$3 view
    view=$(field "$ff" view)
    CDL=$B/netlist/$CELL.cdl
    case $view in
        magic)
            LD=$d/layout; mkdir -p "$LD"
            cp "$B/layout/npn.expect" "$LD/"
            if [[ $mode == twin ]]; then cp "$B/layout/$CELL.tcl" "$LD/"
            else tclsh "$FDIR/apply.tcl" text "$ff" "$B/layout/$CELL.tcl" "$LD/$CELL.tcl" || return 1; fi
            "$SD/magic_gds.sh" "$LD" "$CELL" ;;
        source)
            local s=$d/src
            mkdir -p "$s/build/$V"
            cp -r "$IVTRAK_ROOT/tcl" "$IVTRAK_ROOT/scripts" "$IVTRAK_ROOT/spec" "$s/"
            cp "$B/sizing.dict" "$s/build/$V/"
            if [[ $mode != twin ]]; then tclsh "$FDIR/apply.tcl" source "$ff" "$s" || return 1; fi
            "$s/scripts/layout.sh" "$V" || return 1
            LD=$s/build/$V/layout ;;
        gds)
            LD=$d/layout; mkdir -p "$LD"
            if [[ $mode == twin ]]; then cp "$B/layout/$CELL.gds" "$LD/"
            else tclsh "$FDIR/apply.tcl" gds "$ff" "$B/layout/$CELL.gds" "$LD/$CELL.gds" "$B/layout/$CELL.tcl" || return 1; fi ;;
        cdl)
            LD=$d/layout; mkdir -p "$LD"
            cp "$B/layout/$CELL.gds" "$LD/"
            CDL=$d/$CELL.cdl
            if [[ $mode == twin ]]; then cp "$B/netlist/$CELL.cdl" "$CDL"
            else tclsh "$FDIR/apply.tcl" text "$ff" "$B/netlist/$CELL.cdl" "$CDL" || return 1; fi ;;
        spice)
            local sb=$d/build
            mkdir -p "$sb/$V"
            cp -r "$B/sizing.dict" "$B/netlist" "$B/benches" "$sb/$V/"
            if [[ $mode != twin ]]; then
                tclsh "$FDIR/apply.tcl" text "$ff" "$B/netlist/$CELL.spice" "$sb/$V/netlist/$CELL.spice" || return 1
            fi
            # the nominal decks read the netlist's nominal form: made again from the copy
            tclsh "$SD/nominal.tcl" "$sb/$V/netlist/$CELL.spice" || return 1
            IVTRAK_JOBS=1 IVTRAK_BUILD=$sb IVTRAK_DECKS="$(field "$ff" decks)" "$SD/sim.sh" "$V" sch || return 1
            ROW=$(field "$ff" row)
            SB=$sb ;;
        *) echo "unknown view '$view'"; return 1 ;;
    esac
}

# run one check on the planted copy: prints "yes|no evidence" (yes: the check failed for its reason)
failed_check() {  # check
    local c=$1 log rc
    case $c in
        lvs)  log=$("$SD/lvs.sh" "$V" "$LD" "$CDL" 2>&1); rc=$?
              if (( rc != 0 )) && { grep -q "Comparison mode: FAIL" "$(dirname "$LD")/signoff/lvs/run_lvs.log" 2>/dev/null \
                                    || grep -q -E "port order:|finger counts" <<< "$log"; }; then
                  echo "yes $(grep -m1 -o "port order: [^;)]*" <<< "$log" || grep -m1 -E 'PROBLEM (pin|  device)' <<< "$log" \
                              || grep -m1 -E 'FINGERS .*: schematic' <<< "$log" \
                              || grep -m1 -E 'PROBLEM   |FINGERS .*schematic' <<< "$log" || tail -1 <<< "$log")"
              else echo "no $(tail -1 <<< "$log")"; fi ;;
        drc)  log=$("$SD/drc.sh" "$V" "$LD" 2>&1); rc=$?
              local n; n=$(sed -n 's/^TOTAL //p' "$(dirname "$LD")/signoff/drc/summary.txt" 2>/dev/null)
              if (( rc != 0 )) && [[ -n $n ]] && (( n > 0 )); then
                  echo "yes $(grep -v -E '^(TOTAL|REPORTS)' "$(dirname "$LD")/signoff/drc/summary.txt" | head -1)"
              else echo "no $(tail -1 <<< "$log")"; fi ;;
        guardring|centroid)
              local head; head=$([[ $c == guardring ]] && echo "GUARD RING" || echo "COMMON CENTROID")
              log=$("$SD/$c.sh" "$V" "$LD" 2>&1); rc=$?
              if (( rc != 0 )) && grep -q "^$head $CELL: FAIL" <<< "$log"; then
                  echo "yes $(grep -m1 -E "has no guard ring|no closed|carries no" <<< "$log" \
                              || grep -m1 "^$head $CELL: FAIL" <<< "$log" | sed "s/^$head $CELL: FAIL:* *//")"
              else echo "no $(tail -1 <<< "$log")"; fi ;;
        spec) log=$(tclsh "$IVTRAK_ROOT/tcl/ivtrak.tcl" check "$V" "$SB" sch 2>&1)
              if grep -q "binding row $ROW is 'FAIL'" <<< "$log"; then echo "yes binding row $ROW is FAIL"
              else echo "no $(grep -m1 "^$ROW " <<< "$log")"; fi ;;
        *) echo "no unknown check $c" ;;
    esac
}

# one fault: plant, check, clean checks; result line "id check yes|no evidence"
run_fault() {  # id
    local id=$1 ff=$FDIR/$1.tcl d=$OUT/$1 c clean expect res ev r2 e2
    rm -rf "$d"; mkdir -p "$d"
    c=$(field "$ff" check 2>&1) || { echo "$id ? no $(echo "$c" | tail -1)" > "$d/result"; return; }
    clean=$(field "$ff" clean); expect=$(field "$ff" expect)
    if ! plant "$ff" "$d" damage > "$d/plant.out" 2>&1; then
        echo "$id $c no fault_does_not_apply:_$(tail -1 "$d/plant.out" | tr ' ' '_' | cut -c1-90)" > "$d/result"; return
    fi
    read -r res ev <<< "$(failed_check "$c")"
    # a damage just inside a limit: the check must pass
    if [[ $expect == pass ]]; then
        if [[ $res == no ]]; then res=yes; ev="passes, as it must: $ev"; else res=no; ev="failed inside its limit: $ev"; fi
    fi
    for k in $clean; do
        read -r r2 e2 <<< "$(failed_check "$k")"
        [[ $r2 == no ]] || { res=no; ev="the $k check also failed on this copy: $e2"; }
    done
    echo "$id $c $res $(echo "$ev" | sed 's/^ *//' | cut -c1-150)${clean:+ [clean: $clean]}" > "$d/result"
}

# the undamaged twin of one copying path: every check it offers must pass
run_twin() {  # view fault_file_of_that_view
    local view=$1 ff=$2 d=$OUT/twin_$1 checks res ev bad=""
    rm -rf "$d"; mkdir -p "$d"
    if ! plant "$ff" "$d" twin > "$d/plant.out" 2>&1; then echo "twin_$view no copy_failed" > "$d/result"; return; fi
    case $view in
        magic|source|gds) checks="lvs drc guardring centroid" ;;
        cdl) checks="lvs" ;;
        spice) checks="spec" ;;
    esac
    for k in $checks; do
        read -r res ev <<< "$(failed_check "$k")"
        [[ $res == no ]] || bad+="$k: $ev; "
    done
    if [[ -z $bad ]]; then echo "twin_$view yes passes $checks" > "$d/result"
    else echo "twin_$view no $bad" > "$d/result"; fi
}

only=${IVTRAK_FAULTS:-*}    # glob: plant only the faults that match (development; CI plants all)
IDS=""; SKIPPED=""
declare -A view_of    # each planted fault's view, read once from its file
for f in "$FDIR"/*.tcl; do
    id=$(basename "$f" .tcl); [[ $id != apply ]] || continue
    case $id in $only) ;; *) continue ;; esac
    fview=$(field "$f" view); fkinds=$(field "$f" kinds)
    if [[ $fkinds != all && " $fkinds " != *" $KIND "* ]]; then SKIPPED+="$id(for switch kinds $fkinds) "; continue; fi
    if [[ $LAYOUT_UNBUILT == yes && $fview != spice ]]; then SKIPPED+="$id(layout) "; continue; fi
    IDS+="$id "; view_of[$id]=$fview
done
[[ -n $IDS ]] || die "FAULTS $CELL: FAIL, no fault files in $FDIR"
declare -A twin_of
for id in $IDS; do
    view=${view_of[$id]}
    [[ -n ${twin_of[$view]:-} ]] || twin_of[$view]=$FDIR/$id.tcl
done
# a fault's or a twin's cost for the pool's longest-first order (seconds on one core, measured):
# a DRC about 25, an extraction of a source copy's layout and its checks about 15, an LVS about 8
cost_of() {  # view check clean
    case "$1 $2 $3" in
        *drc*) echo 30 ;;
        source*|magic*) echo 15 ;;
        spice*) echo 12 ;;
        *) echo 8 ;;
    esac
}
case $STEP in
    jobs)
        for id in $IDS; do
            view=${view_of[$id]}; c=$(field "$FDIR/$id.tcl" check); clean=$(field "$FDIR/$id.tcl" clean)
            printf '%s\t%s %s one %s\n' "$(cost_of "$view" "$c" "$clean")" "$FDIR/../faults.sh" "$V" "$id"
        done
        for view in "${!twin_of[@]}"; do
            printf '%s\t%s %s twin %s\n' "$(cost_of "$view" twin drc)" "$FDIR/../faults.sh" "$V" "$view"
        done
        exit 0 ;;
    one)  run_fault "${3:?fault id}"; exit 0 ;;
    twin) run_twin "${3:?view}" "${twin_of[${3}]:?no fault file of view $3}"; exit 0 ;;
    all)
        jobs=$(ncpu)
        for id in $IDS; do
            run_fault "$id" &
            while (( $(jobs -rp | wc -l) >= jobs )); do wait -n; done
        done
        for view in "${!twin_of[@]}"; do
            run_twin "$view" "${twin_of[$view]}" &
            while (( $(jobs -rp | wc -l) >= jobs )); do wait -n; done
        done
        wait ;;
    report) ;;
    *) die "faults.sh: step '$STEP' (all, jobs, one ID, twin VIEW, report)" ;;
esac

printf '%-14s %-7s %-10s %-7s %s\n' fault view check caught evidence
bad=0
for id in $IDS; do
    view=${view_of[$id]}
    if [[ -s $OUT/$id/result ]]; then read -r ff c res ev < "$OUT/$id/result"; else c=?; res=ERROR; ev="no result"; fi
    printf '%-14s %-7s %-10s %-7s %s\n' "$id" "$view" "$c" "$res" "$ev"
    [[ $res == yes ]] || bad=$((bad + 1))
done
printf '%-14s %-7s %-10s %-7s %s\n' twin view checks passes evidence
for view in "${!twin_of[@]}"; do
    if [[ -s $OUT/twin_$view/result ]]; then read -r ff res ev < "$OUT/twin_$view/result"; else res=ERROR; ev="no result"; fi
    printf '%-14s %-7s %-10s %-7s %s\n' "twin_$view" "$view" "-" "$res" "$ev"
    [[ $res == yes ]] || bad=$((bad + 1))
done
[[ -z $SKIPPED ]] || echo "not planted on $V: $SKIPPED(the layout's faults wait for its layout, on the unmet list; a fault for other switch kinds does not apply)"
echo "faults: $(elapsed "$t0") s"
n=$(echo $IDS | wc -w)
if (( bad == 0 )); then
    echo "FAULTS $CELL: PASS ($n planted faults caught, ${#twin_of[@]} undamaged twins pass)"
    exit 0
fi
echo "FAULTS $CELL: FAIL ($bad fault(s) not caught or twin(s) failing)"
exit 1
