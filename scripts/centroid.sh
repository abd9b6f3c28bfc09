#!/usr/bin/env bash
# centroid.sh VARIANT [FAULT]: scripts/centroid.py (common centroid and P/N interleave of the hold
# cap units, nets from the layout's connectivity) on the layout GDS; results in
# build/<v>/signoff/centroid.txt (or build/<v>/faults/<FAULT>/signoff/).
source "$(dirname "$0")/common.sh"
V=${1:?usage: centroid.sh VARIANT [FAULT]}
F=${2:-none}
signoff_layout "$V" "$F" "COMMON CENTROID"
S=$(dirname "$L")/signoff
mkdir -p "$S"
t0=$(now)
klayout -zz -rd gds="$GDS" -rd top="$CELL" -r "$IVTRAK_ROOT/scripts/centroid.py" > "$S/centroid.txt" 2>&1
rc=$?
grep -v "^COMMON CENTROID" "$S/centroid.txt"
echo "centroid: $(elapsed "$t0") s"
line=$(grep "^COMMON CENTROID" "$S/centroid.txt")
[[ -n $line ]] || { echo "COMMON CENTROID $CELL: FAIL (checker error, see $S/centroid.txt)"; exit 1; }
echo "$line"
exit $rc
