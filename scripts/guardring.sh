#!/usr/bin/env bash
# guardring.sh VARIANT [FAULT]: scripts/guardring.py on the layout GDS; results in
# build/<v>/signoff/guardring.txt (or build/<v>/faults/<FAULT>/signoff/).
source "$(dirname "$0")/common.sh"
V=${1:?usage: guardring.sh VARIANT [FAULT]}
F=${2:-none}
B=$(variant_dir "$V") || exit 1
CELL=th_$V
L=$(layout_dir "$B" "$F")
[[ -s $L/$CELL.gds ]] || die "GUARD RING $CELL: FAIL, no layout $L/$CELL.gds"
S=$(dirname "$L")/signoff
mkdir -p "$S"
t0=$(now)
klayout -zz -rd gds="$L/$CELL.gds" -rd top="$CELL" -r "$IVTRAK_ROOT/scripts/guardring.py" > "$S/guardring.txt" 2>&1
rc=$?
grep -v "^GUARD RING" "$S/guardring.txt"
echo "guardring: $(elapsed "$t0") s"
line=$(grep "^GUARD RING" "$S/guardring.txt")
[[ -n $line ]] || { echo "GUARD RING $CELL: FAIL (checker error, see $S/guardring.txt)"; exit 1; }
echo "$line"
exit $rc
