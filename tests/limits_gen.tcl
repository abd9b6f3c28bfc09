#!/usr/bin/env tclsh
# limits_gen.tcl: write the just-past and just-inside cases of every parameter range and every
# device limit to tests/cases/limits/ (committed; tests/limits.tcl runs them). Each case is the
# default variant with a few keys changed; its first lines say what it expects:
#   # expect: refused <glob>    the generator must refuse it with a message matching <glob>
#   # expect: not <glob>        it must not be refused by that check (accepted, or refused by
#                               another named limit, recorded as "# seen: ...")
# Ranges: each end of each parameter's range (params::ranges and every cell's params), past by a
# part in 10^6 (integers: by one) and exactly at the end. Device and sizing limits: the boundary
# found by bisection on one parameter with the generator itself (the refusal's message flips there),
# then a case on each side, one part in 10^6 (of the parameter) apart.
#   tclsh tests/limits_gen.tcl      (rewrites tests/cases/limits/)
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set out [file join $root tests cases limits]
file delete -force $out
file mkdir $out
set base [params::load $root fast200_nmos]

proc fmtv {v} { return [expr {[string is integer -strict $v] ? $v : [format %.12g $v]}] }
set index {}
proc write_case {id over expect pattern why} {
    global out base index
    set p [dict merge $base $over]
    dict set p name $id
    set seen [outcome $p]
    set t "# limits case $id (written by tests/limits_gen.tcl): $why\n"
    append t "# expect: $expect $pattern\n"
    append t "# seen: $seen\n"
    append t "dict merge \[source \[file join \[file dirname \[info script\]\] .. .. .. variants fast200_nmos.tcl\]\] {\n    name $id"
    dict for {k v} $over { append t " $k [fmtv $v]" }
    append t "\n}\n"
    util::write_file [file join $out $id.tcl] $t
    # the case must do what it says now
    set m [string match $pattern $seen]
    if {($expect eq "refused" && !$m) || ($expect eq "not" && $m)} {
        error "limits_gen: case $id expects '$expect $pattern' but saw '$seen'"
    }
    lappend index [list $id $expect $seen]
    puts [format "%-40s %-7s %s" $id $expect $seen]
}

# -- every parameter range, each end
set ranges [dict merge $params::ranges [block::ranges $base]]
set ints {ef_n_per_side ef_nx ch_units_per_side noise_bits fft_n beat_k sfdr_warmup_periods mc_sample_rise
          mc_seed0 mc_decks_sch mc_runs_sch mc_decks_pex mc_runs_pex}
dict for {key mm} $ranges {
    lassign $mm lo hi
    foreach end {lo hi} v [list $lo $hi] sgn {-1 1} {
        if {$key in $ints} {
            set past [expr {$v + $sgn}]
        } elseif {$v == 0} {
            set past [expr {$sgn * 1e-12}]
        } else {
            set past [expr {$v * (1 + $sgn * 1e-6 * ($v > 0 ? 1 : -1))}]
        }
        set pat "params: parameter '$key' = * is outside its range*"
        write_case range_${key}_${end}_past [dict create $key $past] refused $pat "$key [expr {$end eq "lo" ? "below" : "above"}] its range \[$lo, $hi\]"
        write_case range_${key}_${end}_inside [dict create $key $v] not $pat "$key at the $end end of its range \[$lo, $hi\]"
    }
}

# -- device and sizing limits: bisection on one parameter between a value the limit refuses and one
# it does not; the cases sit one part in 10^6 of the parameter on either side of the boundary
proc bisect {key a b pattern fixed} {
    global base
    # a: refused by pattern, b: not
    for {set i 0} {$i < 60} {incr i} {
        set m [expr {($a + $b) / 2.0}]
        set p [dict merge $base $fixed [dict create $key $m]]
        if {[string match $pattern [outcome $p]]} { set a $m } else { set b $m }
        if {abs($a - $b) <= 1e-9 * max(abs($a), abs($b), 1e-12)} break
    }
    return [list $a $b]
}
proc limit_cases {id key a b pattern why {fixed {}}} {
    global base
    set pa [dict merge $base $fixed [dict create $key $a]]
    set pb [dict merge $base $fixed [dict create $key $b]]
    if {![string match $pattern [outcome $pa]]} { error "limits_gen: $id: $key = $a is not refused by '$pattern': [outcome $pa]" }
    if {[string match $pattern [outcome $pb]]} { error "limits_gen: $id: $key = $b is refused by '$pattern'" }
    lassign [bisect $key $a $b $pattern $fixed] ra rb
    # one part in 10^6 of the parameter beyond the boundary on each side
    set d [expr {1e-6 * max(abs($ra), abs($rb))}]
    set dir [expr {$ra < $rb ? -1 : 1}]
    set past [expr {$ra + $dir * $d}]; set in [expr {$rb - $dir * $d}]
    write_case limit_${id}_past [dict merge $fixed [dict create $key $past]] refused $pattern "$why: just past"
    write_case limit_${id}_inside [dict merge $fixed [dict create $key $in]] not $pattern "$why: just inside"
}
limit_cases hbt_vce vin_cm_v 0.5 1.05 "limits: npn13G2 * VCE up to *exceeds the breakdown limit*" \
    "HBT VCE against BVCEO (1.6 V), the input common mode lowered at VDD 1.64 V" {vdd_v 1.64 vdd_tol_frac 0.0}
limit_cases hbt_vbc vin_cm_v 1.6 1.05 "limits: npn13G2 *no EF headroom*" "HBT base above collector (VBC > 0)"
limit_cases hbt_ic slew_frac_of_track 0.01 0.3 "limits: npn13G2 *IC * exceeds the limit*" \
    "HBT IC per Nx (3 mA), one follower per side, the tail raised by a shorter slew time" {ef_n_per_side 1}
limit_cases mos_vds vdd_v 1.45 1.4 "limits: sg13_lv_nmos/pmos (all MOS): VDS up to *" "MOS VDS (1.5 V) at VDD x (1 + tol)"
limit_cases cap_unit_max vin_fs_diff_pp_v 0.05 0.4 "limits: cap_cmim *outside the kit generator range*" \
    "hold-cap unit above the kit's 30 um (a small span needs a large kT/C capacitor)"
limit_cases cap_unit_min vin_fs_diff_pp_v 1.0 0.01 "limits: cap_cmim *outside the kit generator range*" \
    "hold-cap unit below the kit's 2 um" {noise_bits 4 ch_units_per_side 8}
limit_cases mirror_w_min mirror_vov_v 0.5 0.15 "limits: mirror * W * below the kit minimum*" \
    "mirror finger W below the kit's 0.15 um (a large overdrive)" {mirror_unit_a 5e-6 ibias_a 100e-6 mirror_l_um 0.13}
limit_cases mirror_w_max mirror_vov_v 0.05 0.15 "limits: mirror * W * above the kit maximum*" \
    "mirror finger W above the kit's 10 um (a small overdrive)"
limit_cases switch_finger_min fclk_hz 1e6 200e6 "limits: switch MSWP/MSWN, dummy MDP/MDN finger: W * below the kit minimum*" \
    "switch finger W below the kit's 0.15 um (a slow clock: the smallest switch, two fingers)" {settle_margin 1.0}
limit_cases driver_w_max sw_gate_edge_s 33e-12 60e-12 "limits: driver MI\\*/MJ\\*: W * above the kit maximum*" \
    "driver W above the kit's 10 um (a fast designed edge on the precision member's long clock lines)" \
    {ch_units_per_side 8 noise_bits 12 fclk_hz 10e6}
limit_cases driver_edge sw_gate_edge_s 20e-12 45e-12 "sizing: sw_gate_edge_s * is faster than the driver can make*" \
    "designed gate edge faster than the driver chain can make"
limit_cases ibias_units ibias_a 105.0e-6 100.0e-6 "sizing: ibias_a = * is not a whole number of mirror units*" \
    "bias current not a whole number of mirror units (1 % of a unit allowed)"
limit_cases finger_straps sw_finger_max_um 0.5 3.0 "layout: finger width * is too narrow for two Metal3 straps*" \
    "switch finger too narrow for the layout's two Metal3 straps"
limit_cases switch_width settle_margin 10.0 1.8 "sizing: switch width over 100 um needed*" \
    "switch wider than 100 um needed for the settling budget (a large settling margin)"
limit_cases ef_resistance settle_margin 10.0 1.0 "sizing: no switch can meet tau_max*" \
    "the followers' output resistance alone over the settling budget (a long slew time, a large margin)" {slew_frac_of_track 0.5}
set f [open [file join $out index.tsv] w]
puts $f "# case\texpect\tseen (written by tests/limits_gen.tcl)"
foreach r $index { puts $f [join $r \t] }
close $f
puts "limits_gen: [llength $index] cases in $out"
