#!/usr/bin/env bash
# layout.sh VARIANT [FAULT] -> build/<v>/layout/th_<v>.gds (or build/<v>/faults/<FAULT>/layout/)
# Regenerates the Magic script from build/<v>/sizing.dict (tcl/layout.tcl), writes the kit's npn13G2
# PCell to GDS (scripts/npn_gds.py) and runs Magic in batch with the kit's magicrc. The clean
# layout is also rendered to build/<v>/th_<v>.png.
source "$(dirname "$0")/common.sh"
V=${1:?usage: layout.sh VARIANT [FAULT]}
F=${2:-none}
B=$(variant_dir "$V") || exit 1
D=$(layout_dir "$B" "$F")
CELL=th_$V
t0=$(now)
mkdir -p "$D"
rm -f "$D"/*.mag "$D"/*.gds "$D"/*.ext "$D/inputs.sha256"
# the key of what the clean layout is made from, taken before the build (scripts/faults.sh reuses a
# layout whose stamp matches: common.sh layout_current)
[[ $F == none ]] && key=$(content_key $(layout_inputs "$B"))
tclsh "$IVTRAK_ROOT/scripts/layout_gen.tcl" "$B/sizing.dict" "$D" "$F" > "$D/layout_gen.log" 2>&1 \
    || die "LAYOUT $CELL ($F): FAIL, generator: $(tail -1 "$D/layout_gen.log")"
# the kit's PCell library writes preprocessed modules to $TMPDIR/<module>_pre.py and deletes them:
# parallel runs sharing /tmp race (FileNotFoundError), so each run gets its own TMPDIR
mkdir -p "$D/tmp"
(cd "$D" && TMPDIR="$D/tmp" klayout -zz -rd expect=npn.expect -r "$IVTRAK_ROOT/scripts/npn_gds.py") > "$D/npn_gds.log" 2>&1 \
    || die "LAYOUT $CELL ($F): FAIL, npn PCell: $(grep -m1 -A3 ERROR "$D/npn_gds.log" | tr '\n' ' ')"
(cd "$D" && magic -dnull -noconsole -rcfile "$MAGICRC" "$CELL.tcl" </dev/null) > "$D/magic.log" 2>&1
if grep -q "ivtrak layout ERROR" "$D/magic.log" || [[ ! -s $D/$CELL.gds ]]; then
    die "LAYOUT $CELL ($F): FAIL, magic: $(grep -m1 -E 'ivtrak layout ERROR|[Ee]rror' "$D/magic.log")"
fi
size=$(sed -n "s/^ivtrak layout: $CELL //p" "$D/magic.log")
if [[ $F == none ]]; then   # a picture of the clean layout: build/<v>/th_<v>.png
    klayout -zz -rd gds="$D/$CELL.gds" -rd png="$B/$CELL.png" -rd width=1600 \
        -r "$IVTRAK_ROOT/scripts/render.py" > "$D/render.log" 2>&1 || echo "layout.sh: no PNG (see $D/render.log)"
    printf 'inputs %s\ngds %s\n' "$key" "$(sha256sum < "$D/$CELL.gds" | cut -d' ' -f1)" > "$D/inputs.sha256"
fi
echo "LAYOUT $CELL ($F): $D/$CELL.gds, $size, $(elapsed "$t0") s"
