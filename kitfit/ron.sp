* kitfit: sg13_lv_nmos W=10u L=0.13u on-resistance vs source level at VG=1.4 V -> switch Ron fit in tcl/kit.tcl
.lib cornerMOSlv.lib mos_tt
Vg g 0 1.4
Vs s 0 0
Vd d s 10m
XM1 d g s 0 sg13_lv_nmos w=10u l=0.13u ng=1
.control
foreach vs 0 0.1 0.2 0.3 0.4 0.5 0.6
alter vs dc = $vs
op
print 0.01/(-vd#branch)*10
end
.endc
.end
