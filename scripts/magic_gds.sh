#!/usr/bin/env bash
# magic_gds.sh DIR CELL -> DIR/CELL.gds (and DIR/CELL.mag): runs a generated Magic layout script
# (DIR/CELL.tcl, written by tcl/layout.tcl) in its folder: the kit's npn13G2 PCell to GDS first
# (scripts/npn_gds.py, reads DIR/npn.expect), then Magic in batch with the kit's magicrc.
source "$(dirname "$0")/common.sh"
D=${1:?usage: magic_gds.sh DIR CELL}
CELL=${2:?usage: magic_gds.sh DIR CELL}
[[ -s $D/$CELL.tcl ]] || die "LAYOUT $CELL: FAIL, no Magic script $D/$CELL.tcl"
rm -f "$D"/*.mag "$D"/*.gds "$D"/*.ext
# the kit's PCell library writes preprocessed modules to $TMPDIR/<module>_pre.py and deletes them:
# parallel runs sharing /tmp race (FileNotFoundError), so each run gets its own TMPDIR
mkdir -p "$D/tmp"
(cd "$D" && TMPDIR="$D/tmp" klayout -zz -rd expect=npn.expect -r "$IVTRAK_ROOT/scripts/npn_gds.py") > "$D/npn_gds.log" 2>&1 \
    || die "LAYOUT $CELL: FAIL, npn PCell: $(grep -m1 -A3 ERROR "$D/npn_gds.log" | tr '\n' ' ')"
(cd "$D" && magic -dnull -noconsole -rcfile "$MAGICRC" "$CELL.tcl" </dev/null) > "$D/magic.log" 2>&1
if grep -q "ivtrak layout ERROR" "$D/magic.log" || [[ ! -s $D/$CELL.gds ]]; then
    die "LAYOUT $CELL: FAIL, magic: $(grep -m1 -E 'ivtrak layout ERROR|[Ee]rror' "$D/magic.log")"
fi
sed -n "s/^ivtrak layout: $CELL //p" "$D/magic.log"
