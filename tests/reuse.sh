#!/usr/bin/env bash
# tests/reuse.sh VARIANT: scripts/faults.sh reuses the clean layout and its DRC report by content,
# never by file dates (common.sh layout_current, drc_report_current). On a scratch copy of the
# variant's sized dict, layout and DRC report (build/tests_reuse/, made after the layout and drc
# stages, whose scripts write the stamps):
#   a copy (every date new)                                   -> both reused
#   sizing.dict touched to a date after the GDS, unchanged    -> layout reused
#   the GDS touched to a date after the report, unchanged     -> report reused
#   one byte of sizing.dict changed, its date kept            -> layout not reused
#   one byte of the GDS changed, its date kept                -> layout and report not reused
# (under the former rule, "newer than", each of the last four went the other way). The date is
# checked to have moved (touch) or to be kept (one byte), the content to be kept or changed.
set -u
V=${1:-fast200_nmos}
source "$(dirname "$0")/../scripts/common.sh"
src=$IVTRAK_ROOT/build/$V
CELL=th_$V
for f in sizing.dict layout/$CELL.gds layout/inputs.sha256 signoff/drc/summary.txt signoff/drc/inputs.sha256; do
    [[ -s $src/$f ]] || die "reuse: no $src/$f (run make layout drc)"
done
export IVTRAK_BUILD=$IVTRAK_ROOT/build/tests_reuse
B=$IVTRAK_BUILD/$V
rm -rf "$IVTRAK_BUILD"; mkdir -p "$B/layout" "$B/signoff/drc"
cp "$src/sizing.dict" "$B/"
cp "$src/layout/$CELL.gds" "$src/layout/inputs.sha256" "$B/layout/"
cp "$src/signoff/drc/summary.txt" "$src/signoff/drc/inputs.sha256" "$B/signoff/drc/"
GDS=$B/layout/$CELL.gds
fails=0
check() {  # what expect(reused|rebuilt) function
    local what=$1 want=$2 got=rebuilt
    "$3" "$B" && got=reused
    if [[ $got == "$want" ]]; then echo "ok   $what: $got"; else echo "FAIL $what: $got, want $want"; fails=$((fails + 1)); fi
}
sum() { sha256sum < "$1" | cut -d' ' -f1; }
mtime() { stat -c %.9Y "$1"; }
# a new date, content kept
retouch() {  # file later-than-file
    local s m; s=$(sum "$1"); m=$(mtime "$1")
    touch -d "@$(( $(stat -c %Y "$2") + 3600 ))" "$1"
    [[ $(sum "$1") == "$s" && $(mtime "$1") != "$m" ]] || die "reuse: touching $1 did not move only its date"
}
# one byte changed (the byte at offset + 1 mod 256), date kept
flip_byte() {  # file offset
    local f=$1 o=$2 s m b ref=$IVTRAK_BUILD/ref
    s=$(sum "$f"); m=$(mtime "$f"); touch -r "$f" "$ref"
    b=$(od -An -tu1 -j "$o" -N1 "$f" | tr -d ' ')
    printf "\\$(printf %03o $(( (b + 1) % 256 )))" | dd of="$f" bs=1 seek="$o" conv=notrunc status=none
    touch -r "$ref" "$f"
    [[ $(sum "$f") != "$s" && $(mtime "$f") == "$m" ]] || die "reuse: changing a byte of $f did not keep its date"
}
check "copied build (every date new): layout"        reused  layout_current
check "copied build (every date new): DRC report"    reused  drc_report_current
retouch "$B/sizing.dict" "$GDS"
check "sizing.dict touched after the GDS: layout"     reused  layout_current
retouch "$GDS" "$B/signoff/drc/summary.txt"
check "GDS touched after the report: DRC report"      reused  drc_report_current
cp -p "$B/sizing.dict" "$B/sizing.dict.orig"
flip_byte "$B/sizing.dict" $(( $(stat -c %s "$B/sizing.dict") / 2 ))
check "one byte of sizing.dict, date kept: layout"    rebuilt layout_current
mv "$B/sizing.dict.orig" "$B/sizing.dict"
check "sizing.dict restored: layout"                  reused  layout_current
flip_byte "$GDS" $(( $(stat -c %s "$GDS") / 2 ))
check "one byte of the GDS, date kept: layout"        rebuilt layout_current
check "one byte of the GDS, date kept: DRC report"    rebuilt drc_report_current
if (( fails == 0 )); then echo "REUSE: PASS (the fault runner's reuse follows content, not dates)"; exit 0; fi
echo "REUSE: FAIL ($fails check(s))"; exit 1
