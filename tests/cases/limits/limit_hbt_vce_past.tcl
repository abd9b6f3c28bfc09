# limits case limit_hbt_vce_past (written by tests/limits_gen.tcl): HBT VCE against BVCEO (1.6 V), the input common mode lowered at VDD 1.64 V: just past
# expect: refused limits: npn13G2 * VCE up to *exceeds the breakdown limit*
# seen: limits: npn13G2 QP0..QP7/QN0..QN7: VCE up to 1.600000986 V (VDD 1.64 V - emitter 0.0399990139 V) exceeds the breakdown limit 1.6 V (BVCEO)
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name limit_hbt_vce_past vdd_v 1.64 vdd_tol_frac 0 vin_cm_v 0.985870930718
}
