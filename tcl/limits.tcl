# limits: refuse a sized parameter set that breaks a device limit, before anything is written.
# Each message names the device (instance names as in the netlist), the value and the limit, with
# enough digits to show the excess (%.6g).
#
# Limits that cannot fire within the parameter ranges are not checked here (each would be a check
# that cannot fail), with the reason:
#  - HBT VCB against BVCBO (3.8 V): VDD x (1 + tol) - lowest input is at most 1.65 x 1.10 - 0.25 =
#    1.565 V within the ranges (the specification's hbt_vcb row holds the measured VCB to 1.6 V);
#  - HBT Nx: ef_nx's range is the kit's 1..10 (params);
#  - MOS VGS (1.65 V): every gate swings at most to VDD, like every VDS, whose 1.5 V limit is lower;
#  - MOS L: sw_l_um, mirror_l_um and drv_l_um's ranges lie inside the kit's 0.13..10 um (params);
#  - switch finger W above 10 um: the finger is at most sw_finger_max_um, whose range ends at 10 um;
#    the dummy's finger is the switch's (W2 = W1/2 on half the fingers);
#  - driver W below the kit's 0.15 um: the driver sizing starts at 0.3 um.
namespace eval limits {
    proc kc {p key} { return [kit::get [dict get $p kit] $key] }

    proc fail {msg} { error "limits: $msg" }
    proc g {v} { return [format %.6g $v] }

    proc hbt {p} {
        set n [dict get $p ef_n_per_side]
        set devs "npn13G2 QP0..QP[expr {$n-1}]/QN0..QN[expr {$n-1}]"
        # VCE is largest at the highest supply and the lowest emitter (coldest VBE, lowest input).
        set vce [expr {[dict get $p vdd_max_v] - [dict get $p ve_min_v]}]
        set lim [kc $p hbt_vce_max_v]
        if {$vce > $lim} {
            fail "$devs: VCE up to [g $vce] V (VDD [g [dict get $p vdd_max_v]] V - emitter [g [dict get $p ve_min_v]] V) exceeds the breakdown limit [g $lim] V (BVCEO)"
        }
        set vbc [expr {[dict get $p vin_max_v] - [dict get $p vdd_min_v]}]
        if {$vbc > 0.0} {
            fail "$devs: base [g [dict get $p vin_max_v]] V above collector [g [dict get $p vdd_min_v]] V (VBC [g $vbc] V > 0 V): no EF headroom, the HBT saturates"
        }
        set icmax [expr {[kc $p hbt_ic_max_a_per_nx] * [dict get $p ef_nx]}]
        if {[dict get $p ic_per_hbt_a] > $icmax} {
            fail "$devs: IC [g [dict get $p ic_per_hbt_a]] A exceeds the limit [g $icmax] A ([g [kc $p hbt_ic_max_a_per_nx]] A per Nx)"
        }
    }

    proc mos {p} {
        set vdd [dict get $p vdd_max_v]
        if {$vdd > [kc $p mos_vds_max_v]} {
            fail "sg13_lv_nmos/pmos (all MOS): VDS up to [g $vdd] V (VDD x (1 + vdd_tol_frac)) exceeds the limit [g [kc $p mos_vds_max_v]] V"
        }
    }

    # one MOS's finger width against the kit's generator range (what: the devices; wkey: the
    # parameter or sized key it comes from); bounds: the ends that can be reached (min, max)
    proc mos_w {p what w wkey {bounds {min max}}} {
        set wmin [kc $p mos_w_min_um]; set wmax [kc $p mos_w_max_um]
        if {"min" in $bounds && $w < $wmin} { fail "$what: W [g $w] um below the kit minimum [g $wmin] um ($wkey)" }
        if {"max" in $bounds && $w > $wmax} { fail "$what: W [g $w] um above the kit maximum [g $wmax] um ($wkey)" }
    }

    proc cap {p} {
        set s [dict get $p ch_unit_um]
        if {$s < [kc $p cap_wl_min_um] || $s > [kc $p cap_wl_max_um]} {
            fail "cap_cmim CHP0..: unit w=l=[g $s] um outside the kit generator range \[[g [kc $p cap_wl_min_um]], [g [kc $p cap_wl_max_um]]\] um (raise ch_units_per_side or lower noise_bits)"
        }
    }
}
