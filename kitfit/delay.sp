* kitfit: 50 % delays of the switch-gate drivers -> tcl/kit.tcl drv1_*, drv2_* (t50 = k C / Wn + d0)
* (a) one inverter on the clock pin (driver_tg's MK, ML), Wn = 2 um, wp = 2 wn, L 0.13 um;
* (b) the block's two-inverter chain (stage 1 half of stage 2, as kitfit/edge.sp), stage 2 Wn = 2 um;
* loads 25 fF and 75 fF; input edge 30 ps (the benches' clock); delays from the input's 50 % to the
* output's 50 % at VDD 1.4 V; rise / fall name the output's direction
.lib cornerMOSlv.lib mos_tt
VDD vdd 0 1.4
VIN in 0 pwl(0 0 0.5n 0 0.53n 1.4 2.5n 1.4 2.53n 0)
XK1N o1 in 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XK1P o1 in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
C1 o1 0 25f
XN1 mid in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XP1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XN2 out mid 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XP2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
CL out 0 25f
.control
set num_threads=1
foreach c 25f 75f
alter c1 $c
alter cl $c
tran 0.5p 4.5n
meas tran tinr when v(in)=0.7 rise=1
meas tran tinf when v(in)=0.7 fall=1
meas tran t1f when v(o1)=0.7 fall=1
meas tran t1r when v(o1)=0.7 rise=1
meas tran t2r when v(out)=0.7 rise=1
meas tran t2f when v(out)=0.7 fall=1
let d1f = t1f - tinr
let d1r = t1r - tinf
let d2r = t2r - tinr
let d2f = t2f - tinf
echo "DELAY cl $c one_fall $&d1f one_rise $&d1r chain_rise $&d2r chain_fall $&d2f"
end
.endc
.end
