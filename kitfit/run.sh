#!/usr/bin/env bash
# Re-run the kit characterisation decks whose results are the constants in tcl/kit.tcl.
set -eu
here=$(cd "$(dirname "$0")" && pwd)
run=$here/../build/kitfit; mkdir -p "$run"; cp "$here"/*.sp "$run"/
export PDK=ihp-sg13g2
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run"/ && echo 'set num_threads=1' >> "$run/.spiceinit"
cd "$run"
for d in gate_cap ron kp_long; do echo "== $d"; ngspice -b $d.sp 2>&1 | grep -E "=|^[0-9]+\s"; done
# the TG's off-state gate-drain capacitances (tg_cgd_n_f_per_um, tg_cgd_p_f_per_um)
echo "== tg_cov"; ngspice -b tg_cov.sp 2>&1 | grep "^TGCOV"
# driver edges: t = k C / Wn + t0, from two loads at Wn = 2 um (drv_fall_k_ohm_um, drv_fall_t0_s, ...)
echo "== edge"
ngspice -b edge.sp 2>&1 | grep '^EDGE' | awk '{c[NR] = $3 + 0; f[NR] = $5; r[NR] = $7}
    END { for (k = 1; k <= 2; k++) { s = (k == 1 ? "fall" : "rise"); a = (k == 1 ? f[1] : r[1]); b = (k == 1 ? f[2] : r[2])
          kk = (b - a) / 50e-15 * 2; printf "drv_%s_k_ohm_um %.0f drv_%s_t0_s %.3g\n", s, kk, s, a - kk * 25e-15 / 2 } }'
# 50 % delays: t50 = k C / Wn + d0 of one inverter and of the two-inverter chain (drv1_*, drv2_*)
echo "== delay"
ngspice -b delay.sp 2>&1 | grep '^DELAY' | awk '{for (i = 4; i <= NF; i += 2) v[NR, $i] = $(i + 1)}
    END { split("one_fall drv1_fall one_rise drv1_rise chain_fall drv2_fall chain_rise drv2_rise", m, " ")
          for (j = 1; j <= 8; j += 2) { a = v[1, m[j]]; b = v[2, m[j]]; k = (b - a) / 50e-15 * 2
              printf "%s_k_ohm_um %.0f %s_d0_s %.4g\n", m[j + 1], k, m[j + 1], a - k * 25e-15 / 2 } }'
# wiring and gencell capacitance as Magic extracts it (layout::wire_load)
echo "== wirecap"
magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" "$here/wirecap.tcl" </dev/null > wirecap.log 2>&1
awk -f "$here/wirecap.awk" wirecap.spice
