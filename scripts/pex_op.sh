#!/usr/bin/env bash
# pex_op.sh VARIANT NETLIST: does an extracted netlist of th_<v> simulate like the schematic?
# One ngspice deck (kit models mos_tt / hbt_typ / cap_typ, the kit's .spiceinit copied next to it
# plus "set num_threads=1") holds the schematic subckt (renamed th_<v>_sch) and NETLIST side by
# side, each with its own supply and bias source, in track mode (CK high) at the input common mode.
# PASS if the run ends, both operating points are finite and OUTP/OUTN/IBIAS agree within 5 mV
# and the supply currents within 2 %.
source "$(dirname "$0")/common.sh"
V=${1:?usage: pex_op.sh VARIANT NETLIST}
N=${2:?usage: pex_op.sh VARIANT NETLIST}
B=$(variant_dir "$V") || exit 1
CELL=th_$V
[[ -s $N ]] || die "PEX OP: FAIL, no netlist $N"
D=$(dirname "$N")/op_$(basename "$N" .spice)
rm -rf "$D"; mkdir -p "$D"
cp "$KIT/libs.tech/ngspice/.spiceinit" "$D/.spiceinit"
echo 'set num_threads=1' >> "$D/.spiceinit"
sed -e "s/^\.subckt $CELL /.subckt ${CELL}_sch /I" -e "s/^\.ends $CELL/.ends ${CELL}_sch/I" \
    "$B/netlist/$CELL.spice" > "$D/sch.spice"
get() { tclsh <(echo "set f [open {$B/sizing.dict}]; set p [string trim [read \$f]]; puts [dict get \$p $1]"); }
VDD=$(get vdd_v); VCM=$(get vin_cm_v); IB=$(get ibias_a)
# the two instances written by pin name in the declared order (netlist::pins)
xline() {  # name cell PIN=node ...
    local name=$1 cell=$2; shift 2
    declare -A n; local kv pin line=$name
    for kv in "$@"; do n[${kv%%=*}]=${kv#*=}; done
    for pin in $(declared_pins); do
        [[ -n ${n[$pin]:-} ]] || die "PEX OP: FAIL, instance $name leaves pin $pin unconnected"
        line+=" ${n[$pin]}"
    done
    echo "$line $cell"
}
XS=$(xline XS "${CELL}_sch" INP=inp INN=inn OUTP=outps OUTN=outns CK=ck CKDB=ckdb IBIAS=ibs VDD=vdds VSS=0) || exit 1
XX=$(xline XX "$CELL" INP=inp INN=inn OUTP=outpx OUTN=outnx CK=ck CKDB=ckdb IBIAS=ibx VDD=vddx VSS=0) || exit 1
cat > "$D/op.sp" <<SP
* $CELL: operating point of the schematic and of $(basename "$N"), track mode
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerCAP.lib cap_typ
.include sch.spice
.include $N
VDDS vdds 0 $VDD
VDDX vddx 0 $VDD
VINP inp 0 $VCM
VINN inn 0 $VCM
VCK ck 0 $VDD
VCKDB ckdb 0 0
IBS vdds ibs $IB
IBX vddx ibx $IB
$XS
$XX
.control
op
echo RESULT vop_s $&v(outps) von_s $&v(outns) vib_s $&v(ibs) idd_s $&i(vdds)
echo RESULT vop_x $&v(outpx) von_x $&v(outnx) vib_x $&v(ibx) idd_x $&i(vddx)
.endc
.end
SP
t0=$(now)
(cd "$D" && PDK_ROOT=$PDK_ROOT PDK=$PDK ngspice -b op.sp > op.log 2>&1)
res=$(grep '^RESULT' "$D/op.log" | tr '\n' ' ')
echo "$res"
[[ -n $res ]] || die "PEX OP $(basename "$N"): FAIL, ngspice: $(grep -m1 -iE 'error|fatal' "$D/op.log")"
verdict=$(echo "$res" | awk '{
    for (i = 1; i < NF; i++) v[$i] = $(i+1)
    ok = 1
    split("vop_s von_s vib_s idd_s vop_x von_x vib_x idd_x", keys, " ")
    for (j in keys) if (!(keys[j] in v) || v[keys[j]] !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) ok = 0
    d1 = v["vop_x"] - v["vop_s"]; d2 = v["von_x"] - v["von_s"]; d3 = v["vib_x"] - v["vib_s"]
    di = (v["idd_x"] - v["idd_s"]) / (v["idd_s"] == 0 ? 1 : v["idd_s"])
    if (d1 < 0) d1 = -d1; if (d2 < 0) d2 = -d2; if (d3 < 0) d3 = -d3; if (di < 0) di = -di
    printf "dOUTP %.2f mV dOUTN %.2f mV dIBIAS %.2f mV dIDD %.2f %% -> %s", d1*1e3, d2*1e3, d3*1e3, di*100, \
        (ok && d1 < 5e-3 && d2 < 5e-3 && d3 < 5e-3 && di < 0.02) ? "PASS" : "FAIL"
}')
echo "ngspice $(elapsed "$t0") s"
echo "PEX OP $(basename "$N"): $verdict"
[[ $verdict == *PASS ]]
