# limits case range_jitter_noise_v_rms_lo_inside (written by tests/limits_gen.tcl): jitter_noise_v_rms at the lo end of its range [0, 0.1]
# expect: not params: parameter 'jitter_noise_v_rms' = * is outside its range*
# seen: ok
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_jitter_noise_v_rms_lo_inside jitter_noise_v_rms 0
}
