#!/usr/bin/env bash
# The project's tests (what CI runs): unit tests, the spec gate row by row, both measurement
# paths on a behavioural block with known answers, the whole flow on every built member of the
# family (variants/*.tcl: generate, benches at three corners, layout, DRC, LVS, the xschem views,
# guard ring, common centroid, PEX, post-layout benches, the cross-check family against them, spec
# gate and datasheet, the planted faults), and on the default variant the tests of the flow's own
# machinery (the extraction's RC-or-fail test, a planted KLayout crash in the DRC, the xschem views'
# planted copies, the Monte Carlo checks, the planted measurement slips); then the unmet list
# against the family, the faults and the release. A member whose layout stands on the unmet list
# runs its schematic stages only (member_schematic below, with the reason). Stage times go to build/times.txt.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
variant=${VARIANT:-fast200_nmos}
mkdir -p build
times=build/times.txt; : > "$times"
fail=0; npass=0; nfail=0
stage() {  # stage NAME command...
  local name=$1; shift
  local t0=$(date +%s)
  echo "=== $name"
  if "$@"; then s=ok; npass=$((npass + 1)); else s=FAILED; fail=1; nfail=$((nfail + 1)); fi
  echo "$name $(( $(date +%s) - t0 )) s $s" | tee -a "$times"
}
stage unit        tclsh tests/unit.tcl
stage gate        tclsh tests/gate.tcl
stage frozen      tclsh tests/spec_frozen.tcl
stage limits      tclsh tests/limits.tcl
stage xfake       tclsh tests/xcheck_fake.tcl
stage xcache      tclsh tests/xmeas_cache.tcl
stage benchmeas   tclsh tests/bench_meas.tcl
stage minmax      tests/minmax_swaps.sh
# a stage in the background (its output to build/<name>.out), and the wait for it
declare -A bg_pid
bg_stage() {  # bg_stage NAME command...
  local name=$1; shift
  ( t0=$(date +%s)
    if "$@" > "build/$name.out" 2>&1; then s=ok; else s=FAILED; fi
    echo "$name $(( $(date +%s) - t0 )) s $s" > "build/$name.stage" ) &
  bg_pid[$name]=$!
}
wait_stage() {  # wait_stage NAME
  local name=$1
  wait "${bg_pid[$name]}"
  echo "=== $name (in the background)"; cat "build/$name.out"
  local line; line=$(cat "build/$name.stage" 2>/dev/null || echo "$name ? s FAILED")
  echo "$line" | tee -a "$times"
  if [[ $line == *" ok" ]]; then npass=$((npass + 1)); else fail=1; nfail=$((nfail + 1)); fi
}
# one member's flow; the machinery tests on the default variant only
member() {  # member VARIANT
  local v=$1 d=""
  [ "$v" = "$variant" ] || d=":$v"
  stage netlist$d     make -s VARIANT=$v netlist
  # the schematic decks of both families (one pool) run beside the layout, its sign-off and the
  # extraction; the extracted decks of both families, the devices-only decks and the planted
  # faults share the next pool
  bg_stage sim$d      make -s VARIANT=$v sim xsim
  stage layout$d      make -s VARIANT=$v layout
  stage drc$d         make -s VARIANT=$v drc
  [ -z "$d" ] && stage drc_crash   tests/drc_crash.sh $v
  stage lvs$d         make -s VARIANT=$v lvs
  stage xschem$d      make -s VARIANT=$v xschem
  stage guardring$d   make -s VARIANT=$v guardring
  stage centroid$d    make -s VARIANT=$v centroid
  stage pex$d         make -s VARIANT=$v pex
  [ -z "$d" ] && stage pex_rc      tests/pex_rc.sh $v
  [ -z "$d" ] && stage sim_fail    tests/sim_fail.sh $v
  wait_stage sim$d
  stage postsim$d     make -s VARIANT=$v postsim xpostsim
  stage devsim$d      make -s VARIANT=$v devsim
  stage xcheck$d      make -s VARIANT=$v xcheck
  stage datasheet$d   make -s VARIANT=$v datasheet
  stage faults$d      tests/faults.sh $v report
}
# A member whose layout stands on the unmet list (spec/unmet.tsv "<v> stage:layout", with its
# sign-off and extraction: the schematic step of a new member, as fast200_tg was before issue 20; none is now) runs its schematic
# stages only: generate, the schematic decks of both families, the cross-check on them, the spec
# gate and its datasheet (schematic columns), its schematic planted faults. Its layout, DRC, LVS,
# xschem-against-layout, guard-ring, centroid, extraction and extracted stages are not run, because
# there is no drawing of its switch and driver cells yet; the list gate (tcl/spec.tcl) requires the
# stage rows to be there and takes them off once the stages run. Every built member runs member().
member_schematic() {  # member_schematic VARIANT
  local v=$1 d=":$1"
  echo "=== $v: schematic stages only (its layout, sign-off and extraction stand on spec/unmet.tsv: $(tclsh tcl/ivtrak.tcl unbuilt $v | tr '\n' ' '))"
  stage netlist$d     make -s VARIANT=$v netlist
  stage sim$d         make -s VARIANT=$v sim xsim
  stage xcheck$d      tclsh tcl/ivtrak.tcl xcheck $v
  stage datasheet$d   tclsh tcl/ivtrak.tcl datasheet $v
  stage faults$d      tests/faults.sh $v all
}
member $variant
for f in variants/*.tcl; do
  v=$(basename "$f" .tcl)
  [ "$v" = "$variant" ] && continue
  if tclsh tcl/ivtrak.tcl unbuilt "$v" | grep -qx layout; then member_schematic "$v"; else member "$v"; fi
done
stage xfaults     tests/xschem_faults.sh $variant
stage unmet       tclsh tcl/ivtrak.tcl unmet
# the Monte Carlo checks (a few decks) beside the measurement slips
bg_stage mccheck  tclsh tests/mc_checks.tcl $variant
stage mutants     tclsh tests/mutants.tcl $variant
wait_stage mccheck
echo "=== stage times"; cat "$times"
[ $fail = 0 ] && echo "TESTS PASSED" || echo "TESTS FAILED"
echo "$npass passed, $nfail failed" | tee build/test_summary.txt
exit $fail
