* kitfit: switch-gate driver edges -> tcl/kit.tcl drv_fall_*, drv_rise_* (t = k C_load / Wn + t0)
* the block's two-inverter chain (stage 1 half of stage 2, wp = 2 wn, L 0.13 um), stage 2 Wn = 2 um,
* loads 25 fF and 75 fF; input edge 30 ps (the benches' clock); 90-10 % fall and 10-90 % rise at VDD 1.4 V
.lib cornerMOSlv.lib mos_tt
VDD vdd 0 1.4
VIN in 0 pwl(0 0 0.5n 0 0.53n 1.4 2.5n 1.4 2.53n 0)
XN1 mid in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XP1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XN2 out mid 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XP2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
CL out 0 25f
.control
set num_threads=1
foreach c 25f 75f
alter cl $c
tran 1p 4.5n
meas tran r1 when v(out)=0.14 rise=1
meas tran r2 when v(out)=1.26 rise=1
meas tran f1 when v(out)=1.26 fall=1
meas tran f2 when v(out)=0.14 fall=1
let rise = r2 - r1
let fall = f2 - f1
echo "EDGE cl $c fall $&fall rise $&rise"
end
.endc
.end
