* kitfit: gate-to-drain (overlap) capacitance per um of the TG's switches when off, at the hold
* node's level (drain = source = 0.3 V): sg13_lv_nmos, gate 0 V, bulk 0 V; sg13_lv_pmos, gate
* 1.4 V and 0 V (it stays in weak inversion at this source level), bulk 1.4 V. Both W = 10 um,
* L = 0.13 um, ng = 2. Result: cov_n_f_per_um, cov_p_f_per_um in tcl/kit.tcl (tg_*).
.lib cornerMOSlv.lib mos_tt
Vdn dn 0 dc 0.3
Vsn sn 0 dc 0.3
Vgn gn 0 dc 0 ac 1
XMN dn gn sn 0 sg13_lv_nmos w=10u l=0.13u ng=2
Vdp dp 0 dc 0.3
Vsp sp 0 dc 0.3
Vgp gp 0 dc 1.4 ac 1
Vb vb 0 dc 1.4
XMP dp gp sp vb sg13_lv_pmos w=10u l=0.13u ng=2
.control
foreach vg 1.4 0.7 0
alter vgp dc = $vg
ac lin 1 1e6 1e6
let cn = -imag(vdn#branch)/(2*3.14159265*1e6)/10
let cp = -imag(vdp#branch)/(2*3.14159265*1e6)/10
echo "TGCOV vgp $vg cgd_n_f_per_um $&cn cgd_p_f_per_um $&cp"
end
.endc
.end
