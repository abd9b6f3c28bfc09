* the same with one device terminal (B.t3) joined to nothing: scripts/pex_connect.tcl must fail
.subckt blk A B VDD
XM1 A.t0 G B.t1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM2 B.t2 G B.t3 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
R0 A A.t0 1.5
R1 B B.n0 2.0
R2 B.n0 B.t1 1.0
R3 B.n0 B.t2 1.0
C0 A B.n0 0.1f
.ends
