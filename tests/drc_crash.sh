#!/usr/bin/env bash
# tests/drc_crash.sh VARIANT: a KLayout crash in the DRC is retried, bounded by a count, and never
# passes as clean. A klayout stand-in first on PATH crashes the sg13g2_maximal deck of the first
# run it sees ("ERROR: Signal number: 11", exit 139, as KLayout's crash handler does) and runs
# the real KLayout otherwise. On a scratch copy of the variant's layout (build/tests_drc_crash/):
#   IVTRAK_DRC_RETRIES=0 -> FAIL, naming the stopped run_drc.py / the crash
#   IVTRAK_DRC_RETRIES=1 -> attempt 1 crashes, attempt 2 runs clean: 0 violations, "attempt 2"
set -u
V=${1:-fast200_nmos}
root=$(cd "$(dirname "$0")/.." && pwd)
src=$root/build/$V
CELL=th_$V
[[ -s $src/sizing.dict && -s $src/layout/$CELL.gds ]] || { echo "drc_crash: no layout of $V (run make layout)"; exit 1; }
T=$root/build/tests_drc_crash
rm -rf "$T"; mkdir -p "$T/$V/layout" "$T/bin"
cp "$src/sizing.dict" "$T/$V/"
cp "$src/layout/$CELL.gds" "$T/$V/layout/"
real=$(command -v klayout) || { echo "drc_crash: no klayout"; exit 1; }
cat > "$T/bin/klayout" <<SH
#!/usr/bin/env bash
if [[ " \$* " == *sg13g2_maximal.drc* && ! -e $T/crashed ]]; then
    touch $T/crashed
    echo "ERROR: Signal number: 11 (planted by tests/drc_crash.sh)"
    exit 139
fi
exec "$real" "\$@"
SH
chmod +x "$T/bin/klayout"
fails=0
run() {  # retries want(pass|fail) regex
    rm -f "$T/crashed"
    local out rc last
    out=$(PATH="$T/bin:$PATH" IVTRAK_BUILD=$T IVTRAK_DRC_RETRIES=$1 "$root/scripts/drc.sh" "$V" 2>&1); rc=$?
    last=$(echo "$out" | tail -1)
    local ok=no
    [[ -e $T/crashed ]] || { echo "FAIL retries $1: the planted crash did not happen"; fails=$((fails + 1)); return; }
    if [[ $2 == pass ]]; then
        (( rc == 0 )) && [[ $last == "DRC $CELL: 0 violations" ]] && echo "$out" | grep -q "$3" && ok=yes
    else
        (( rc != 0 )) && [[ $last =~ $3 ]] && ok=yes
    fi
    if [[ $ok == yes ]]; then echo "ok   retries $1: exit $rc: $last"; else echo "FAIL retries $1: exit $rc: $last"; fails=$((fails + 1)); fi
    echo "$out" | grep '^drc\.sh: attempt' | sed 's/^/       /'
}
run 0 fail "^DRC $CELL: FAIL \(.*(Signal number|stopped|did not complete).*; 1 attempt\(s\)\)"
run 1 pass "attempt 2,"
if (( fails == 0 )); then echo "DRC CRASH: PASS (a crash is retried once and never passes as clean)"; exit 0; fi
echo "DRC CRASH: FAIL ($fails case(s))"; exit 1
