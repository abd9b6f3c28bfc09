#!/usr/bin/env bash
# pex.sh VARIANT -> build/<v>/pex/th_<v>.pex.spice (+ th_<v>.pex_c.spice, th_<v>.pex_rc.spice,
#                   th_<v>.pex_dev.spice: devices only)
# Magic parasitic extraction of the layout:
#   C  : hierarchy flattened in ext2spice, area/fringe caps with coupling, cthresh 0;
#   RC : the same on a flattened copy of the cell plus extresist (on the hierarchical cell
#        extresist leaves bulk/bottom-plate nodes floating, see the layout recipe).
# Both are written as .subckt th_<v> with the pin order of build/<v>/netlist/th_<v>.spice. The RC
# netlist becomes th_<v>.pex.spice once it simulates like the schematic (.op, kit models tt, both in
# one deck: scripts/pex_op.sh); the C netlist only gives the devices-only netlist. An RC extraction
# that fails (Magic's exit, no netlist, wrong pins) or an RC netlist that does not simulate fails the
# stage, naming why: there is no C-only fallback (tests/pex_rc.sh plants both).
# Extraction uses a patched copy of the kit's Magic tech, made in build/<v>/pex/tech_patched:
#   - ihp-sg13g2.tech, connect: "gec,*m1 gec,*m1" (the npn emitter window gec is not connected to
#     Metal1, so the emitter floats: IHP-Open-PDK issue #994);
#   - ihp-sg13g2-extract.tech, npn13g2/npn13g2l/npn13g2v msubcircuit: w1=le l1=we instead of
#     w1=we l1=le (we and le come out swapped: issue #1010, fixed upstream by PR #1128).
source "$(dirname "$0")/common.sh"
V=${1:?usage: pex.sh VARIANT}
B=$(variant_dir "$V") || exit 1
CELL=th_$V
LD=$B/layout
[[ -s $LD/$CELL.mag && -s $LD/$CELL.gds ]] || die "PEX $CELL: FAIL, no layout in $LD (run scripts/layout.sh $V)"
SCH=$B/netlist/$CELL.spice
[[ -s $SCH ]] || die "PEX $CELL: FAIL, no $SCH"
P=$B/pex
rm -rf "$P"; mkdir -p "$P"
t0=$(now)

# -- patched Magic tech
T=$P/tech_patched
cp -r "$KIT/libs.tech/magic" "$T"
sed -i 's/^\(\s*\)pbc,\*m1\(\s\+\)pbc,\*m1$/&\n\1gec,*m1\2gec,*m1/' "$T/ihp-sg13g2.tech"
sed -i '/device msubcircuit npn13g2[lv]\? /s/error w1=we l1=le/error w1=le l1=we/' "$T/ihp-sg13g2-extract.tech"
nd=$(diff -r "$KIT/libs.tech/magic" "$T" | grep -c '^[<>]')
[[ $nd == 7 ]] || die "PEX $CELL: FAIL, the Magic tech patch did not apply as expected ($nd diff lines, want 7: 1 added, 3 changed)"
RCP=$T/ihp-sg13g2.magicrc

# -- extraction
PINS=$(sed -n "s/^\.subckt $CELL //p" "$SCH")
# the extracted netlists carry the declared pin order (fix() below holds them to PINS)
DECL=$(declared_pins)
[[ $(echo $PINS) == "$DECL" ]] || die "PEX $CELL: FAIL, the schematic's .subckt line has '$PINS', the declared pin order is '$DECL'"
cat > "$P/ext_c.tcl" <<TCL
addpath $LD
load $CELL
flatten ${CELL}_flat
load ${CELL}_flat
select top cell
extract style ngspice()
extract path extfiles_c
extract do capacitance
extract do coupling
extract do resistance off
extract all
ext2spice lvs
ext2spice format ngspice
ext2spice scale off
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -p extfiles_c -o $CELL.pex_c.spice
quit -noprompt
TCL
cat > "$P/ext_rc.tcl" <<TCL
addpath $LD
load $CELL
flatten ${CELL}_flat
load ${CELL}_flat
select top cell
extract style ngspice()
extract path extfiles_rc
extract do capacitance
extract do coupling
extract do resistance
extract all
ext2sim labels on
ext2sim -p extfiles_rc
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice format ngspice
ext2spice scale off
ext2spice extresist on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice subcircuit top on
ext2spice -p extfiles_rc -o $CELL.pex_rc.spice
quit -noprompt
TCL
mkdir -p "$P/extfiles_c" "$P/extfiles_rc"
(cd "$P" && magic -dnull -noconsole -rcfile "$RCP" ext_c.tcl </dev/null > ext_c.log 2>&1)
tc=$(elapsed "$t0")
t1=$(now)
(cd "$P" && magic -dnull -noconsole -rcfile "$RCP" ext_rc.tcl </dev/null > ext_rc.log 2>&1)
mrc=$?
trc=$(elapsed "$t1")

# -- subckt name and pin order as the schematic (the RC copy is named <cell>_flat)
fix() {  # file -> 0 if the .subckt line carries exactly the schematic pins in order
    local f=$1
    [[ -s $f ]] || { echo "no netlist $(basename "$f")" >&2; return 1; }
    sed -i -e "s/^\.subckt ${CELL}_flat /.subckt $CELL /I" -e "s/^\.ends ${CELL}_flat/.ends $CELL/I" "$f"
    local got; got=$(awk -v c="$CELL" 'tolower($1)==".subckt" && $2==c {s=1; sub(/^[^ ]+ [^ ]+ /,""); l=$0; next}
        s && /^\+/ {sub(/^\+ */,""); l=l" "$0; next} s {print l; exit}' "$f")
    [[ $(echo $got) == "$(echo $PINS)" ]] || { echo "pin order of $f: '$got' != '$PINS'" >&2; return 1; }
}
# Magic writes the R and C elements in an order (and with names) that change from run to run, and
# the element order moves the simulated figures by about 1 uV: write them sorted, renamed in order
canon() {  # file: header and devices as written, then the sorted R/C elements, then .ends
    local f=$1
    { grep -v -E '^[CR]|^\.ends' "$f"
      grep -E '^[CR]' "$f" | awk '{a = $2; b = $3; if (a > b) { t = a; a = b; b = t }; print substr($1, 1, 1), a, b, $4}' \
          | LC_ALL=C sort | awk '{k = $1; print k (n[k]++), $2, $3, $4}'
      grep -E '^\.ends' "$f"
    } > "$f.canon" && mv "$f.canon" "$f"
}
# Magic's finger devices back into the schematic's devices (ng, as/ad/ps/pd as the kit's formulas
# give them): scripts/pex_merge.tcl; Magic's own netlist is kept as <file>.magic
merge() {  # file
    local f=$1
    cp "$f" "$f.magic"
    tclsh "$IVTRAK_ROOT/scripts/pex_merge.tcl" "$SCH" "$f.magic" "$f" > "$f.merge.txt" 2>&1 \
        || die "PEX $CELL: FAIL, $(tail -1 "$f.merge.txt")"
}
fix "$P/$CELL.pex_c.spice" 2> "$P/pins_c.txt" && canon "$P/$CELL.pex_c.spice" \
    || die "PEX $CELL: FAIL, C extraction: $(cat "$P/pins_c.txt"; grep -m1 -iE 'error' "$P/ext_c.log")"
# the extraction is RC or the stage fails, naming why (no C-only fallback)
rc_why=""
if (( mrc != 0 )); then
    rc_why="Magic exited $mrc"
elif [[ ! -s $P/$CELL.pex_rc.spice ]]; then
    rc_why="Magic wrote no $CELL.pex_rc.spice"
elif ! fix "$P/$CELL.pex_rc.spice" 2> "$P/pins_rc.txt"; then
    rc_why=$(cat "$P/pins_rc.txt")
fi
[[ -z $rc_why ]] || die "PEX $CELL: FAIL, RC extraction: $rc_why ($(grep -m1 -iE 'error|abort|fault' "$P/ext_rc.log" || echo "no error line"); see $P/ext_rc.log)"
canon "$P/$CELL.pex_rc.spice"
# extresist counts every coupling capacitor twice (once more to the substrate, magic #550): the RC
# netlist's ground capacitance per net is brought back to the extraction's (scripts/pex_coupling.tcl)
cp "$P/$CELL.pex_rc.spice" "$P/$CELL.pex_rc.spice.extresist"
tclsh "$IVTRAK_ROOT/scripts/pex_coupling.tcl" "$P/extfiles_rc/${CELL}_flat.ext" "$P/$CELL.pex_rc.spice.extresist" \
    "$P/$CELL.pex_rc.spice" VSS > "$P/coupling.txt" 2>&1 || die "PEX $CELL: FAIL, $(tail -1 "$P/coupling.txt")"
head -1 "$P/coupling.txt"
merge "$P/$CELL.pex_c.spice"
merge "$P/$CELL.pex_rc.spice"
# every net of the RC netlist one piece: no device terminal joined to nothing by extresist or by
# the finger merge (scripts/pex_connect.tcl)
tclsh "$IVTRAK_ROOT/scripts/pex_connect.tcl" "$P/$CELL.pex_rc.spice" > "$P/connect.txt" 2>&1 \
    || die "PEX $CELL: FAIL, RC netlist: $(head -1 "$P/connect.txt")"
head -1 "$P/$CELL.pex_c.spice.merge.txt"
# devices only (no R, no C): the merged C netlist without its capacitors; the benches' "dev" mode
# compares it with the schematic (the two must differ by nothing but netlist text)
grep -v -E '^C' "$P/$CELL.pex_c.spice" > "$P/$CELL.pex_dev.spice"
# the schematic's internal nets (labelled in the layout) must exist as nodes: the benches probe them
INTERNAL=$(awk -v pins="$PINS" 'BEGIN { n = split(pins, a, " "); for (i = 1; i <= n; i++) p[a[i]] = 1 }
    /^X/ { for (i = 2; i <= NF; i++) { if ($i ~ /=/) break; if (!($i in p) && $i != "0") s[$i] = 1 } }
    END { for (k in s) print k }' "$SCH" | grep -v -E '^(sg13_|npn13|cap_)' | sort | tr '\n' ' ')
# (extresist may split a net into <net>.t0, <net>.n1 ... without a node of the plain name: then a
# 1 mOhm probe resistor to its first piece gives the benches a node to read)
for f in "$P/$CELL.pex_c.spice" "$P/$CELL.pex_rc.spice"; do
    [[ -s $f ]] || continue
    for n in $INTERNAL; do
        grep -q -E "(^| )$n( |$)" "$f" && continue
        piece=$(grep -o -m1 -E "(^| )$n\.[a-z][0-9]+( |$)" "$f" | head -1 | tr -d ' ')
        [[ -n $piece ]] || die "PEX $CELL: FAIL, internal net $n of the schematic is not a node of $(basename "$f") (unlabelled in the layout?)"
        sed -i "/^\.ends/I i * probe node $n for the benches (the net is split by extresist)\nRprobe_$n $n $piece 0.001" "$f"
    done
done
echo "internal nets present: $INTERNAL"
ncap() { grep -c '^C' "$1"; }
nres() { grep -c '^R' "$1"; }
echo "C  netlist: $(ncap "$P/$CELL.pex_c.spice") caps, $(grep -c '^X' "$P/$CELL.pex_c.spice") devices ($tc s)"
echo "RC netlist: $(ncap "$P/$CELL.pex_rc.spice") caps, $(nres "$P/$CELL.pex_rc.spice") resistors, $(grep -c '^X' "$P/$CELL.pex_rc.spice") devices ($trc s)"

# -- .op check with the kit models: the devices-only and the RC netlist, each against the schematic
"$IVTRAK_ROOT/scripts/pex_op.sh" "$V" "$P/$CELL.pex_dev.spice" > "$P/op_dev.txt" 2>&1 \
    || die "PEX $CELL: FAIL, the devices-only netlist: $(tail -1 "$P/op_dev.txt")"
"$IVTRAK_ROOT/scripts/pex_op.sh" "$V" "$P/$CELL.pex_rc.spice" > "$P/op_rc.txt" 2>&1 \
    || die "PEX $CELL: FAIL, the RC netlist does not simulate like the schematic: $(tail -1 "$P/op_rc.txt") (see $P/op_rc.txt)"
tail -2 "$P/op_rc.txt"
cp "$P/$CELL.pex_rc.spice" "$P/$CELL.pex.spice"
echo RC > "$P/kind.txt"   # read by the datasheet
# the nominal decks' netlists: parallel instances as one of m = their count (the Monte Carlo decks
# read the netlist itself, every instance drawn apart; scripts/nominal.tcl, bench::dut_include)
for f in "$P/$CELL.pex.spice" "$P/$CELL.pex_dev.spice"; do
    tclsh "$IVTRAK_ROOT/scripts/nominal.tcl" "$f" || die "PEX $CELL: FAIL, no nominal netlist of $(basename "$f")"
done
echo "pex: $(elapsed "$t0") s"
echo "PEX $CELL: $P/$CELL.pex.spice = RC, .subckt $CELL $PINS, .op agrees with the schematic"
