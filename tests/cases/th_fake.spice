* th_fake: a behavioural stand-in for the track-and-hold block (same pins, same internal node
* names SW SWD EP EN), on which every figure of both bench families has a known answer
* (tests/xcheck_fake.tcl writes the .param lines of each configuration before this file, and
* renames the subckt to the variant's cell). Written by the project; no kit device inside.
*  emitters   EP = INP - vbe + c2p x^2 + c3 x^3, EN = INN - vbe + vos + c2n x^2 + c3 x^3
*             (x = input - cm)
*  gates      SW, SWD = CK, CKDB delayed by tdsw (matched lossless lines: exact copies)
*  tracking   while SW is above VDD/2 (a smooth step over VDD/2 +- 0.6 V, exactly off below: the
*             switch turns off over 26 ps of the 30 ps edge, resolved by the 5 ps steps), a conductance from each emitter to its hold node HP, HN
*             (capacitance ch): gup while the differential error rises, gdn while it falls
*             (tau = ch / g, a known exponential in each direction)
*  pedestal   as SW falls each output steps by p0 + p1 (hold node - (cm - vbe)), scaled by
*             1 - V(SW)/V(VDD)
*  feedthrough gft x input on each output; droop: leakage ilp, iln from the hold nodes
*  supply     idd from VDD, plus the bias current into IBIAS (1 kOhm to VSS)
.subckt th_fake inp inn outp outn ck ckdb ibias vdd vss
Idd vdd vss {idd}
Rbias ibias vss 1k
Bep ep vss V = v(inp) - vbe + c2p*(v(inp)-cm)*(v(inp)-cm) + c3*(v(inp)-cm)*(v(inp)-cm)*(v(inp)-cm)
Ben en vss V = v(inn) - vbe + vos + c2n*(v(inn)-cm)*(v(inn)-cm) + c3*(v(inn)-cm)*(v(inn)-cm)*(v(inn)-cm)
Tsw ck vss swl vss Z0=100 TD={tdsw}
Rswl swl vss 100
Bsw sw vss V = v(swl)
Tswd ckdb vss swdl vss Z0=100 TD={tdsw}
Rswdl swdl vss 100
Bswd swd vss V = v(swdl)
Bs s vss V = min(max((v(sw)-0.5*v(vdd))/1.2+0.5, 0), 1)
Bu u vss V = v(s)*v(s)*(3-2*v(s))
Bg g vss V = (v(ep)-v(en)-v(hp)+v(hn)) > 0 ? gup : gdn
Btp ep hp I = v(u)*v(g)*(v(ep)-v(hp))
Btn en hn I = v(u)*v(g)*(v(en)-v(hn))
Chp hp vss {ch}
Chn hn vss {ch}
Ilp hp vss {ilp}
Iln hn vss {iln}
Bop outp vss V = v(hp) + (p0p + p1p*(v(hp)-cm+vbe))*(1-v(sw)/v(vdd)) + gft*(v(inp)-cm)
Bon outn vss V = v(hn) + (p0n + p1n*(v(hn)-cm+vbe))*(1-v(sw)/v(vdd)) + gft*(v(inn)-cm)
.ends
