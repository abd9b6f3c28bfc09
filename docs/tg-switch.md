# The transmission-gate switch (fast200_tg, schematic step)

Issue 19, step 1: the switch cell `tcl/cells/switch_tg.tcl`, the four-phase driver
`tcl/cells/driver_tg.tcl`, their hand analysis (in code, printed by `tclsh tcl/ivtrak.tcl gen
fast200_tg` before any bench), the parameter set `variants/fast200_tg.tcl` and the member's schematic
figures at three corners (`datasheets/fast200_tg.md`). The layout, sign-off and extracted columns
stand on the unmet list (`spec/unmet.tsv`: `fast200_tg stage:layout`, `stage:signoff`, `stage:pex`).
Every figure below was measured 2026-12-17 with the kit's models, ngspice 45, the project's decks.
The earlier measurements on fast200_nmos's netlist are in `docs/tg-exploration.md`.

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

The layout's faults are not planted on fast200_tg: they wait for its layout. The list gate excuses
them for a member whose `stage:layout` row stands on the list, and asks for every `spec`-checked
fault. The swb_skew faults apply to transmission-gate members only (`spec/faults.tsv` switch column
`tgate`).

## Not done (next step)

The drawing of switch_tg and driver_tg, then the member's layout, DRC, LVS, the xschem views
against the layout, guard ring, centroid, extraction, extracted benches and cross-check, and its
layout faults. A driver that gives SWB both SW's edge and SW's crossing is still to be designed.
