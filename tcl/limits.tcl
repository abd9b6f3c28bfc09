# limits: refuse a sized parameter set that breaks a device limit, before anything is written.
# Each message names the device (instance names as in the netlist) and the limit.
namespace eval limits {
    proc kc {p key} { return [kit::get [dict get $p kit] $key] }

    proc fail {msg} { error "limits: $msg" }

    proc hbt {p} {
        set n [dict get $p ef_n_per_side]
        set devs "npn13G2 QP0..QP[expr {$n-1}]/QN0..QN[expr {$n-1}]"
        # VCE is largest at the highest supply and the lowest emitter (coldest VBE, lowest input).
        set vce [expr {[dict get $p vdd_max_v] - [dict get $p ve_min_v]}]
        set lim [kc $p hbt_vce_max_v]
        if {$vce > $lim} {
            fail [format "%s: VCE up to %.3f V (VDD %.3f V - emitter %.3f V) exceeds the breakdown limit %.2f V (BVCEO)" \
                      $devs $vce [dict get $p vdd_max_v] [dict get $p ve_min_v] $lim]
        }
        set vcb [expr {[dict get $p vdd_max_v] - [dict get $p vin_min_v]}]
        if {$vcb > [kc $p hbt_vcb_max_v]} {
            fail [format "%s: VCB up to %.3f V exceeds the limit %.2f V (BVCBO)" $devs $vcb [kc $p hbt_vcb_max_v]]
        }
        set vbc [expr {[dict get $p vin_max_v] - [dict get $p vdd_min_v]}]
        if {$vbc > 0.0} {
            fail [format "%s: base %.3f V above collector %.3f V (VBC %.3f V > 0 V): no EF headroom, the HBT saturates" \
                      $devs [dict get $p vin_max_v] [dict get $p vdd_min_v] $vbc]
        }
        set icmax [expr {[kc $p hbt_ic_max_a_per_nx] * [dict get $p ef_nx]}]
        if {[dict get $p ic_per_hbt_a] > $icmax} {
            fail [format "%s: IC %.3g A exceeds the limit %.3g A (3 mA per Nx)" $devs [dict get $p ic_per_hbt_a] $icmax]
        }
        if {[dict get $p ef_nx] > [kc $p hbt_nx_max]} {
            fail "$devs: Nx [dict get $p ef_nx] exceeds the limit [kc $p hbt_nx_max]"
        }
    }

    proc mos {p} {
        set vdd [dict get $p vdd_max_v]
        if {$vdd > [kc $p mos_vds_max_v]} {
            fail [format "sg13_lv_nmos/pmos (all MOS): VDS up to %.3f V exceeds the limit %.2f V" $vdd [kc $p mos_vds_max_v]]
        }
        if {$vdd > [kc $p mos_vgs_max_v]} {
            fail [format "sg13_lv_nmos/pmos (all MOS): VGS up to %.3f V exceeds the limit %.2f V" $vdd [kc $p mos_vgs_max_v]]
        }
    }

    # one MOS's finger width and length against the kit's generator ranges (what: the devices;
    # wkey, lkey: the parameters or sized keys they come from)
    proc mos_size {p what w wkey l lkey} {
        set wmin [kc $p mos_w_min_um]; set wmax [kc $p mos_w_max_um]
        set lmin [kc $p mos_l_min_um]; set lmax [kc $p mos_l_max_um]
        if {$w < $wmin || $w > $wmax} { fail "$what: W $w um outside the kit range \[$wmin, $wmax\] um ($wkey)" }
        if {$l < $lmin || $l > $lmax} { fail "$what: L $l um outside the kit range \[$lmin, $lmax\] um ($lkey)" }
    }

    proc cap {p} {
        set s [dict get $p ch_unit_um]
        if {$s < [kc $p cap_wl_min_um] || $s > [kc $p cap_wl_max_um]} {
            fail "cap_cmim CHP0..: unit w=l=$s um outside the kit generator range \[[kc $p cap_wl_min_um], [kc $p cap_wl_max_um]\] um (raise ch_units_per_side or lower noise_bits)"
        }
    }

}
