# kitfit/wirecap.awk: constants for tcl/kit.tcl from wirecap.spice (kitfit/wirecap.tcl)
# every capacitor of a net counts toward its load, whatever its other terminal
/^C/ {
    v = $4; s = 1
    if (v ~ /f$/) { sub(/f$/, "", v) } else if (v ~ /a$/) { sub(/a$/, "", v); s = 1e-3 } else if (v ~ /p$/) { sub(/p$/, "", v); s = 1e3 }
    c[$2] += v * s; c[$3] += v * s
    if (($2 == "PA" && $3 == "PB") || ($2 == "PB" && $3 == "PA")) cc += v * s
}
END {
    split("metal1 metal2 metal3 metal4", ls, " ")
    for (i = 1; i <= 4; i++) {
        l = ls[i]; a = c["L_" l "_0.4"] / 100; b = c["L_" l "_2.0"] / 100
        ca = (b - a) / 1.6; cp = (a - 0.4 * ca) / 2
        printf "%s area %.4f fF/um2 fringe %.4f fF/um (per edge)\n", l, ca, cp
    }
    printf "metal3 pair (0.5 um wide, 0.5 um gap): %.4f fF/um per line in all, of it coupling %.4f fF/um\n", c["PA"] / 100, cc / 100
    printf "gencell nmos 2 fingers 2.73 um: gate node %.4f fF per finger\n", c["MA/G"] / 2
    printf "gencell nmos 1.3 um: drain node %.4f fF/um; pmos 2.6 um: drain node %.4f fF/um\n", c["MB/D"] / 1.3, c["MC/D"] / 2.6
}
