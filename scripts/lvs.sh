#!/usr/bin/env bash
# lvs.sh VARIANT [LAYOUT_DIR [CDL]] -> build/<v>/signoff/lvs/ (or LAYOUT_DIR/../signoff/lvs/)
# The kit's KLayout LVS (run_lvs.py --run_mode=deep) of the layout GDS against the schematic CDL
# (default build/<v>/netlist/th_<v>.cdl). PASS only if
#   - the CDL's .subckt line names the block's pins in the generator's declared order
#     (netlist::pins; KLayout matches top-level pins by name, while every bench and every user's
#     netlist connects the block by position), and
#   - run_lvs.py reports "Comparison mode: PASS" (its exit code says nothing), and
#   - the LVS database, read back (scripts/lvs_report.py), has the schematic with all pins and
#     devices and every circuit pair in status Match (W, L, cap w/l, npn Nx/le/we are compared), and
#   - the finger counts agree (scripts/lvs_fingers.py: KLayout folds fingers and ignores ng).
source "$(dirname "$0")/common.sh"
V=${1:?usage: lvs.sh VARIANT [LAYOUT_DIR [CDL]]}
signoff_layout "$V" "${2:-}" LVS
CDL=${3:-$B/netlist/$CELL.cdl}
[[ -s $CDL ]] || die "LVS $CELL: FAIL, no schematic $CDL"
S=$(dirname "$L")/signoff/lvs
rm -rf "$S"; mkdir -p "$S"
PINS=$(sed -n "s/^\.subckt $CELL //p" "$CDL")
[[ -n $PINS ]] || die "LVS $CELL: FAIL, no .subckt $CELL in $CDL"
t0=$(now)
"$PYTHON_EXE" "$KLLVS" --layout="$GDS" --netlist="$CDL" \
    --topcell="$CELL" --run_dir="$S" --run_mode=deep > "$S/run_lvs.log" 2>&1
verdict=FAIL
why=()
DECL=$(declared_pins)
[[ -n $DECL ]] || die "LVS $CELL: FAIL, no declared pin order from tcl/netlist.tcl"
[[ $PINS == "$DECL" ]] || why+=("port order: the CDL's .subckt $CELL has '$PINS', the declared order is '$DECL'")
grep -q "Comparison mode: PASS" "$S/run_lvs.log" || why+=("run_lvs.py: $(grep -o 'Comparison mode: [A-Z]*' "$S/run_lvs.log" | head -1)")
if [[ -s $S/$CELL.lvsdb ]]; then
    klayout -zz -rd lvsdb="$S/$CELL.lvsdb" -rd top="$CELL" -rd pins="$PINS" \
        -r "$IVTRAK_ROOT/scripts/lvs_report.py" > "$S/report.txt" 2>&1 || why+=("lvsdb mismatch")
else
    why+=("no $CELL.lvsdb")
fi
klayout -zz -rd gds="$GDS" -rd top="$CELL" -rd cdl="$CDL" \
    -r "$IVTRAK_ROOT/scripts/lvs_fingers.py" > "$S/fingers.txt" 2>&1 || why+=("finger counts")
cat "$S/report.txt" "$S/fingers.txt" 2>/dev/null | grep -E "PROBLEM|FINGERS|circuit|schematic|layout" | head -40
echo "lvs: $(elapsed "$t0") s, results in $S"
if (( ${#why[@]} == 0 )); then
    echo "LVS $CELL: PASS (netlists match, pins $PINS)"
    exit 0
fi
echo "LVS $CELL: FAIL ($(IFS=';'; echo "${why[*]}"))"
exit 1
