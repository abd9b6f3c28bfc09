#!/usr/bin/env bash
# minmax_swaps.sh: every min/max token of the measuring and judging code swapped, one at a time,
# in a scratch copy of the sources (build/minmax_swaps/<n>/), and the fast tests run on it
# (tests/unit.tcl, tests/gate.tcl, tests/bench_meas.tcl): each swap must make one of them fail.
# Prints one line per swap (file:line, the swap, caught or MISSED) and exits 1 if any is missed.
# Tokens: Tcl's max/min and tcl::mathfunc::max/min, ngspice's "meas ... max|min", lmax/lmin,
# absmax is not a token (its own tests hold it).
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/minmax_swaps
rm -rf "$out"; mkdir -p "$out"
files="tcl/spec.tcl tcl/xmeas.tcl tcl/xcheck.tcl tcl/dsp.tcl tcl/plot.tcl tcl/bench.tcl tcl/xbench.tcl"
list=$out/swaps.txt; : > "$list"
# not extremes of a figure (each named, with why): comment lines; a floor clamp max(x, <number>)
# that keeps a logarithm or a division finite; an index clamp min(i + 1, length - 1)
for f in $files; do
    grep -n -o -E '\b(max|min)\b' "$root/$f" | awk -F: -v f="$f" '{ n[$1 "," $2]++; print f, $1, n[$1 "," $2], $2 }' \
    | while read -r ff l k tok; do
        line=$(sed -n "${l}p" "$root/$ff")
        [[ $line =~ ^[[:space:]]*# ]] && continue
        [[ $line =~ max\([^,]*,\ *1e-[0-9]+\) ]] && [ "$tok" = max ] && continue
        [[ $line =~ min\(\$i\ \+\ 1, ]] && [ "$tok" = min ] && continue
        echo "$ff $l $k $tok"
    done >> "$list"
done
run_one() {  # idx file line occurrence token
    local i=$1 f=$2 l=$3 k=$4 tok=$5 d=$out/$1 other
    other=$([ "$tok" = max ] && echo min || echo max)
    mkdir -p "$d"
    cp -r "$root/tcl" "$root/tests" "$root/spec" "$root/variants" "$root/scripts" "$d/"
    awk -v L="$l" -v K="$k" -v A="$tok" -v B="$other" 'NR == L {
            n = 0; s = $0; o = ""
            while (match(s, "(^|[^A-Za-z_0-9])" A "([^A-Za-z_0-9]|$)")) {
                pre = substr(s, 1, RSTART - 1); m = substr(s, RSTART, RLENGTH); s = substr(s, RSTART + RLENGTH)
                n++
                if (n == K) { sub(A, B, m) }
                o = o pre m
            }
            $0 = o s
        } { print }' "$root/$f" > "$d/$f"
    if cmp -s "$root/$f" "$d/$f"; then echo "$f:$l #$k $tok: no change made"; return; fi
    local caught=""
    for t in unit gate bench_meas; do
        (cd "$d" && tclsh tests/$t.tcl > "$d/$t.out" 2>&1) || { caught=$t; break; }
    done
    echo "$f:$l #$k $tok->$other: ${caught:+caught by tests/$caught.tcl}${caught:-MISSED} | $(sed -n "${l}p" "$root/$f" | sed 's/^ *//' | cut -c1-90)"
    rm -rf "$d"
}
export -f run_one; export out root
n=0
while read -r f l k tok; do n=$((n + 1)); echo "$n $f $l $k $tok"; done < "$list" \
    | xargs -P "${IVTRAK_JOBS:-$(nproc)}" -L 1 bash -c 'run_one "$@"' _ | sort > "$out/result.txt"
cat "$out/result.txt"
miss=$(grep -c "MISSED" "$out/result.txt")
echo "minmax swaps: $(wc -l < "$out/result.txt") swaps, $miss missed"
(( miss == 0 ))
