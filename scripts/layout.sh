#!/usr/bin/env bash
# layout.sh VARIANT -> build/<v>/layout/th_<v>.gds
# Regenerates the Magic script from build/<v>/sizing.dict (tcl/layout.tcl) and builds it
# (scripts/magic_gds.sh: the kit's npn13G2 PCell, then Magic in batch with the kit's magicrc). The
# layout is also rendered to build/<v>/th_<v>.png.
source "$(dirname "$0")/common.sh"
V=${1:?usage: layout.sh VARIANT}
B=$(variant_dir "$V") || exit 1
D=$B/layout
CELL=th_$V
t0=$(now)
mkdir -p "$D"
rm -f "$D"/*.mag "$D"/*.gds "$D"/*.ext
tclsh "$IVTRAK_ROOT/scripts/layout_gen.tcl" "$B/sizing.dict" "$D" > "$D/layout_gen.log" 2>&1 \
    || die "LAYOUT $CELL: FAIL, generator: $(tail -1 "$D/layout_gen.log")"
size=$("$IVTRAK_ROOT/scripts/magic_gds.sh" "$D" "$CELL") || die "$size"
klayout -zz -rd gds="$D/$CELL.gds" -rd png="$B/$CELL.png" -rd width=1600 \
    -r "$IVTRAK_ROOT/scripts/render.py" > "$D/render.log" 2>&1 || echo "layout.sh: no PNG (see $D/render.log)"
echo "LAYOUT $CELL: $D/$CELL.gds, $size, $(elapsed "$t0") s"
