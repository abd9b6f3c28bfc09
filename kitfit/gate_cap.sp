* kitfit: sg13_lv_nmos gate capacitance (on/off) -> Cox and overlap per um for tcl/kit.tcl
.lib cornerMOSlv.lib mos_tt
Vg g 0 dc 0 ac 1
Vg2 g2 0 dc 0 ac 1
XM1 0 g 0 0 sg13_lv_nmos w=10u l=1u ng=1
XM2 0 g2 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
.control
foreach vg 1.4 1.0 0
alter vg dc = $vg
alter vg2 dc = $vg
ac lin 1 1e6 1e6
print imag(vg#branch)/(2*3.14159*1e6) imag(vg2#branch)/(2*3.14159*1e6)
end
.endc
.end
