# common.sh: sourced by the sign-off scripts. Kit paths, the variant folder, small helpers.
set -u
IVTRAK_ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
KIT=$PDK_ROOT/$PDK
MAGICRC=$KIT/libs.tech/magic/ihp-sg13g2.magicrc
KLDRC=$KIT/libs.tech/klayout/tech/drc/run_drc.py
KLLVS=$KIT/libs.tech/klayout/tech/lvs/run_lvs.py
PYTHON_EXE=${PYTHON_EXE:-python3}

die() { echo "$*"; exit 1; }

# variant folder (under IVTRAK_BUILD, default <repo>/build; tests use another), checked: needs the
# sized dict written by `ivtrak.tcl gen`
variant_dir() {
    local v=$1
    [[ $v =~ ^[A-Za-z0-9_]+$ ]] || die "bad variant name '$v'"
    [[ -d $KIT/libs.tech ]] || die "nokit: $PDK not found under PDK_ROOT=$PDK_ROOT"
    local b=${IVTRAK_BUILD:-$IVTRAK_ROOT/build}/$v
    [[ -f $b/sizing.dict ]] || die "no $b/sizing.dict: run 'tclsh tcl/ivtrak.tcl gen $v' first"
    echo "$b"
}

# the layout folder of a variant, or of one planted fault
layout_dir() {  # variant_dir fault
    if [[ ${2:-none} == none ]]; then echo "$1/layout"; else echo "$1/faults/$2/layout"; fi
}

# the layout a sign-off check reads: sets B (variant folder), CELL, L (layout folder) and GDS, and
# stops with "<CHECK> <cell>: FAIL, no layout ..." when the GDS is missing
signoff_layout() {  # variant fault check
    B=$(variant_dir "$1") || exit 1
    CELL=th_$1
    L=$(layout_dir "$B" "$2")
    GDS=$L/$CELL.gds
    [[ -s $GDS ]] || die "$3 $CELL: FAIL, no layout $GDS (run scripts/layout.sh $1 ${2/none/})"
}

# number of parallel KLayout workers: nproc, at most IVTRAK_MAXCPU (default 4)
ncpu() {
    local n; n=$(nproc 2>/dev/null || echo 1)
    local m=${IVTRAK_MAXCPU:-4}
    (( n > m )) && n=$m
    echo "$n"
}

now() { date +%s.%N; }
elapsed() { awk -v a="$1" -v b="$(now)" 'BEGIN{printf "%.1f", b-a}'; }

# a KLayout Python layout check: klayout_check VARIANT FAULT NAME "VERDICT PREFIX" runs
# scripts/NAME.py on the layout GDS into <layout folder>/../signoff/NAME.txt, prints its findings,
# the time and its verdict line ("<VERDICT PREFIX> <cell>: PASS|FAIL ..."); returns the checker's
# exit code, 1 when it printed no verdict
klayout_check() {
    local v=$1 f=$2 name=$3 head=$4
    signoff_layout "$v" "$f" "$head"
    local s; s=$(dirname "$L")/signoff
    mkdir -p "$s"
    local t0; t0=$(now)
    klayout -zz -rd gds="$GDS" -rd top="$CELL" -r "$IVTRAK_ROOT/scripts/$name.py" > "$s/$name.txt" 2>&1
    local rc=$?
    grep -v "^$head" "$s/$name.txt"
    echo "$name: $(elapsed "$t0") s"
    local line; line=$(grep "^$head" "$s/$name.txt")
    [[ -n $line ]] || { echo "$head $CELL: FAIL (checker error, see $s/$name.txt)"; return 1; }
    echo "$line"
    return $rc
}

# -- reuse decided on content, never on file dates (a clone or a copy reorders dates) -------------
# content key of files: SHA-256 over one "<SHA-256 of the file> <its name>" line per file (names
# without their folder, so that a copied build keeps its keys); a missing file changes the key
content_key() {  # file...
    local f
    for f in "$@"; do
        if [[ -f $f ]]; then echo "$(sha256sum < "$f" | cut -d' ' -f1) ${f##*/}"; else echo "missing ${f##*/}"; fi
    done | sha256sum | cut -d' ' -f1
}
# the files the clean layout of a variant is made from: its sized dict and the generator
layout_inputs() {  # variant_dir
    echo "$1/sizing.dict" "$IVTRAK_ROOT"/tcl/{util,netlist,layout}.tcl \
        "$IVTRAK_ROOT"/scripts/{common.sh,layout.sh,layout_gen.tcl,npn_gds.py}
}
# the clean layout is current when the stamp scripts/layout.sh wrote beside it names the key of the
# inputs as they are now and the GDS's own SHA-256
layout_current() {  # variant_dir
    local d=$1/layout gds
    gds=$d/th_${1##*/}.gds
    [[ -s $d/inputs.sha256 && -s $gds ]] || return 1
    [[ $(sed -n 's/^inputs //p' "$d/inputs.sha256") == "$(content_key $(layout_inputs "$1"))" ]] || return 1
    [[ $(sed -n 's/^gds //p' "$d/inputs.sha256") == "$(sha256sum < "$gds" | cut -d' ' -f1)" ]]
}
# the files a DRC report is made from, besides the GDS: the DRC driver and the violation counter
drc_inputs() { echo "$IVTRAK_ROOT"/scripts/{drc.sh,lyrdb_count.py}; }
# a DRC report (signoff/drc of the clean layout) is current when its stamp, written by
# scripts/drc.sh, names the SHA-256 of the GDS as it is now and the key of the DRC driver
drc_report_current() {  # variant_dir
    local s=$1/signoff/drc gds=$1/layout/th_${1##*/}.gds
    [[ -s $s/inputs.sha256 && -s $s/summary.txt && -s $gds ]] || return 1
    [[ $(sed -n 's/^gds //p' "$s/inputs.sha256") == "$(sha256sum < "$gds" | cut -d' ' -f1)" ]] || return 1
    [[ $(sed -n 's/^drc //p' "$s/inputs.sha256") == "$(content_key $(drc_inputs))" ]]
}
