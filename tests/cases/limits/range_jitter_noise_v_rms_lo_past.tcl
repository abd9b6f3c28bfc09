# limits case range_jitter_noise_v_rms_lo_past (written by tests/limits_gen.tcl): jitter_noise_v_rms below its range [0, 0.1]
# expect: refused params: parameter 'jitter_noise_v_rms' = * is outside its range*
# seen: params: parameter 'jitter_noise_v_rms' = -1e-12 is outside its range [0, 0.1]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_jitter_noise_v_rms_lo_past jitter_noise_v_rms -1e-12
}
