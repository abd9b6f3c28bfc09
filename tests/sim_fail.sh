#!/usr/bin/env bash
# sim_fail.sh VARIANT: a deck that fails writes no result. Two settle decks of the variant's
# schematic benches run on a scratch copy (build/tests_sim_fail/), one of them damaged in the copy
# (an instance of a subcircuit that does not exist, so its operating point is never reached); the
# simulation stage must fail, name that deck, keep none of its results and keep the other deck's.
set -u
V=${1:?usage: tests/sim_fail.sh VARIANT}
root=$(cd "$(dirname "$0")/.." && pwd)
B=$root/build/$V
S=$root/build/tests_sim_fail
rm -rf "$S"; mkdir -p "$S/$V/benches/sch"
cp -r "$B/netlist" "$B/sizing.dict" "$S/$V/"
cp "$B/benches/sch/.spiceinit" "$B/benches/sch/settle_tt.sp" "$B/benches/sch/settle_ss_hot.sp" "$S/$V/benches/sch/"
printf 'settle_tt.sp\nsettle_ss_hot.sp\n' > "$S/$V/benches/sch/decks.txt"
sed -i 's/^VDD vdd 0 /XBROKEN vdd 0 no_such_subcircuit\nVDD vdd 0 /' "$S/$V/benches/sch/settle_ss_hot.sp"
grep -q '^XBROKEN' "$S/$V/benches/sch/settle_ss_hot.sp" || { echo "SIM FAIL TEST: the damage did not apply"; exit 1; }
out=$(IVTRAK_BUILD=$S IVTRAK_JOBS=2 "$root/scripts/sim.sh" "$V" sch 2>&1); rc=$?
echo "$out" | tail -4
bad=0
(( rc != 0 )) || { echo "the stage passed"; bad=1; }
grep -q "sim: settle_ss_hot.sp " <<< "$out" || { echo "the failing deck is not named"; bad=1; }
[ ! -e "$S/$V/results/sch/settle_ss_hot.txt" ] || { echo "the failing deck's result was kept"; bad=1; }
[ -s "$S/$V/results/sch/settle_tt.txt" ] || { echo "the good deck's result is missing"; bad=1; }
rm -rf "$S"
if (( bad )); then echo "SIM FAIL TEST: FAIL"; exit 1; fi
echo "SIM FAIL TEST: PASS (the stage fails, names settle_ss_hot.sp, keeps no result of it and keeps settle_tt's)"
