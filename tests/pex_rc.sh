#!/usr/bin/env bash
# tests/pex_rc.sh VARIANT: the extraction stage is RC or fails naming why (no C-only fallback).
# On a scratch copy of the variant's sized dict, netlists and layout (build/tests_pex_rc/), runs
# scripts/pex.sh three times:
#   clean   : Magic as installed                    -> PASS, th_<v>.pex.spice is the RC netlist
#   missing : a magic stand-in first on PATH runs the C extraction with the real Magic and writes
#             nothing for the RC one (exit 0)         -> FAIL "RC extraction: Magic wrote no ..."
#   failing : the real Magic, then a 100 Ohm resistor from OUTP to VSS planted in the RC netlist
#                                                    -> FAIL "the RC netlist does not simulate ..."
# Each failing case must leave no th_<v>.pex.spice and no kind.txt behind.
set -u
V=${1:-fast200_nmos}
root=$(cd "$(dirname "$0")/.." && pwd)
src=$root/build/$V
CELL=th_$V
[[ -s $src/sizing.dict && -s $src/layout/$CELL.mag ]] || { echo "pex_rc: no layout of $V (run make layout)"; exit 1; }
T=$root/build/tests_pex_rc
rm -rf "$T"; mkdir -p "$T/$V" "$T/bin"
cp -r "$src/sizing.dict" "$src/netlist" "$src/layout" "$T/$V/"
real=$(command -v magic) || { echo "pex_rc: no magic"; exit 1; }
# the stand-in: PEX_RC_PLANT=missing|failing acts on the RC extraction script only
cat > "$T/bin/magic" <<SH
#!/usr/bin/env bash
for a in "\$@"; do [[ \$a == ext_rc.tcl ]] && rc=1; done
if [[ \${rc:-0} == 1 && \$PEX_RC_PLANT == missing ]]; then
    echo "magic stand-in: RC extraction planted to write nothing"; exit 0
fi
"$real" "\$@"; s=\$?
if [[ \${rc:-0} == 1 && \$PEX_RC_PLANT == failing ]]; then
    sed -i '/^\.ends/I i Rplanted OUTP VSS 100' $CELL.pex_rc.spice
    echo "magic stand-in: planted Rplanted OUTP VSS 100 in $CELL.pex_rc.spice"
fi
exit \$s
SH
chmod +x "$T/bin/magic"
fails=0
case_run() {  # name plant expect-rc expect-line-regex
    local name=$1 plant=$2 want=$3 re=$4 out rc last
    if [[ $plant == none ]]; then
        out=$(IVTRAK_BUILD=$T "$root/scripts/pex.sh" "$V" 2>&1); rc=$?
    else
        out=$(PATH="$T/bin:$PATH" PEX_RC_PLANT=$plant IVTRAK_BUILD=$T "$root/scripts/pex.sh" "$V" 2>&1); rc=$?
    fi
    last=$(echo "$out" | tail -1)
    local ok=yes
    if [[ $want == pass ]]; then
        (( rc == 0 )) && [[ $last =~ $re ]] && [[ $(cat "$T/$V/pex/kind.txt" 2>/dev/null) == RC ]] \
            && cmp -s "$T/$V/pex/$CELL.pex.spice" "$T/$V/pex/$CELL.pex_rc.spice" || ok=no
    else
        (( rc != 0 )) && [[ $last =~ $re ]] && [[ ! -e $T/$V/pex/$CELL.pex.spice && ! -e $T/$V/pex/kind.txt ]] || ok=no
    fi
    if [[ $ok == yes ]]; then echo "ok   $name: exit $rc: $last"; else echo "FAIL $name: exit $rc: $last"; fails=$((fails + 1)); fi
}
case_run clean   none    pass "^PEX $CELL: .* = RC, "
case_run missing missing fail "^PEX $CELL: FAIL, RC extraction: Magic wrote no $CELL\.pex_rc\.spice"
case_run failing failing fail "^PEX $CELL: FAIL, the RC netlist does not simulate like the schematic: PEX OP .*FAIL"
if (( fails == 0 )); then echo "PEX RC: PASS (a missing and a failing RC netlist fail the stage, naming why)"; exit 0; fi
echo "PEX RC: FAIL ($fails case(s))"; exit 1
