# params: read one parameter set (a plain Tcl dict in variants/<name>.tcl) and check its ranges.
namespace eval params {
    # key -> {min max} (numbers) ; a key missing from the set is an error.
    # block-level key -> {min max} (numbers); each cell adds its own (cells::<cell>::params), and
    # a key missing from the set is an error.
    variable ranges {
        fclk_hz            {1e3 1e9}
        vdd_v              {0.9 1.65}
        vdd_tol_frac       {0 0.10}
        vin_cm_v           {0.5 1.6}
        vin_fs_diff_pp_v   {0.01 1.0}
        settle_frac        {1e-5 0.05}
        nonoverlap_s       {0 1e-9}
        dummy_delay_s      {1e-12 1e-9}
        slew_frac_of_track {0.01 0.5}
        settle_margin      {1.0 10.0}
        jitter_noise_v_rms {0 0.1}
        fft_n              {16 1024}
        beat_k             {1 511}
        sfdr_warmup_periods {1 100}
        mc_sample_rise     {2 100}
        mc_seed0           {1 2147483647}
        mc_decks_sch       {1 64}
        mc_runs_sch        {2 1000}
        mc_decks_pex       {1 64}
        mc_runs_pex        {2 1000}
    }
    # Monte Carlo sizes the datasheet relies on (issue 5): the schematic sigma from at least 100
    # runs (95 % interval of sigma about -12 % / +16 %), the extracted one from at least 30 (-20 % / +33 %)
    variable mc_min_runs {sch 100 pex 30}
    # switch_kind: one of the switch cells there are (tcl/cells/switch_<kind>.tcl); clocking: the
    # switch gate driven directly (no Miller-capacitor hold cell exists yet)
    proc enums {} {
        set kinds [lmap c [cells::names] {expr {[string match switch_* $c] ? [string range $c 7 end] : [continue]}}]
        return [dict create switch_kind $kinds clocking {direct}]
    }

    proc variant_file {root name} {
        return [file join $root variants $name.tcl]
    }

    # name: a parameter set under variants/, or the path of a parameter file (tests/cases/*.tcl)
    proc load {root name} {
        if {[string match *.tcl $name]} {
            set f $name
            set name [file rootname [file tail $name]]
        } else {
            set f [variant_file $root $name]
        }
        if {![file exists $f]} {
            error "params: no parameter set '$name' (missing file $f)"
        }
        if {[catch {namespace eval ::params::sandbox [list source $f]} p]} {
            error "params: $f is not a readable parameter file: $p"
        }
        if {[catch {dict size $p}]} {
            error "params: $f does not return a Tcl dict"
        }
        if {![dict exists $p name]} {
            error "params: $f: parameter 'name' is missing"
        }
        if {[dict get $p name] ne $name} {
            error "params: $f names itself '[dict get $p name]', not '$name'"
        }
        return $p
    }

    # a finite number (Tcl's 'string is double' takes NaN and Inf)
    proc finite {v} {
        return [expr {[string is double -strict $v] && $v == $v && abs($v) <= 1e300}]
    }

    proc check {p} {
        variable ranges
        foreach key {name kit} {
            if {![dict exists $p $key]} { error "params: parameter '$key' is missing" }
        }
        dict for {key allowed} [enums] {
            if {![dict exists $p $key]} { error "params: parameter '$key' is missing" }
            if {[dict get $p $key] ni $allowed} {
                error "params: parameter '$key' = '[dict get $p $key]' is not one of: $allowed"
            }
        }
        dict for {key mm} [dict merge $ranges [block::ranges $p]] {
            if {![dict exists $p $key]} { error "params: parameter '$key' is missing" }
            set v [dict get $p $key]
            lassign $mm lo hi
            if {![finite $v]} {
                error "params: parameter '$key' = '$v' is not a number"
            }
            if {$v < $lo || $v > $hi} {
                error "params: parameter '$key' = $v is outside its range \[$lo, $hi\]"
            }
        }
        foreach key {ef_n_per_side ef_nx ch_units_per_side fft_n beat_k sfdr_warmup_periods mc_sample_rise
                     mc_seed0 mc_decks_sch mc_runs_sch mc_decks_pex mc_runs_pex} {
            if {![string is integer -strict [dict get $p $key]]} {
                error "params: parameter '$key' = '[dict get $p $key]' must be an integer"
            }
        }
        beat $p
        variable mc_min_runs
        dict for {mode nmin} $mc_min_runs {
            set n [expr {[dict get $p mc_decks_$mode] * [dict get $p mc_runs_$mode]}]
            if {$n < $nmin} {
                error "params: mc_decks_$mode x mc_runs_$mode = $n Monte Carlo runs, fewer than the $nmin the $mode offset needs"
            }
        }
        return $p
    }

    # Beat test on a coherent record (lecture: "A Popular Method for Testing S/Hs"): the beat bin k
    # odd, coprime with N and below N/2, so that the N held samples see N distinct phases of the sine.
    proc beat {p} {
        set n [dict get $p fft_n]; set k [dict get $p beat_k]
        if {$k % 2 == 0} { error "params: parameter 'beat_k' = $k must be odd" }
        if {2 * $k >= $n} { error "params: parameter 'beat_k' = $k must be below fft_n/2 = [expr {$n / 2}]" }
        set a $n; set b $k
        while {$b} { set t [expr {$a % $b}]; set a $b; set b $t }
        if {$a != 1} { error "params: parameter 'beat_k' = $k is not coprime with fft_n = $n (common factor $a)" }
    }
}
