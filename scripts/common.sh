# common.sh: sourced by the sign-off scripts. Kit paths, the variant folder, small helpers.
set -u
IVTRAK_ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
KIT=$PDK_ROOT/$PDK
MAGICRC=$KIT/libs.tech/magic/ihp-sg13g2.magicrc
KLDRC=$KIT/libs.tech/klayout/tech/drc/run_drc.py
KLLVS=$KIT/libs.tech/klayout/tech/lvs/run_lvs.py
XSCHEMRC=$KIT/libs.tech/xschem/xschemrc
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

# the layout a sign-off check reads: sets B (variant folder), CELL, L (layout folder: the given
# one, default build/<v>/layout; results go to its sibling signoff/) and GDS, and stops with
# "<CHECK> <cell>: FAIL, no layout ..." when the GDS is missing
signoff_layout() {  # variant layout_dir|"" check
    B=$(variant_dir "$1") || exit 1
    CELL=th_$1
    L=${2:-$B/layout}
    L=$(cd "$L" 2>/dev/null && pwd) || die "$3 $CELL: FAIL, no layout folder ${2:-$B/layout}"
    GDS=$L/$CELL.gds
    [[ -s $GDS ]] || die "$3 $CELL: FAIL, no layout $GDS (run scripts/layout.sh $1)"
}

# the block's pins in the generator's declared order (netlist::pins): the SPICE and CDL netlists,
# the extracted netlist and every bench's X line follow it
declared_pins() {
    tclsh <(printf 'source %s\nputs $netlist::pins\n' "$IVTRAK_ROOT/tcl/netlist.tcl")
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

# a KLayout Python layout check: klayout_check VARIANT LAYOUT_DIR NAME "VERDICT PREFIX" runs
# scripts/NAME.py on the layout GDS into <layout folder>/../signoff/NAME.txt, prints its findings,
# the time and its verdict line ("<VERDICT PREFIX> <cell>: PASS|FAIL ..."); returns the checker's
# exit code, 1 when it printed no verdict
klayout_check() {
    local v=$1 ld=$2 name=$3 head=$4
    signoff_layout "$v" "$ld" "$head"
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
