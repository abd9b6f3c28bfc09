#!/usr/bin/env bash
# xschem.sh VARIANT: the xschem stage (make xschem) -> build/<v>/xschem_run/
#   views    scripts/xschem_lvs.sh on the generated views: xschem's LVS-mode netlist of
#            th_<v>.sch equals the generated CDL, and the layout passes LVS against it
#   bench    xschem's simulation-mode netlist (top as a .subckt) in the schematic hold deck at tt
#            at full scale, run beside the same deck on the generated SPICE netlist (each in a
#            copy of the deck's folder, scripts/sim.sh with IVTRAK_BUILD/IVTRAK_DECKS): the hold
#            steps (differential and per side) within 1 uV, the supply current within 0.1 %
#   picture  xschem prints the schematic as SVG (no X), rsvg-convert makes the PNG (under 100 kB)
#            the datasheet shows: picture/th_<v>.png
# Prints each part's verdict and "XSCHEM STAGE <cell>: PASS|FAIL"; exit 1 unless all three pass.
source "$(dirname "$0")/common.sh"
V=${1:?usage: xschem.sh VARIANT}
B=$(variant_dir "$V") || exit 1
CELL=th_$V
RUN=$B/xschem_run
t0=$(now)
bad=()
mkdir -p "$RUN"

# --- views: netlist vs CDL, layout vs netlist
"$IVTRAK_ROOT/scripts/xschem_lvs.sh" "$V" "$B/xschem" "$RUN/views" || bad+=(views)

# --- bench: the simulation-mode netlist in the hold deck at tt, beside the generated netlist
rm -rf "$RUN/sim" "$RUN/bench"; mkdir -p "$RUN/sim"
( cd "$RUN/sim" && xschem -n -s -q -x --rcfile "$XSCHEMRC" --tcl 'set lvs_netlist 0; set top_is_subckt 1; set undo_type memory' \
      -o "$RUN/sim" "$B/xschem/$CELL.sch" ) > "$RUN/sim/xschem_sim.log" 2>&1
SRC=$B/benches/sch
deck=$(grep -E '^hold_tt_l[0-9]+\.sp$' "$SRC/decks.txt" | sort -V | tail -1)
if [[ ! -s $RUN/sim/$CELL.spice ]]; then
    echo "bench: xschem wrote no simulation netlist (see $RUN/sim/xschem_sim.log)"; bad+=(bench)
elif [[ -z $deck ]]; then
    echo "bench: no hold deck at tt in $SRC/decks.txt"; bad+=(bench)
else
    for k in generated xschem; do
        d=$RUN/bench/$k/$V
        mkdir -p "$d/benches/sch" "$d/netlist"
        cp "$SRC/.spiceinit" "$SRC/$deck" "$d/benches/sch/"
        echo "$deck" > "$d/benches/sch/decks.txt"
        if [[ $k == generated ]]; then cp "$B/netlist/$CELL.spice" "$d/netlist/"
        else cp "$RUN/sim/$CELL.spice" "$d/netlist/"; fi
        # the nominal decks read the netlist's nominal form (parallel instances as one of m = their
        # count, scripts/nominal.tcl), made here from whichever netlist the bench runs on
        tclsh "$IVTRAK_ROOT/scripts/nominal.tcl" "$d/netlist/$CELL.spice"
        IVTRAK_BUILD=$RUN/bench/$k IVTRAK_DECKS=$deck IVTRAK_JOBS=1 "$IVTRAK_ROOT/scripts/sim.sh" "$V" sch \
            > "$RUN/bench/$k.log" 2>&1 &
    done
    wait
    r=${deck%.sp}.txt
    awk -v deck="$deck" '
        FNR == 1 { f++ }
        $1 !~ /^#/ && NF == 2 { v[f, $1] = $2 }
        END {
            n = split("hs_diff_v hs_p_v hs_n_v idd_a", keys, " ")
            bad = 0
            printf "%-10s %-14s %-14s %-11s %-9s %s\n", "figure", "generated", "xschem", "diff", "tol", "verdict"
            for (i = 1; i <= n; i++) {
                k = keys[i]
                if (!((1, k) in v) || !((2, k) in v)) { printf "%-10s missing in a result\n", k; bad = 1; continue }
                a = v[1, k]; b = v[2, k]; d = b - a
                tol = (k == "idd_a") ? 1e-3 * (a < 0 ? -a : a) : 1e-6
                ok = (d <= tol && -d <= tol)
                if (!ok) bad = 1
                printf "%-10s %-14.8g %-14.8g %-11.3g %-9.3g %s\n", k, a, b, d, tol, ok ? "ok" : "FAIL"
            }
            printf "bench %s at tt: %s\n", deck, bad ? "FAIL" : "PASS (hold steps within 1 uV, supply current within 0.1 %)"
            exit bad
        }' "$RUN/bench/generated/$V/results/sch/$r" "$RUN/bench/xschem/$V/results/sch/$r" > "$RUN/bench.txt" 2>&1 \
        || bad+=(bench)
    grep -q "^bench .*PASS" "$RUN/bench.txt" || { cat "$RUN/bench/generated.log" "$RUN/bench/xschem.log" | grep -i "sim" | head -4; }
    cat "$RUN/bench.txt"
fi

# --- picture: the schematic's extent from its own lines, printed to SVG, then PNG under 100 kB
P=$RUN/picture
rm -rf "$P"; mkdir -p "$P"
read -r x1 y1 x2 y2 < <(awk '
    /^N / { upd($2, $3); upd($4, $5) }
    /^[CT] \{/ { s = $0; sub(/^[CT] \{[^}]*\} /, "", s); split(s, a, " "); upd(a[1], a[2]) }
    function upd(x, y) { if (!n++) { X1 = X2 = x; Y1 = Y2 = y }
                         if (x < X1) X1 = x; if (x > X2) X2 = x; if (y < Y1) Y1 = y; if (y > Y2) Y2 = y }
    END { printf "%d %d %d %d\n", X1 - 100, Y1 - 60, X2 + 160, Y2 + 60 }' "$B/xschem/$CELL.sch")
w=2400; h=$(( w * (y2 - y1) / (x2 - x1) ))
( cd "$P" && xschem -q -x --rcfile "$XSCHEMRC" --tcl 'set dark_colorscheme 0' \
      --command "xschem print svg $P/$CELL.svg $w $h $x1 $y1 $x2 $y2; exit" "$B/xschem/$CELL.sch" ) > "$P/xschem_print.log" 2>&1
png=""
if [[ -s $P/$CELL.svg ]]; then
    # the widest of these whose PNG is under 100 kB; text drawn without anti-aliasing (a user
    # stylesheet of rsvg-convert), which keeps the file small enough for a readable width
    printf 'text { text-rendering: optimizeSpeed; }\n' > "$P/print.css"
    for pw in 2400 2000 1600 1200 1000; do
        rsvg-convert -s "$P/print.css" -w "$pw" -b white "$P/$CELL.svg" -o "$P/$CELL.png" || break
        if (( $(stat -c %s "$P/$CELL.png") < 100000 )); then png=$P/$CELL.png; break; fi
    done
fi
if [[ -n $png ]]; then
    echo "picture: $png, ${pw} px wide, $(stat -c %s "$png") bytes"
else
    echo "picture: FAIL, no PNG under 100 kB (see $P)"; rm -f "$P/$CELL.png"; bad+=(picture)
fi

echo "xschem: $(elapsed "$t0") s"
if (( ${#bad[@]} == 0 )); then echo "XSCHEM STAGE $CELL: PASS (views, bench, picture)"; exit 0; fi
echo "XSCHEM STAGE $CELL: FAIL (${bad[*]})"
exit 1
