#!/usr/bin/env bash
# xschem_lvs.sh VARIANT [VIEWS_DIR [RUN_DIR]]: the xschem views held to what was signed off.
#   1. xschem netlists VIEWS_DIR/th_<v>.sch in batch, LVS mode (the kit symbols' lvs_format, a
#      .subckt top whose pin order is the symbol's), into RUN_DIR/lvs/th_<v>.spice
#   2. scripts/xschem_cmp.tcl holds it to the generated CDL (build/<v>/netlist/th_<v>.cdl): the
#      .subckt line, and every device's letter, model, nodes, w, l, ng, m, Nx, le, we, cap w and l
#   3. the project's LVS (scripts/lvs.sh: KLayout with sizes, the declared pin order, the finger
#      counts) of a copy of the layout (RUN_DIR/layout) against xschem's netlist
# Defaults: VIEWS_DIR build/<v>/xschem, RUN_DIR build/<v>/xschem_run/views. Prints each part's verdict
# and "XSCHEM <cell>: PASS|FAIL (...)"; exit 1 unless both parts pass. Needs $HOME to exist
# (xschem 3.4.7 writes ~/.xschem; with no HOME it writes no netlist).
source "$(dirname "$0")/common.sh"
V=${1:?usage: xschem_lvs.sh VARIANT [VIEWS_DIR [RUN_DIR]]}
B=$(variant_dir "$V") || exit 1
CELL=th_$V
VIEWS=${2:-$B/xschem}
RUN=${3:-$B/xschem_run/views}
[[ -s $VIEWS/$CELL.sch && -s $VIEWS/$CELL.sym ]] || die "XSCHEM $CELL: FAIL, no $CELL.sch/.sym in $VIEWS (make netlist)"
[[ -s $B/layout/$CELL.gds ]] || die "XSCHEM $CELL: FAIL, no layout $B/layout/$CELL.gds (make layout)"
[[ -n ${HOME:-} && -d $HOME ]] || die "XSCHEM $CELL: FAIL, HOME '${HOME:-}' is not a folder (xschem needs it)"
VIEWS=$(cd "$VIEWS" && pwd)
rm -rf "$RUN"; mkdir -p "$RUN/lvs" "$RUN/layout"
RUN=$(cd "$RUN" && pwd)
t0=$(now)
why=()
# xschem reads the schematic, the symbol beside it and the kit's symbols (the kit's xschemrc)
( cd "$RUN" && xschem -n -s -q -x --rcfile "$XSCHEMRC" --tcl 'set lvs_netlist 1; set undo_type memory' \
      -o "$RUN/lvs" "$VIEWS/$CELL.sch" ) > "$RUN/xschem_lvs.log" 2>&1 || why+=("xschem exit $?")
NET=$RUN/lvs/$CELL.spice
if [[ -s $NET ]]; then
    tclsh "$IVTRAK_ROOT/scripts/xschem_cmp.tcl" "$B/netlist/$CELL.cdl" "$NET" > "$RUN/compare.txt" 2>&1 \
        || why+=("netlist vs CDL: $(grep -m1 '^  ' "$RUN/compare.txt" | sed 's/^ *//')")
    grep -m1 "^XSCHEM-CDL" "$RUN/compare.txt"
    cp "$B/layout/$CELL.gds" "$RUN/layout/"
    "$IVTRAK_ROOT/scripts/lvs.sh" "$V" "$RUN/layout" "$NET" > "$RUN/lvs.txt" 2>&1 \
        || why+=("layout LVS: $(tail -1 "$RUN/lvs.txt")")
    tail -1 "$RUN/lvs.txt" | sed 's/^/layout vs xschem: /'
else
    why+=("xschem wrote no netlist (see $RUN/xschem_lvs.log)")
fi
echo "xschem_lvs: $(elapsed "$t0") s, results in $RUN"
if (( ${#why[@]} == 0 )); then
    echo "XSCHEM $CELL: PASS (xschem's LVS netlist equals the CDL; the layout passes LVS against it)"
    exit 0
fi
echo "XSCHEM $CELL: FAIL ($(IFS=';'; echo "${why[*]}"))"
exit 1
