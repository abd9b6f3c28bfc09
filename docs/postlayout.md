# Post-layout figures a designer can trust (fast200_nmos, measured 2026-12-17)

The schematic and the extracted netlist must describe every device alike, so that the two columns
of the datasheet differ by real parasitics only; the layout must deliver the gate edges the sizing
chose; the hold step's tracked value must be taken before the clock disturbs the output; the hold
capacitors must share one centroid. What was found and what the flow does about each.

## 1. One device description (`scripts/pex_merge.tcl`, `make devsim`)

Magic writes every finger of a multi-finger MOS as its own `ng=1` device. The kit's model does not
treat two `ng=1` devices as one `ng=2` device: its outer gate fringe is `cfrw = 2e-16/ng`
(`sg13g2_moslv_parm.lib`), so the gate-to-hold-node capacitance differs (2.67 fF vs 3.21 fF). Magic
also shares junction areas out by rules of its own: the dummy (D = S = hold node) loses its second
strip (0.928 um2 of 1.856 um2), and the hierarchical C extraction puts a whole net's diffusion on one
device (359.8 um2, the p+ ring's, as the drain of a mirror dummy).

Route: after extraction every schematic device takes its fingers back. Extracted devices are grouped
by model, L, finger W, gate, bulk and the {drain, source} pair of nets (an RC piece `OUTP.t3` is a
piece of `OUTP`); each schematic device with the same key takes `ng` of them (one npn13G2 or
cap_cmim unit each); the merged device is written with the schematic's name and parameters
(`w l ng m` and the `as ad ps pd` of `netlist::diffusion`, which are the kit's own formulas for its
generator's geometry: z1 = 0.34 um outer strip, z2 = 0.38 um inner strip, each strip's whole
perimeter with its net) on the nodes of its first finger; the other fingers' terminal pieces are
renamed to the first finger's in the R/C elements (the kit's `ng` model joins its fingers at one node
per terminal; 59 pieces, 18 R/C elements left between one node and itself dropped). Every extracted
device must be taken and the totals must agree (W sum, L, finger count, cap w/l), else the stage
fails naming the device. `pex/<file>.merge.txt` lists, per device, the schematic's junction area and
perimeter beside Magic's: equal within 0.001 um2 on every device with D != S, half on the two
D = S devices (dummy, mirror end dummies), as above. (A first version tied the pieces with 1 mOhm
resistors; one extracted operating point then failed to converge, at ff_cold.)

The schematic's diffusion was corrected on the way: the inner strip's perimeter is its whole one
(kit formula `pd = (w/ng + z2) ng`), and the reference diode's drain is on the even strips, as drawn.

Check (`make devsim`, CI stage `devsim`): the devices-only extraction (the merged C netlist without
its capacitors: no R, no C) runs the schematic's hold and settle decks at tt (bench mode `dev`,
the schematic's bench-side wire load included) and every figure is held to the schematic's within
10 uV (volts) or 1 % (others) by `spec::devcheck`. Measured: all 61 figures identical (difference 0).
The same decks with Magic's own device lines (its C netlist without capacitors): single-ended hold
step -0.385 mV against +0.698 mV at -FS (a 1.08 mV difference), differential step at zero input
+55 uV against 0, settling +0.5 %: the check would fail on 10 of the hold figures.

## 2. extresist counts coupling capacitance twice (`scripts/pex_coupling.tcl`)

Magic's `extresist` adds every coupling capacitor of a net it processes to the net's substrate
capacitance (resis/ResReadExt.c: "Coupling capacitors are added twice, moving the capacitance to the
substrate"; magic issue #550), and `ext2spice` still writes the coupling capacitors. On
`th_fast200_nmos`, for every net extresist touched, the RC netlist's ground capacitance exceeded the
extraction's node capacitance by exactly the net's coupling (to 1 aF):

| net | .ext node C | RC ground C | coupling | excess |
|---|---|---|---|---|
| SW | 6997 aF | 13831 aF | 6833 aF | 6834 aF |
| SWD | 6593 | 13105 | 6511 | 6512 |
| OUTP | 14378 | 22000 | 7622 | 7622 |
| IBIAS | 22652 | 30829 | 8176 | 8177 |
| EP (not split) | 21601 | 21601 | 10657 | 0 |

`pex.sh` now brings each net's ground capacitance back to the `.ext` node value (the excess comes
off the net's plain-named piece, where extresist leaves the remainder) and fails if an excess is
ever larger than the net's coupling. `pex/coupling.txt` has the table for every build. This, not
the wire alone, was most of the "38 fF" gate-line load seen before: SW carries 15.0 fF of wiring and
gencell capacitance after the correction.

## 3. Gate lines sized for the drawn load (`sizing::driver`, `layout::wire_load`)

The layout generator records every rectangle it draws on a clock net (`layout::on_net`); the sizing
draws the block in memory and estimates each line's capacitance from them: area x area C + perimeter
x fringe C per layer, and for two facing Metal3 lines at the layout's 0.5 um gap (SW and SWD under
the cap array) the pair's capacitance per um in place of the lone line's; plus the gencells' own
parasitics (0.40 fF per gate finger; 0.52/0.43 fF per um of nmos/pmos drain). The constants are
Magic's extraction of test structures with the kit's tech (`kitfit/wirecap.tcl`, `make kitfit`).
The gate load of a switch is its overlap capacitance plus its channel charge released inside the
90-10 % window, Cox W L (0.9 VDD - Vs - Vt) / 0.8 VDD (the full Cox W L overstated it twofold: the
first sizing gave 35 ps edges for 45 designed). The driver's 90-10 % edge is t = k C / Wn + t0
(`kitfit/edge.sp`: the block's two-stage chain, fall k = 2218 ohm um, t0 = 14.0 ps; rise 2685 ohm um,
13.8 ps), t0 scaled by the first stage's load. SW is sized for its fall, SWD for its rise (both at
the hold start), each with its own driver; the floorplan depends on the driver sizes, so the sizing
iterates until they repeat (two rounds). The estimated parasitic load stands in the schematic and
devices-only benches as bench-side capacitors on the DUT's internal nodes (`bench::par_text`),
never in the block's netlist or CDL.

| net | estimated (wiring + gencells) | extracted (all C on the net) |
|---|---|---|
| SW | 13.5 fF | 15.0 fF |
| SWD | 12.0 fF | 13.9 fF |
| CKB1 | 3.56 fF | 3.53 fF |
| CKD1 | 3.33 fF | 3.27 fF |

Switch-gate (SW) fall time, 90-10 %, designed 45 ps (design checks `gate_fall_max`, `gate_fall_min`, judged at tt):

| | predicted | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| schematic | 44.9 ps | 43.9 ps | 60.6 ps | 34.3 ps |
| extracted | | 46.2 ps | 63.9 ps | 36.4 ps |

The extracted edge is within 3 % of the designed one at tt. The driver's speed moves 1.42x / 0.79x
at ss_hot / ff_cold (same in the kit chain alone), so no sizing holds the edge within 25 % at every
corner; the stretch row shows ss_hot past its 1.25 x limit. (Before: 45 ps designed on the gates
alone, 88 ps at tt and 128 ps at ss_hot after extraction.)

## 4. The hold step's tracked value

The hold deck now finds the switch gate's own fall (SW through 90 % of the supply, the first
crossing after CK falls) and takes the tracked output 150 ps before it; the held output 1.5 ns
after it. 150 ps covers the driver delay (SW's 90 % crossing is 47 ps after CK's 50 % at tt, up to
65 ps at ss_hot) and the 30 ps CK edge: the reference lands 85-114 ps before CK's 50 % point.
Measured (tt, +FS, output minus its value 1.5 ns before CK falls): schematic +10 uV flat from 300 to
50 ps before SW's crossing, -14 uV at 20 ps before; extracted +10 uV flat to 100 ps before, -12 uV at
50 ps before, -16 uV already at CK's 50 % point (the old reference). `track_drift_v` (the reference
against the output 1 ns earlier) is recorded in every hold deck: below 1 uV at tt and ff_cold,
10 uV at ss_hot (the HBTs' thermal tail).

## 5. Left as found

After extraction the differential hold step at zero input is -147 uV at tt (0 in the schematic):
a P/N asymmetry of the layout. Part of it is the clock lines' coupling to the outputs: SW couples
0.275 fF to OUTP and 0.254 fF to OUTN, SWD 0.295 / 0.317 fF (each difference x 1.4 V / 650 fF,
about -45 uV apiece); SW's Metal4 trunk rises from its driver on the P side under a P unit, SWD's
under an N unit. A mirrored OUTN column (added) took it from -123 uV to -110 uV with the old
reference. It passes every row (largest |step| 318 uV of 1 mV, change over the range 342 uV of
500 uV) and adds to the Monte Carlo mean; symmetric trunks (both lines fed from the centre) are the
candidate fix.
