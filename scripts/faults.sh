#!/usr/bin/env bash
# faults.sh VARIANT [STEP]: plant each layout fault in a copy (build/<v>/faults/<fault>/), run the
# check that must catch it, print a table and exit 1 if any fault is not caught or the clean layout
# is not clean. STEP (default all: every step, the faults ncpu at a time):
#   clean      the clean layout's checks        one FAULT   one planted fault and its check
#   report     the table and the verdict        jobs        the clean step and each fault as a
#                                                            pool job line (scripts/pool.sh)
#   nodummy caphalf missize short open -> LVS        spacing -> DRC        ringgap -> guard ring
#   ccswap -> common centroid
# A fault only counts as caught when its check really ran and failed for a layout reason (LVS:
# a completed comparison that says FAIL; DRC: violations counted in the report; guard ring and
# common centroid: the checker's FAIL verdict); a layout that cannot be built is a failure of
# this script.
# The clean layout must pass LVS, the guard-ring and the common-centroid check here; its DRC
# result is taken from build/<v>/signoff/drc if that is newer than the GDS, else scripts/drc.sh
# runs.
source "$(dirname "$0")/common.sh"
V=${1:?usage: faults.sh VARIANT [all|clean|one FAULT|report|jobs]}
STEP=${2:-all}
B=$(variant_dir "$V") || exit 1
CELL=th_$V
SD=$IVTRAK_ROOT/scripts
OUT=$B/faults
mkdir -p "$OUT"
t0=$(now)

check_of() {
    case $1 in
        nodummy|caphalf|missize|short|open) echo lvs ;;
        spacing) echo drc ;;
        ringgap) echo guardring ;;
        ccswap) echo centroid ;;
        *) echo unknown ;;
    esac
}

# one fault: build, check, write one result line "fault check caught evidence"
run_fault() {
    local f=$1 c res ev
    c=$(check_of "$f")
    local d=$OUT/$f
    mkdir -p "$d"
    if ! "$SD/layout.sh" "$V" "$f" > "$d/layout.out" 2>&1; then
        echo "$f $c ERROR layout:$(tail -1 "$d/layout.out" | tr ' ' '_')" > "$d/result"
        return
    fi
    "$SD/$c.sh" "$V" "$f" > "$d/check.out" 2>&1
    local rc=$?
    res=no; ev=$(tail -1 "$d/check.out")
    case $c in
        lvs)
            if (( rc != 0 )) && grep -q "Comparison mode: FAIL" "$d/signoff/lvs/run_lvs.log" 2>/dev/null; then
                res=yes; ev=$(grep -m1 "PROBLEM   device" "$d/check.out" || grep -m1 -E "PROBLEM   |FINGERS .*schematic" "$d/check.out" || echo "$ev")
            fi ;;
        drc)
            local n; n=$(sed -n 's/^TOTAL //p' "$d/signoff/drc/summary.txt" 2>/dev/null)
            if (( rc != 0 )) && [[ -n $n ]] && (( n > 0 )); then
                res=yes; ev=$(grep -v -E "^(TOTAL|REPORTS)" "$d/signoff/drc/summary.txt" | head -1)
            fi ;;
        guardring)
            if (( rc != 0 )) && grep -q "^GUARD RING $CELL: FAIL" "$d/check.out"; then
                res=yes; ev=$(grep -m1 -v -E "^(GUARD|guardring|outer ring)" "$d/check.out" || echo "$ev")
            fi ;;
        centroid)
            if (( rc != 0 )) && grep -q "^COMMON CENTROID $CELL: FAIL" "$d/check.out"; then
                res=yes; ev=$(sed -n "s/^COMMON CENTROID $CELL: FAIL: //p" "$d/check.out")
            fi ;;
    esac
    echo "$f $c $res $(echo "$ev" | sed 's/^ *//' | cut -c1-110)" > "$d/result"
}

FAULTS=$(tclsh <(echo "source $IVTRAK_ROOT/tcl/layout.tcl; puts [lrange \$layout::faults 1 end]"))
[[ -n $FAULTS ]] || die "FAULTS $CELL: FAIL, no fault list"

# the clean layout's checks; writes $OUT/clean.status (line 1: yes or the reason, line 2: the DRC line)
clean_checks() {
    local clean_ok=yes drcline="DRC not run"
    # (reused when it is newer than the sized dict and the generator, so that a DRC report made just
    # before by scripts/drc.sh stays valid)
    GDS=$B/layout/$CELL.gds
    if [[ -s $GDS && $GDS -nt $B/sizing.dict && $GDS -nt $IVTRAK_ROOT/tcl/layout.tcl ]]; then
        echo "reusing $GDS" > "$OUT/clean_layout.out"
    else
        "$SD/layout.sh" "$V" > "$OUT/clean_layout.out" 2>&1 || clean_ok="no (layout: $(tail -1 "$OUT/clean_layout.out"))"
    fi
    if [[ $clean_ok == yes ]]; then
        # (a check the flow's own stage passed on this GDS is not run again: its stamp, touched by
        # the Makefile only when the check passed, is newer than the GDS)
        local chk
        for chk in lvs guardring centroid; do
            if [[ -f $B/stamps/$chk && $B/stamps/$chk -nt $GDS ]]; then
                echo "passed in the flow's $chk stage ($(date -r "$B/stamps/$chk" +%H:%M:%S), newer than the GDS)" > "$OUT/clean_$chk.out"
            else
                "$SD/$chk.sh" "$V" > "$OUT/clean_$chk.out" 2>&1 || clean_ok="no ($(tail -1 "$OUT/clean_$chk.out"))"
            fi
        done
        SUM=$B/signoff/drc/summary.txt
        if [[ -f $SUM && $SUM -nt $GDS ]] && cmp -s <(sed -n 's/^TOTAL //p' "$SUM") <(echo 0); then
            drcline="DRC $CELL: 0 violations (report of $(date -r "$SUM" +%H:%M:%S), newer than the GDS)"
        else
            "$SD/drc.sh" "$V" > "$OUT/clean_drc.out" 2>&1 || clean_ok="no ($(tail -1 "$OUT/clean_drc.out"))"
            drcline=$(tail -1 "$OUT/clean_drc.out")
        fi
    fi
    printf '%s\n%s\n' "$clean_ok" "$drcline" > "$OUT/clean.status"
}

# the table of every fault's result and the verdict
report() {
    local clean_ok drcline bad=0 f ff c res ev
    if [[ -s $OUT/clean.status ]]; then
        clean_ok=$(sed -n 1p "$OUT/clean.status"); drcline=$(sed -n 2p "$OUT/clean.status")
    else
        clean_ok="no (the clean step did not run)"; drcline="DRC not run"
    fi
    printf '%-10s %-10s %-7s %s\n' fault check caught evidence
    for f in $FAULTS; do
        if [[ -s $OUT/$f/result ]]; then
            read -r ff c res ev < "$OUT/$f/result"
        else
            c=$(check_of "$f"); res=ERROR; ev="no result"
        fi
        printf '%-10s %-10s %-7s %s\n' "$f" "$c" "$res" "$ev"
        [[ $res == yes ]] || bad=$((bad + 1))
    done
    echo "clean layout: ${clean_ok}; ${drcline}"
    echo "faults: $(elapsed "$t0") s"
    if [[ $clean_ok == yes && $bad == 0 ]]; then
        echo "FAULTS $CELL: PASS ($(echo $FAULTS | wc -w) planted faults caught, clean layout clean)"
        return 0
    fi
    echo "FAULTS $CELL: FAIL ($bad fault(s) not caught; clean layout clean: ${clean_ok})"
    return 1
}

# estimated run time of one step on one core (s), for the pool's longest-first order: the DRC
# fault runs the full deck (25-55 s), the others one LVS or KLayout check after Magic's layout
cost_of() {
    case $1 in
        clean) echo 5 ;;
        *) [[ $(check_of "$1") == drc ]] && echo 60 || echo 15 ;;
    esac
}

case $STEP in
    clean)  clean_checks ;;
    one)    f=${3:?faults.sh VARIANT one FAULT}
            echo " $FAULTS " | grep -q " $f " || die "faults.sh: unknown fault $f (of: $FAULTS)"
            rm -f "$OUT/$f/result"; run_fault "$f"; cat "$OUT/$f/result" ;;
    report) report ;;
    jobs)   # one KLayout process per pool job (the pool has the cores)
            rm -f "$OUT/clean.status"
            printf '%s\tIVTRAK_MAXCPU=1 %s %s clean > %s 2>&1\n' "$(cost_of clean)" "$SD/faults.sh" "$V" "$OUT/clean.out"
            for f in $FAULTS; do
                rm -f "$OUT/$f/result"
                printf '%s\tIVTRAK_MAXCPU=1 %s %s one %s > %s 2>&1\n' "$(cost_of "$f")" "$SD/faults.sh" "$V" "$f" "$OUT/$f.out"
            done ;;
    all)    clean_checks
            # the faults, up to ncpu at a time (each check is mostly one process)
            jobs=$(ncpu)
            for f in $FAULTS; do
                rm -f "$OUT/$f/result"
                run_fault "$f" &
                while (( $(jobs -rp | wc -l) >= jobs )); do wait -n; done
            done
            wait
            report ;;
    *)      die "faults.sh: unknown step $STEP (all, clean, one FAULT, report, jobs)" ;;
esac
