# dsp: the spectrum of a coherent record and the statistics of a Monte Carlo sample set, in Tcl
# (no package): DFT, SFDR with the spur's harmonic order, mean / sigma and the chi-square interval
# of sigma. Read by tcl/spec.tcl; proved on synthetic records with known answers in tests/unit.tcl.
namespace eval dsp {
    variable pi 3.14159265358979324

    # One-sided amplitude spectrum of a real record x (N samples, rectangular window: the record is
    # coherent): bin 0 .. N/2, amplitude of the sine in each bin (2|X_k|/N; DC and N/2 |X_k|/N).
    proc amplitudes {x} {
        variable pi
        set n [llength $x]
        if {$n < 4} { error "dsp: a record of $n samples is too short for a spectrum" }
        set out {}
        for {set k 0} {$k <= $n / 2} {incr k} {
            set re 0.0; set im 0.0
            set i 0
            foreach v $x {
                set ph [expr {2.0 * $pi * (($k * $i) % $n) / $n}]
                set re [expr {$re + $v * cos($ph)}]
                set im [expr {$im - $v * sin($ph)}]
                incr i
            }
            set m [expr {hypot($re, $im) / $n}]
            if {$k != 0 && 2 * $k != $n} { set m [expr {2.0 * $m}] }
            lappend out $m
        }
        return $out
    }

    # bin where harmonic h of a tone in bin k lands after sampling (folded into 0 .. N/2)
    proc alias_bin {h k n} {
        set b [expr {($h * $k) % $n}]
        return [expr {$b > $n / 2 ? $n - $b : $b}]
    }

    # smallest harmonic order h >= 2 of the tone in bin k that lands in bin b ("" if none up to N)
    proc harmonic_order {b k n} {
        for {set h 2} {$h <= $n} {incr h} {
            if {[alias_bin $h $k $n] == $b} { return $h }
        }
        return ""
    }

    # SFDR of a coherent record with the fundamental in bin k: fundamental over the largest other
    # bin, DC excluded (the offset is a row of its own). Returns a dict: sfdr_db, fund_v, spur_bin,
    # spur_v, spur_order (harmonic order of the spur bin), amp (the spectrum, bin 0 .. N/2).
    proc sfdr {x k} {
        set n [llength $x]
        if {$k < 1 || 2 * $k >= $n} { error "dsp: fundamental bin $k outside 1 .. N/2-1 (N = $n)" }
        set amp [amplitudes $x]
        set fund [lindex $amp $k]
        set sb -1; set sv -1.0
        for {set b 1} {$b <= $n / 2} {incr b} {
            if {$b == $k} continue
            if {[lindex $amp $b] > $sv} { set sv [lindex $amp $b]; set sb $b }
        }
        if {$sv <= 0} { set sv 1e-30 }
        return [dict create sfdr_db [expr {20.0 * log10($fund / $sv)}] fund_v $fund spur_bin $sb \
                    spur_v $sv spur_order [harmonic_order $sb $k $n] amp $amp]
    }

    proc mean {x} {
        set s 0.0
        foreach v $x { set s [expr {$s + $v}] }
        return [expr {$s / [llength $x]}]
    }

    # sample standard deviation (n - 1 in the denominator)
    proc sigma {x} {
        set n [llength $x]
        if {$n < 2} { error "dsp: sigma of $n sample(s)" }
        set m [mean $x]; set s 0.0
        foreach v $x { set s [expr {$s + ($v - $m) * ($v - $m)}] }
        return [expr {sqrt($s / ($n - 1))}]
    }

    # regularized lower incomplete gamma P(a, x): series for x < a + 1, continued fraction above
    # (Numerical Recipes, gser / gcf)
    proc gammp {a x} {
        if {$x <= 0} { return 0.0 }
        set gln [expr {[lgamma $a]}]
        if {$x < $a + 1.0} {
            set ap $a; set sum [expr {1.0 / $a}]; set del $sum
            for {set i 0} {$i < 1000} {incr i} {
                set ap [expr {$ap + 1.0}]
                set del [expr {$del * $x / $ap}]
                set sum [expr {$sum + $del}]
                if {abs($del) < abs($sum) * 1e-15} break
            }
            return [expr {$sum * exp(-$x + $a * log($x) - $gln)}]
        }
        set b [expr {$x + 1.0 - $a}]; set c 1e300; set d [expr {1.0 / $b}]; set h $d
        for {set i 1} {$i < 1000} {incr i} {
            set an [expr {-$i * ($i - $a)}]
            set b [expr {$b + 2.0}]
            set d [expr {$an * $d + $b}]; if {abs($d) < 1e-300} { set d 1e-300 }
            set c [expr {$b + $an / $c}]; if {abs($c) < 1e-300} { set c 1e-300 }
            set d [expr {1.0 / $d}]
            set del [expr {$d * $c}]
            set h [expr {$h * $del}]
            if {abs($del - 1.0) < 1e-15} break
        }
        return [expr {1.0 - exp(-$x + $a * log($x) - $gln) * $h}]
    }

    # log Gamma (Lanczos, g = 7, 9 terms), for a > 0
    proc lgamma {a} {
        set c {0.99999999999980993 676.5203681218851 -1259.1392167224028 771.32342877765313
               -176.61502916214059 12.507343278686905 -0.13857109526572012
               9.9843695780195716e-6 1.5056327351493116e-7}
        set x [expr {$a - 1.0}]
        set s [lindex $c 0]
        for {set i 1} {$i < 9} {incr i} { set s [expr {$s + [lindex $c $i] / ($x + $i)}] }
        set t [expr {$x + 7.5}]
        return [expr {0.5 * log(2.0 * 3.14159265358979324) + ($x + 0.5) * log($t) - $t + log($s)}]
    }

    proc chi2_cdf {x df} { return [gammp [expr {$df / 2.0}] [expr {$x / 2.0}]] }

    # chi-square quantile: the x with chi2_cdf(x, df) = q, by bisection (200 halvings)
    proc chi2_quantile {q df} {
        set lo 0.0; set hi [expr {$df + 20.0 * sqrt(2.0 * $df) + 50.0}]
        for {set i 0} {$i < 200} {incr i} {
            set mid [expr {($lo + $hi) / 2.0}]
            if {[chi2_cdf $mid $df] < $q} { set lo $mid } else { set hi $mid }
        }
        return [expr {($lo + $hi) / 2.0}]
    }

    # Statistics of a sample set: dict n, mean, sigma and the two-sided conf interval of sigma from
    # (n-1) s^2 / sigma^2 ~ chi-square(n-1): sigma_lo = s sqrt((n-1)/chi2_(1+conf)/2),
    # sigma_hi = s sqrt((n-1)/chi2_(1-conf)/2).
    proc stats {x {conf 0.95}} {
        set n [llength $x]
        set s [sigma $x]
        set df [expr {$n - 1}]
        set qa [expr {(1.0 - $conf) / 2.0}]
        set lo [expr {$s * sqrt($df / [chi2_quantile [expr {1.0 - $qa}] $df])}]
        set hi [expr {$s * sqrt($df / [chi2_quantile $qa $df])}]
        return [dict create n $n mean [mean $x] sigma $s sigma_lo $lo sigma_hi $hi conf $conf]
    }
}
