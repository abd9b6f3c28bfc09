# The transmission-gate switch (fast200_tg)

Issue 19, step 1: the switch cell `tcl/cells/switch_tg.tcl`, the four-phase driver
`tcl/cells/driver_tg.tcl`, their hand analysis (in code, printed by `tclsh tcl/ivtrak.tcl gen
fast200_tg` before any bench), the parameter set `variants/fast200_tg.tcl` and the member's schematic
figures at three corners. Issue 20, step 2: the two cells' drawing, the member's sign-off,
extraction and extracted figures (section "Layout, sign-off and extraction" below;
`datasheets/fast200_tg.md` has every column). Every figure below was measured 2026-12-17 with the
kit's models, ngspice 45, the project's decks. The sections up to "Planted schematic faults" are
step 1's measurements (Wp 8.56 um, the pmos lines' wiring taken as the nmos lines' twins); the
layout changed the sizing a little (Wp 8.08 um, below). The earlier measurements on fast200_nmos's
netlist are in `docs/tg-exploration.md`.

## The circuit

Per side: an sg13_lv_nmos switch (gate SW) and an sg13_lv_pmos switch (gate SWB, bulk on VDD) in
parallel from the emitter to the hold node, each with its half-width dummy (W2 = W1/2, half the
fingers, D = S = hold node): the nmos dummy on SWD, the pmos dummy on SWDB. The driver cell makes
the four phases from the block's CK and CKDB pins (the XSPICE clock model's phases): SW and SWD
through cells::driver's two-inverter chains (CK -> CKB1 -> SW, CKDB -> CKD1 -> SWD), SWB and SWDB
through one inverter each on the same pins (CK -> MK -> SWB, CKDB -> ML -> SWDB). The pins of the
block are unchanged. fast200_nmos and prec10_nmos generate byte-identical netlists, decks and Magic
scripts (`diff -r` of `tclsh tcl/ivtrak.tcl gen <v>` output of main and of this work: identical).

## Where the lecture's TG paragraph does not apply, and why

The lecture (Sample/Holds, Voltage References, and Translinear Circuits; section "MOS
Sample-and-Holds Basics") gives for a track and hold with a CMOS transmission gate: "same size,
assuming v_i in the middle region between VDD and VSS (same charges), fast and exactly
complementary clock (same off times)". Here:

- **"v_i in the middle region" does not hold.** The followers' emitters sit at 0.104..0.474 V
  (hand, over corners and levels) under a 1.33..1.47 V supply. The input common mode cannot rise
  to bring them to mid-supply: VBC <= 0 caps it near 1.23 V, and the lv MOS VDS limit caps VDD near
  1.43 V (`docs/tg-exploration.md`).
- **"same charges" does not hold.** With its bulk on VDD the lv pmos sees VSG <= 0.47 V against
  |Vtp| of about 0.6 V: it stays in weak inversion. It has no channel charge and carries no current
  (R x W from 1.9e5 to 5.5e10 ohm um over the emitter range, `docs/tg-exploration.md`). The gen
  report prints the TG's Ron per corner over the emitter range: the pmos's 49.9 kohm..5.6 Gohm
  against the nmos's 95..246 ohm, so the TG's Ron is the nmos's to 0.7 %.
- **"same size" is therefore not the rule.** The pmos is sized for charge, not for Ron. Its
  gate-drain overlap (0.344..0.454 fF/um in weak inversion, `kitfit/tg_cov.sp`) couples SWB's rise
  into the hold node. The part of that charge the nmos can still drain depends on when the nmos
  turns off (SW = vi + Vtn, later for a lower input). So the pmos's charge varies with the input
  against the nmos's own residual. Wp is the width at which the hand model's hold-step change
  over the input range is zero.
- **"exactly complementary clock (same off times)"** is what the driver has to give, and from one
  clock pin it cannot give it exactly. An even number of stages (SW) and an odd number (SWB) do not
  arrive together. Either SWB's 50 % crossing leads by about stage 1's delay, or the one-stage line
  is made slow enough to land on SW's crossing, and then its ramp is slower than SW's (below).

## Hand analysis (in code: `cells::switch_tg`, `cells::driver_tg`; printed by `gen`)

**Ron**: nmos by the project's square-law fit (`kitfit/ron.sp`). pmos by the measured R x W of
`docs/tg-exploration.md`, interpolated in log. Both at the corner's supply and the emitter level
+-A. Printed per corner.

**Charges of the four devices** at the typical level (lecture terms):

| device | channel | overlap |
|---|---|---|
| nmos Wn 5.46 um | 4.75 fC | 3.72 fC |
| nmos dummy | 2.38 fC | 3.72 fC |
| pmos Wp 8.56 um | 0 (weak inversion) | 4.78 fC |
| pmos dummy | 0 | 4.78 fC |

**Hold-step model.** The lecture's model splits the channel charge half to each side and takes the
overlap over the gate swing. Its own premise fails here: the switch and follower drain the hold
node with tau = (Ron + 1/gm) C_H, about 114 ps at tt, longer than the 56 ps gate ramp. Charges
coupled during the edge are therefore not resupplied while the switch is on. The model integrates
the hold node in time per side (0.1 ps steps), with linear gate ramps, the nmos in triode, half of
its channel to the hold side, the four overlaps (off-state Cgd from `kitfit/tg_cov.sp`), and the
dummies taking their charge from C_H. It gives the hold step per level, its change, the change
without the pmos, Wp (the zero of the change at tt), and the skew budget. The skew budget is the
pair of skews at which the predicted change reaches the limit (0.5 mV) at the worst corner.

**Skew, designed and predicted.** MK and ML are sized so that SWB's and SWDB's 50 % crossings fall
on SW's and SWD's. This uses the kit's 50 % delay laws t50 = k C / Wn + d0, one law for one
inverter on the clock pin and one for the block's two-inverter chain (`kitfit/delay.sp`, constants
drv1_*, drv2_* in `tcl/kit.tcl`). The pmos lines then ramp slower: predicted SWB edge 132.8 ps
against SW's 44.9 ps. MK, ML and Wp depend on each other (load and ramp), so they are iterated
until Wp moves by less than 1 %.

The first form of the driver was MK sized for the same 45 ps edge as SW. The skew law predicted
38.6 ps and the netlist measured SWB 40.4 ps early at tt, far outside the budget. Its hold-step
change was 1.34 mV at tt (limit 0.5 mV; Wn 8.20 um).

## Wn and Wp, and what the TG bought

`tg_wn_scale` sets Wn as a multiple of the Ron budget's width. A wider nmos would buy SFDR, but
only if the pmos takes the extra charge's change back. With the aligned driver it does not.
Measured at tg_wn_scale 1.5 (Wn 8.20 um), tt, on copies of the netlist with the pmos pair at
other widths:

| Wp (pmos dummy Wp/2) | change tt |
|---|---|
| 0 | 715 uV |
| 14.8 um (the model's) | 711 uV |
| 44.5 um | 603 uV |

At ff_cold the change was 758 uV (limit 500 uV). The slow SWB ramp spreads the pmos's charge over
130 ps, and the nmos's off instant over the input range (about 8 ps) sees little of its slope. The
hand model did not predict this: it gave Wp 1.81 Wn and a change of 27 uV. So fast200_tg keeps Wn
at the Ron budget's width (`tg_wn_scale` 1.0).

A try outside the product, on netlist copies: SWB through three stages (CK -> MI1 -> CKB1 -> E2 ->
MK, MK as strong as MI2). At Wp 1.57 Wn it measured a change of 366 / 298 / 247 uV (tt / ss_hot /
ff_cold), with SWB 22 / 33 / 16 ps late and SW's fall slowed to 50 ps at tt. At Wp 2.2 Wn it
measured 358 / 299 / 229 uV. A fast, aligned complement is the next step's driver question.

## Schematic figures (worst margin per binding row, schematic columns at tt, ss_hot, ff_cold)

| row | fast200_nmos (sch) | fast200_tg (sch) |
|---|---|---|
| offset_sigma | 1.366 mV, +32 % | 1.292 mV, +35 % |
| hold_step | 214.0 uV, +79 % | 209.4 uV, +79 % |
| hold_step_change | 428.0 uV, +14 % | 418.8 uV (ff_cold), +16 % |
| sfdr | 53.5 dB, +3.5 dB | 54.4 dB, +4.4 dB |
| settling | 1.813 ns, +27 % | 1.824 ns, +27 % |
| supply_current | 1.200 mA, +76 % | 1.214 mA, +76 % |
| hbt_vce | 1.362 V, +15 % | 1.360 V, +15 % |
| hbt_vcb | 520 mV, +68 % | 520 mV, +68 % |

fast200_nmos's figures are its schematic columns from the same code and benches, measured in the
same `tests/run.sh` run (2026-12-17, green). The TG moves the hold-step change per corner from
428 / 329 / 379 uV to 397 / 248 / 419 uV: better at tt and ss_hot, worse at ff_cold, and no margin
bought on the binding row. SFDR at ss_hot moves from 53.5
to 54.4 dB.

## Predicted against simulated (fast200_tg, schematic)

| figure | corner | predicted (hand model) | simulated |
|---|---|---|---|
| hold step (largest differential) | tt / ss_hot / ff_cold | 25.3 / 122.2 / 60.4 uV | 198.3 / 124.1 / 209.4 uV |
| hold-step change | tt / ss_hot / ff_cold | 50.5 / 244.4 / 120.8 uV | 396.6 / 248.2 / 418.8 uV |
| change without the pmos | tt / ss_hot / ff_cold | 464 / 280 / 639 uV | (fast200_nmos: 428 / 329 / 379 uV) |
| single-ended step | worst | 560 uV | 602.7 uV |
| SW/SWB skew (SWB - SW, 50 %) | tt / ss_hot / ff_cold | -1.3 ps (one value) | +1.7..1.8 / +1.8..1.9 / -0.5 ps |
| SWD/SWDB skew (SWDB - SWD) | all | +0.8 ps | +12.7 / +22.7 / +8.5 ps |
| skew budget (lead / lag) | worst corner | -22.2 ps / +42.2 ps | fault copies: -32.0 ps fails, -8.4 ps passes |

The skew law works for SWB. At the one-stage design it was within 1.8 ps, and here within 3.2 ps.
It misses SWDB's fall by 8-22 ps (ML's drv1_fall law against SWD's chain law). The cause is not
found yet. The dummies switch after the hold has begun (dummy_delay_s), and no row holds that skew. The hold-step model gets the nmos-only change within -15..+69 % (against fast200_nmos) and the pmos's
effect wrong: it predicts most of the change cancelled, while the simulated TG leaves 93 % of
fast200_nmos's change at tt.

## Planted schematic faults (`tests/faults.sh fast200_tg`)

| fault | damage (copy of the SPICE netlist) | hold decks | verdict |
|---|---|---|---|
| swb_skew_past | MKN/MKP x 2.42: SWB to lead by 1.5 x the budget's lead (33.2 ps) | SWB measured 32.0 / 43.4 / 24.3 ps early; change 463 / 232 / 544 uV | hold_step_change FAIL: caught |
| swb_skew_inside | MKN/MKP x 1.22: SWB to lead by 0.5 x the budget's lead (11.1 ps) | SWB measured 8.4 / 11.7 / 7.7 ps early; change 398 / 237 / 432 uV | passes, as it must |
| sch_missize | MSWP, MSWN at W/4 | settling decks | settling FAIL: caught |
| twin_spice | undamaged copy | settling decks | passes |

The swb_skew faults apply to transmission-gate members only (`spec/faults.tsv` switch column
`tgate`). The layout's faults came with the layout (below).

## Layout, sign-off and extraction (issue 20)

**Floorplan.** fast200_nmos's block with two additions (`layout::plan` takes the switch cell's
columns and lines from its footprint, so the nmos members draw byte for byte as before):

- Per side, outward of the nmos switch and its dummy (`cells::switch_tg::draw`): the pmos switch MSB
  at the nmos switch's centre (its OUT strips reach the OUT strap at y_mid, its E strips the E
  strap below), then the pmos dummy MDB centred on the OUT strap, both straps continued over them.
  One NWell covers both, 0.3 um beyond their gencells' boxes, 1.0 um from the nmos switch; its n+
  tap runs above the two devices and is strapped to the VDD line at the HBT collectors by Metal4
  through the gap between the two pmos. The block's p+ guard ring surrounds it as every device.
- Four gate lines under the cap array, Metal3, 1 um apart, from the top SWD, SW, SWDB, SWB, all
  four out to the outermost column on both sides (matched length; each loaded by its own gates and
  stubs). The clock lines' load for the drivers' sizing is estimated from the drawing itself, each
  line on its own net (`layout::wire_load`), where step 1 took the pmos lines as the nmos lines'
  twins: SW's estimated load is now 28.9 fF (23.7 fF at step 1), SWB's wiring its own.
- The driver column (`cells::driver_tg::draw`): cells::driver's chains I and J, and the one-stage MK
  (CK -> SWB) beside chain I, ML (CKDB -> SWDB) beside chain J, each on the column's shared taps and
  NWell; the input by Metal3 at the pad row to the chain's clock pad, the output by Metal4 up to its
  line.

Block: 82.38 x 71.45 um (fast200_nmos 77.52 x 70.10 um).

**Sizing with the drawing.** MK, ML, the pmos width and the floorplan depend on each other (MK's
edge is the pmos gates' ramp in the hand model that sets Wp, the pmos gates and the line MK drives
are MK's load, and the pmos columns set the lines' length). A plain iteration cycled by 2-5 %
(MK's 0.05 um widths make the model's Wp a step function), so `driver_tg::fixed_wp` brackets the
fixed point by the plain iteration and bisects it to 0.5 %; chains I and J are sized again on the
floorplan of each new Wp until every width repeats. Result: Wp 8.08 um (4 fingers, the model's Wp
there 8.03 um), MK Wn 0.65 um, ML 0.55 um, chain I stage 2 2.60 um. `gen` takes 42 s (19.6 s at
step 1).

**Sign-off** (`make VARIANT=fast200_tg`, all stages): DRC 0 on the kit's full deck (main and
maximal), LVS with pins, port order, sizes and fingers (25 MOS), the xschem views against the
CDL and the layout, the guard ring (outer ring and an HBT-only ring around each npn), the common
centroid (offset 0), the RC extraction with the .op against the schematic, the devices-only
extraction within 10 uV / 1 % of the schematic, the cross-check on the schematic and the
extracted netlist (455 pairs at tt and ss_hot, none outside its tolerance), Monte Carlo on both.

**Two extraction faults found on the way, mended in the flow** (both invisible to LVS):

1. The hierarchical C extraction named the upper hold-cap row's bottom plates `CHP1/C2` instead of
   VSS (its merge lines name a pmos gencell node that the gencell's own extraction does not have);
   `scripts/pex.sh` now extracts C, as it did RC, on a flattened copy. fast200_nmos's extracted
   netlists came out byte-identical.
2. `scripts/pex_merge.tcl`, joining Magic's fingers into the schematic's device, renamed the
   two-finger pmos dummy's source piece to its drain piece in the wiring and left the device on the
   old name: MDBN hung on one strip. The extracted hold step of the N side was 3.3 mV larger than
   the P side's at every level and corner (a differential hold step of -3.4 mV, and a droop of
   -39 kV/s at ss_hot the cross-check did not reproduce). The merge now writes each device on the
   nodes its joins end at, and `scripts/pex_connect.tcl` fails the extraction when any net of the
   RC netlist is in more than one piece (tested on `tests/cases/pex_split.spice` and
   `pex_joined.spice`). The C netlists and fast200_nmos's RC netlist merge byte-identically.

**Extracted figures** (worst over tt, ss_hot, ff_cold; margin to the limit):

| row | fast200_tg sch | fast200_tg pex | fast200_nmos sch | fast200_nmos pex |
|---|---|---|---|---|
| offset_sigma | 1.292 mV, +35 % | 1.158 mV, +42 % | 1.366 mV, +32 % | 1.212 mV, +39 % |
| hold_step | 209.4 uV, +79 % | 226.3 uV, +77 % | 214.0 uV, +79 % | 317.8 uV, +68 % |
| hold_step_change | 418.8 uV, +16 % | 346.5 uV, +31 % | 428.0 uV, +14 % | 343.1 uV, +31 % |
| sfdr | 54.3 dB, +4.3 dB | 54.8 dB, +4.8 dB | 53.5 dB, +3.5 dB | 53.9 dB, +3.9 dB |
| settling | 1.822 ns, +27 % | 1.922 ns, +23 % | 1.813 ns, +27 % | 1.912 ns, +24 % |
| supply_current | 1.220 mA, +76 % | 1.224 mA, +76 % | 1.200 mA, +76 % | 1.203 mA, +76 % |
| hbt_vce | 1.360 V, +15 % | 1.360 V, +15 % | 1.362 V, +15 % | 1.362 V, +15 % |
| hbt_vcb | 520 mV, +68 % | 520 mV, +68 % | 520 mV, +68 % | 520 mV, +68 % |

Stretch rows after extraction: hold_step_se 825 uV (fast200_nmos 1.16 mV, a miss); feedthrough
-42.0 dB at ff_cold, a miss against -60 dB (fast200_nmos -49.9 dB). The C extraction couples EP to
OUTP by 5.17 fF where fast200_nmos has 2.0 fF: the pmos switch and dummy bring 3.2 fF more of
input-to-hold-node coupling (their interleaved E and OUT strips and the straps over them). It stands
on the unmet list with its figure.

**SW/SWB skew after extraction** (SWB's 50 % rise minus SW's 50 % fall at the hold start, over the
five hold decks of each corner; budget from the hand model: the skews at which the predicted change
reaches 500 uV at the worst corner):

| corner | sch | pex | budget |
|---|---|---|---|
| tt | +0.50 .. +0.58 ps | +5.03 .. +5.11 ps | -26.0 .. +41.0 ps |
| ss_hot | +0.03 .. +0.11 ps | +8.75 .. +8.84 ps | -26.0 .. +41.0 ps |
| ff_cold | -1.35 .. -1.30 ps | +1.80 .. +1.87 ps | -26.0 .. +41.0 ps |

Predicted (the delay laws, the drawing's loads): -2.09 ps. After extraction SWB crosses 1.8 to
8.8 ps after SW, at least 32 ps inside the lag side of the budget; the schematic's skew was within
1.4 ps. SWDB - SWD (no row holds it; the dummies switch after the hold has begun): +8.9, +10.1,
+9.7 ps after extraction at tt, ss_hot, ff_cold (schematic +8.7, +16.3, +5.8 ps).

**Layout faults** (`tests/faults.sh fast200_tg`: every layout fault of fast200_nmos, and four of
the TG's own, `spec/faults.tsv` switch `tgate`):

| fault | damage (a copy) | check | caught by |
|---|---|---|---|
| pmos_nodummy | MDBP's gencell removed from the Magic script | LVS | device DBP missing |
| pmos_finger_cut | MSBP drawn with 3 fingers (same finger width) | LVS | MSBP W 6.06 against 8.08 um |
| nwell_tap | the P side's NWell tap not drawn (source edit) | LVS | MDBP, MSBP bulk not on VDD (mismatch) |
| nwell_tap_drc | the same damage | DRC | LU.a, 2 violations (no NWell tie within 20 um) |

So the missing tap is caught by both: LVS (the pmos bulk floats) and the kit's maximal DRC deck
(latch-up rule LU.a). All 33 faults are caught on fast200_tg and its 5 undamaged twins pass.

## Not done (next step)

A driver that gives SWB both SW's edge and SW's crossing is still to be designed; with the
one-stage complement the pmos's charge does not cancel (above), and the TG buys 2 % of margin on
the hold-step change over fast200_nmos. The feedthrough stretch row (above) is not yet reduced.
