* kitfit: sg13_lv_nmos W=10u L=0.5u saturation current vs VGS -> KP of the mirror in tcl/kit.tcl
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
Vg g 0 0.6
Vd d 0 0.6
XM1 d g 0 0 sg13_lv_nmos w=10u l=0.5u ng=1
Ib 0 b 0.1u
Vc c 0 1.0
Ve e 0 0
XQ c b e 0 npn13G2 Nx=1
.control
dc vg 0.3 0.8 0.05
print -i(vd)
op
.endc
.end
