# kitfit/wirecap.tcl (Magic batch, the kit's magicrc): wiring capacitance as Magic extracts it with
# the kit's tech (area, fringe and coupling C, as scripts/pex.sh), for the wire-load estimate of
# the clock and switch-gate lines (layout::wire_load, sizing::driver). kitfit/run.sh fits:
#   lines  L_<layer>_<w>: 100 um on Metal1..Metal4, w 0.4 and 2.0 um, 30 um apart, over the
#          substrate: C/L = w ca + 2 cp per layer
#   pair   PA, PB: two Metal3 lines 0.5 um wide, 0.5 um apart, 100 um: coupling per um
#   gencells as the layout draws them (topc 1 botc 1 conn_gates 1): the gate node of a 2-finger
#          nmos (per finger) and the drain node of 1-finger nmos/pmos (per um of W)
load wirecap
set y 0
foreach layer {metal1 metal2 metal3 metal4} {
    foreach w {0.4 2.0} {
        box values 0 $y 100 [expr {$y + $w}]
        paint $layer
        box values 0 $y 0.1 [expr {$y + $w}]
        label L_${layer}_$w c $layer
        set y [expr {$y + 30}]
    }
}
foreach {n dy} {PA 0 PB 1.0} {
    box values 0 [expr {$y + $dy}] 100 [expr {$y + $dy + 0.5}]
    paint metal3
    box values 0 [expr {$y + $dy}] 0.1 [expr {$y + $dy + 0.5}]
    label $n c metal3
}
set y [expr {$y + 30}]
foreach {name kind w nf x} {MA nmos 2.73 2 0 MB nmos 1.3 1 20 MC pmos 2.6 1 40} {
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$kind $name w $w l 0.13 nf $nf m 1 topc 1 botc 1 conn_gates 1 guard 0 viagate 0 viasrc 100 viadrn 100
    select cell $name; move to $x $y; select clear
}
select top cell
extract style ngspice()
extract do capacitance
extract do coupling
extract do resistance off
extract all
ext2spice lvs
ext2spice format ngspice
ext2spice scale off
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -o wirecap.spice
quit -noprompt
