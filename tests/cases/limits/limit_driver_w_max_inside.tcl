# limits case limit_driver_w_max_inside (written by tests/limits_gen.tcl): driver W above the kit's 10 um (a fast designed edge on the precision member's long clock lines): just inside
# expect: not limits: driver MI\*/MJ\*: W * above the kit maximum*
# seen: ok
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name limit_driver_w_max_inside ch_units_per_side 8 noise_bits 12 fclk_hz 10000000 sw_gate_edge_s 4.2872903122e-11
}
