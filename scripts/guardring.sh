#!/usr/bin/env bash
# guardring.sh VARIANT [FAULT]: scripts/guardring.py on the layout GDS; results in
# build/<v>/signoff/guardring.txt (or build/<v>/faults/<FAULT>/signoff/).
source "$(dirname "$0")/common.sh"
V=${1:?usage: guardring.sh VARIANT [FAULT]}
F=${2:-none}
signoff_layout "$V" "$F" "GUARD RING"
S=$(dirname "$L")/signoff
mkdir -p "$S"
t0=$(now)
klayout -zz -rd gds="$GDS" -rd top="$CELL" -r "$IVTRAK_ROOT/scripts/guardring.py" > "$S/guardring.txt" 2>&1
rc=$?
grep -v "^GUARD RING" "$S/guardring.txt"
echo "guardring: $(elapsed "$t0") s"
line=$(grep "^GUARD RING" "$S/guardring.txt")
[[ -n $line ]] || { echo "GUARD RING $CELL: FAIL (checker error, see $S/guardring.txt)"; exit 1; }
echo "$line"
exit $rc
