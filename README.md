# ivtrak

A Tcl generator for a family of differential track-and-hold (T/H) front ends on IHP SG13G2:
one parameter set in, everything out. From a plain Tcl dict (`variants/<name>.tcl`) it sizes the
block from the lecture's equations (`../shared/refs`, "Sample/Holds ..."), prints the hand-computed
hold step, and writes the SPICE and CDL netlists, the ngspice benches (three corners, schematic and
extracted) and the Magic Tcl layout; the flow then signs the layout off (KLayout DRC full deck,
KLayout LVS with device sizes, guard-ring check, common-centroid check of the hold caps), extracts
it, runs the benches again and holds every measured figure against the specification table.

## Two commands

On a machine of the `chip` kind (tools and the kit are installed; nothing is downloaded):

```sh
make            # main job, default variant fast200_nmos: generate, simulate, lay out, sign off,
                # extract, simulate again, write datasheets/fast200_nmos.md
make test       # the tests CI runs (.ci/run calls this): unit tests, the whole flow, the
                # cross-check, planted faults and planted measurement slips
```

`.ci/run` (and so `make test`) took 5.7-6.3 min (340-376 s, four runs) on 2 cores (`taskset -c
0,1`, 2026-12-17, clean clones of ca65011..4797229 of the flow-speed work; before it: 46.6 min)
and 3.6 min on 4 (dfcb174); `docs/speed.md` gives where the time goes, what each speed-up cost in
accuracy and the floor on 2 cores. The CI time of the present main is in the closing notes of its
issues. Per-deck wall times are written to `build/<v>/benches/<mode>/deck_times.tsv`; each
simulation run prints one line when it ends. `PDK_ROOT` defaults to `/opt/pdk`; the Makefile sets `PDK=ihp-sg13g2` itself (the shell's default
kit on these machines is sky130A). `PYTHON_EXE` must be the Python with the `klayout` module.

## Stages (Makefile targets; each writes files the next reads, all under `build/<variant>/`)

| target | does | writes |
|---|---|---|
| `netlist` | `tclsh tcl/ivtrak.tcl gen V`: size, print the hand hold step, write everything generated | `sizing.txt`, `sizing.dict`, `netlist/th_V.{spice,nom.spice,cdl}`, `xschem/th_V.{sym,sch}`, `benches/{sch,pex}/*.sp`, `layout/th_V.tcl` |
| `sim` (with `xsim`) | every schematic deck of both families (primary and cross-check) in one pool, one ngspice thread each, the longest first over `IVTRAK_JOBS` (default `nproc`) workers (`scripts/stage_sims.sh V sch xsch`), each run in its own folder `runs/<mode>/<deck>/` (`scripts/run_deck.sh`: the deck, its `.spiceinit` copy, its outputs and log; one line per finished run: n of N, deck, time points, seconds), then gathered and judged (`scripts/sim.sh`: a failing run keeps no result); `tests/run.sh` runs it beside the layout stages | `results/{sch,xsch}/*.txt` |
| `layout` | Magic builds the block (`scripts/layout.sh`) | `layout/th_V.gds`, `th_V.png` |
| `drc` | kit `run_drc.py`, main + maximal deck, no density (a block, not a finished tile), with no concurrency (`--mp 1`, KLayout `threads(0)`: `docs/drc-stability.md`) and no time limit | `signoff/drc/` |
| `lvs` | kit `run_lvs.py --run_mode=deep` against the generated CDL (W, L, ng, Nx, cap w/l) | `signoff/lvs/` |
| `xschem` | `scripts/xschem.sh`: xschem netlists `th_V.sch` in batch, LVS mode; the netlist is held to the CDL device by device (`scripts/xschem_cmp.tcl`) and the layout passes the project's LVS against it (`scripts/xschem_lvs.sh`); xschem's simulation netlist in the hold deck at tt at full scale against the generated SPICE (hold steps within 1 uV, supply current within 0.1 %); the schematic's picture | `xschem_run/{views,sim,bench,picture}/`, `xschem_run/bench.txt` |
| `guardring` | KLayout Python: closed contacted p+ ring with Metal1 around every device | `signoff/guardring.txt` |
| `centroid` | KLayout Python: hold-cap units assigned to OUTP/OUTN by connectivity; equal count and size, one centroid (0.01 um), P/N alternate along rows and columns | `signoff/centroid.txt` |
| `pex` | Magic extraction (RC and C with coupling, each on a flattened copy); extresist's double-counted coupling taken back off the ground C (`scripts/pex_coupling.tcl`); Magic's finger devices merged back into the schematic's devices (`scripts/pex_merge.tcl`); a devices-only netlist; the nominal forms of both (`scripts/nominal.tcl`); every net of the RC netlist in one piece (`scripts/pex_connect.tcl`: no device terminal joined to nothing); RC or the stage fails naming why (no C-only fallback) | `pex/th_V.pex{,_dev}.spice`, `pex/th_V.pex{,_dev}.nom.spice` |
| `postsim` (with `xpostsim`) | the same decks of both families on the extracted netlist, the devices-only decks and the planted faults in one pool, the longest first (`scripts/stage_sims.sh V pex xpex dev faults`) | `results/{pex,xpex,dev}/*.txt`, `faults/*/result` |
| `devsim` | the devices-only extraction in the schematic's hold and settle decks at tt, every figure within 10 uV / 1 % of the schematic's (`spec::devcheck`) | (a check) |
| `xcheck` | `tcl/xmeas.tcl` measures the waveforms, `tcl/xcheck.tcl` holds every primary figure to them (10 %, or a floor near zero) | `xcheck.txt` (every pair), `xcheck.md` (largest disagreement per figure) |
| `datasheet` | `tcl/spec.tcl`: every figure at every corner against `spec/spec.tsv`, the unmet list and the release checked; `tcl/plot.tcl` draws the plots (gnuplot) | `datasheets/V.md`, `datasheets/V_*.png` |

Other targets: `make faults` (planted faults on copies, `tests/faults.sh`), `make xfaults` (the xschem
views' planted copies, `tests/xschem_faults.sh`, see below), `make mccheck` (the Monte Carlo bench's own
checks: mismatch active on sch and pex, same seed byte-identical), `make mutants` (planted
measurement slips, each caught by the cross-check or the spec gate's row tests), `make unit` (unit
tests, the spec gate row by row, both measurement paths on a behavioural block), `make deps` (installs
Debian's gnuplot-nox and librsvg2-bin if missing; the datasheet and xschem stages call it), `make kitfit` (re-runs the decks
whose results are the device constants in `tcl/kit.tcl`), `make clean`.

## Source map

- `variants/*.tcl` parameter sets (plain dicts, every number with its unit in the key).
- `tcl/` one namespace per stage: `params` (load, ranges), `kit` (known kits, `nokit:`, constants,
  corners), `sizing` (the shared physics of the hand sizing), `limits` (device limits, HBT
  breakdown), `netlist` (the one device list behind SPICE, CDL and layout; the pin table),
  `xschem` (the symbol and schematic from that list, and the netlist comparison), `layout` (the drawing
  engines, the ruleset and the top floorplan), `bench`, `dsp` (DFT, SFDR and spur order, sigma and
  its chi-square interval), `plot` (the datasheet's PNGs), `spec`; the cross-check: `xbench` (its
  decks), `xmeas` (its measurement), `xcheck` (the comparison); `ivtrak.tcl` is the command.
- `tcl/cells/` the sub-cells, one file each with the same procs (`params size predict check pins
  devices roles footprint draw`, `tcl/cells.tcl`): `ef_array` (the emitter followers of a side),
  `mirror` (tails, reference, end dummies), `switch_nmos` (switch and half-width dummy),
  `switch_tg` (the transmission gate, its two dummies and the hand model of its hold step; drawn
  as switch_nmos's pair with the pmos pair outward in one NWell, its tap on VDD), `hold_caps` (the
  common-centroid cap array), `driver` (the switch-gate chains), `driver_tg` (driver's chains and
  the two one-stage complements beside them). `tcl/block.tcl`
  composes them into the block (instances in netlist order, each cell's terminals mapped to the
  block's nets; the variant's `switch_kind` picks the switch cell, and `driver_<kind>` when there is one) and runs the sizing pipeline;
  the benches take the nodes they probe from the cells' roles.
- `scripts/` tool drivers (bash, Magic Tcl, KLayout Python); `docs/layout-signoff.md` describes them
  and the kit bugs they work around.
- `spec/` the specification (`README.md`, the table `spec.tsv`, the family `family.tsv`, the faults
  `faults.tsv`) and the unmet list `unmet.tsv`.
- `tests/` unit tests (`unit.tcl`), the spec gate row by row (`gate.tcl`, with every extreme
  in both orders and one item past its limit among many), the frozen limits (`spec_frozen.tcl`),
  the generator's refusals at their limits (`limits.tcl` on `cases/limits/`, written by
  `limits_gen.tcl`), the primary benches' own lines on stand-in blocks (`bench_meas.tcl`), every
  min/max swapped one at a time (`minmax_swaps.sh`), a failing deck keeping no result
  (`sim_fail.sh`), the planted faults (`faults.sh`, one damage file each in `faults/`), both measurement paths
  on a behavioural block with known answers (`xcheck_fake.tcl`), the xschem views' planted copies
  (`xschem_faults.sh`, one damage file each in `xfaults/`), the planted measurement slips
  (`mutants.tcl`), the Monte Carlo checks (`mc_checks.tcl`), the extraction's RC-or-fail test (`pex_rc.sh`), a
  planted KLayout crash in the DRC (`drc_crash.sh`), the cross-check cache's reuse on content
  (`xmeas_cache.tcl`), the DRC repeat record (`drc_repeat.sh`, not
  in CI), the test runner (`run.sh`);
  `tests/cases/` inputs the project wrote (parameter sets to be refused, the behavioural block
  `th_fake.spice`, recorded attempts for the release gate's test); `tests/fixtures/` is for files taken from elsewhere (none yet).
- `kitfit/` the characterisation decks behind `tcl/kit.tcl`.

## The family built so far

- `fast200_nmos`: the 200 MS/s front end (below).
- `prec10_nmos`: the precision member, a 12-bit converter's front end at 10 MS/s: the same cells,
  a parameter set of its own (`variants/prec10_nmos.tcl`): 10.4 pF per side (8 cap_cmim units of
  29.45 um, common centroid on 2 x 8), a 4.26 um switch, tail 450 uA per side. `make
  VARIANT=prec10_nmos` runs its flow, `make family` every member's; CI runs every built member and prints
  every datasheet.

- `fast200_tg`: the transmission-gate member (issues 19 and 20): the cells `switch_tg` (nmos and
  pmos in parallel, each with its half-width dummy on its own delayed complementary clock, pmos
  bulk on VDD) and `driver_tg` (four phases SW, SWB, SWD, SWDB from CK/CKDB, SWB's crossing designed
  onto SW's), `variants/fast200_tg.tcl`, laid out (the pmos switch and dummy outward of the nmos pair
  in one NWell with its n+ tap on VDD, inside the block's guard ring; four gate lines of one length
  under the cap array; the one-stage drivers beside the chains), signed off and extracted like
  fast200_nmos; `datasheets/fast200_tg.md` with the schematic and extracted columns and the SW/SWB
  skew at every corner against the hand model's budget. `docs/tg-switch.md` has the hand analysis,
  where the lecture's TG paragraph does not apply, and the layout; `docs/tg-exploration.md` the
  first measurements.

The other members of the family (spec/family.tsv) stand on the unmet list.

## The circuit (variant `fast200_nmos`, first small form of the 200 MS/s front end)

Per side: 8 separate npn13G2 (Nx=1) emitter followers in parallel (the kit draws HBT mismatch
once per instance, so N instances average it: sigma ~ 3.7 mV/sqrt(N)), an sg13_lv_nmos mirror tail,
an sg13_lv_nmos sampling switch, a half-width dummy switch (W2 = W1/2, D = S = hold node, half the
fingers) on the delayed complementary clock, and two cap_cmim hold-capacitor units placed
common-centroid with the other side's (P N / N P). Shared: the mirror reference (pin IBIAS, fed by
the bias current), two-inverter CMOS drivers for CK -> switch gates and CKDB -> dummy gates, mirror
end dummies, a p+ guard ring around the block and one around each side's HBT array (HBTs only inside: every
npn13G2 sits in an HBT-only ring, checked npn by npn). Pins:
`INP INN OUTP OUTN CK CKDB IBIAS VDD VSS`; the hold nodes are the outputs.

**Supply 1.4 V +- 5 % (hand analysis).** (1) HBT breakdown: the collector sits on VDD, so VCE <= VDD
even with the emitter at ground: 1.47 V < BVCEO 1.6 V in every corner and over every transient,
by construction. (2) lv MOS limits: VDS <= 1.5 V (model header), VGS <= 1.65 V (process spec):
1.47 V holds both. (3) Switch drive: 1.4 V instead of 1.2 V lowers Ron at the highest emitter level
(the recipe measured 10-15 dB of SFDR for the same step). (4) EF headroom: the base never rises above
the collector (VBC <= 0 at VDD - 5 %, checked by `limits::hbt`).

**Input common mode 1.05 V, +-0.1 V per side.** The switch overdrive is smallest at the top of the
range in ss_hot (lowest VBE, lowest supply), which sets W1; 1.05 V rather than 1.10 V gives 50 mV of
it back. The lowest emitter (0.10 V by hand, -40 C) leaves the tail mirror at the edge of
saturation: measured at ff_cold, the supply current is 1.3 % lower at +-FS (one side at its lowest
emitter) than at 0 (about 2.5 % of that tail).

**Sizing in code (`tcl/sizing.tcl`)**, each step citing the lecture: C_H from kT/C for 10 bits on a
0.4 Vpp differential span; the tail from the slew of C_H in 10 % of the track time; W1 from the
settling budget tau = (Ron + 1/gm) C_H with 0.1 % in the track time and a margin of 1.8, Ron at the
highest emitter and lowest supply (square-law fit to the kit's Ron, `kitfit/ron.sp`); dummy W2 = W1/2;
the hold step from "MOS Sample-and-Holds Basics" (charge injection -Cox W L Veff / 2C_H, clock
feedthrough -Cox W Lov VDD / C_H) and the lecture's "less than about 1/5" for the dummy; the drivers
from a fast gate edge, 45 ps 90-10 % (the lecture's "fast clock waveform"; the choice is in
`variants/fast200_nmos.tcl`) on the load the layout draws: the generator draws the block in memory,
estimates each clock line's wiring and gencell capacitance from the rectangles it draws
(`layout::wire_load`, constants from Magic's extraction of test structures, `kitfit/wirecap.tcl`),
adds the switches' gate charge inside the edge window, and sizes each line's driver for its critical
edge (SW falls, SWD rises at the hold start; t = k C / Wn + t0 of the block's two-stage chain,
`kitfit/edge.sp`), iterating with the floorplan. The generator prints all of it, the predicted edges
included, before any bench runs (`make netlist`). The estimated wiring load stands in the schematic
benches as bench-side capacitors on the DUT's SW/SWD/CKB1/CKD1 nodes, never in the block's netlist.
`docs/postlayout.md` gives the estimate against the extraction and the edges at every corner.

A parameter set that breaks a limit is refused before anything is written (the generator makes
every output in memory first: `ivtrak.tcl`'s `outputs`), with the parameter or device and the
limit named and enough digits to show the excess: each parameter's range (NaN and Inf are not
numbers; a malformed parameter file, one that returns no dict or lacks its name are `params:`
errors naming the file), HBT VCE against BVCEO, VBC (headroom), IC per Nx, MOS VDS, the MOS finger
widths and the cap unit against the kit's generator ranges, the sizing's refusals (bias not a whole
number of mirror units, no switch meets the settling budget, a switch over 100 um, a gate edge
faster than the driver can make) and the layout's (a switch finger too narrow for its two Metal3
straps). `tests/limits.tcl` runs 158 committed cases (`tests/cases/limits/`, written by
`tests/limits_gen.tcl`: each range end and each limit just past and just inside, the limits' ends
found by bisection with the generator itself) and shows that every kind of refusal leaves a build
folder byte-identical. Limits that cannot fire within the ranges are not checked, each with its
reason in `tcl/limits.tcl` (HBT VCB against BVCBO, Nx, MOS VGS and L, the switch finger's maximum,
the driver's minimum). An unknown kit, or one missing under `$PDK_ROOT`, stops with `nokit: ...`.

## Benches (`tcl/bench.tcl`, one deck per bench, corner and level; short forms)

Every time of a deck follows the variant's clock (`bench::timing`): maximum steps, windows and
instants are fractions of the clock period, or multiples of the designed gate edge where they
belong to the edge (values at 200 MHz below), so that prec10_nmos's 10 MS/s decks hold about as
many time points as fast200_nmos's. Every deck starts from the hand operating point of its own
input and corner (`bench::nodesets`: `.nodeset` on the emitters, the hold nodes and the driver's
lines; starting in hold, the hold nodes, which float in DC, are held at their tracked level for the
operating point with `.ic`), and a deck that fails keeps no result (`scripts/sim.sh`,
`tests/sim_fail.sh`).

Clock phases are XSPICE digital models (d_osc, cross-coupled d_nor with d_buffer delay lines for the
non-overlap, a delayed inverted phase for the dummy, dac_bridge to the block's CK/CKDB pins); the
block's own inverters drive the switch gates. Per corner: `hold_*` (five DC differential levels
-FS..+FS: hold step per side and differential, the tracked value taken 150 ps (10/3 gate edges)
before the switch gate's own 90 % crossing and the held one 0.3 clock periods (1.5 ns) after it;
droop over 0.14..0.44 periods after the CK fall, supply current, the four gate
edges of SW and SWD, HBT VCE/VCB over the whole transient), `settle_*` (full-scale differential step at the start of a track phase, both
directions), `feedthrough_*` (hold, full-scale sine at 0.45 fclk), `jitter_*` (two blocks, one
with 1 mV rms transient noise on its CK; the held difference over the held node's slope; five
samples at CK falls 2..6). The noise is trnoise's form (a Gaussian sample every 5 ps, linear
between) written as a PWL from a fixed seed: ngspice 45's trnoise seeds its Gaussian pool from the
process id (`initw()` in `wallace.c`), so no seed option makes it repeat. It is written only
around the sampled CK falls (60 ps before to 200 ps after), where it moves the aperture; a deck
costs less than a settling deck (`docs/speed.md`).

The benches are short forms: a 10 ps maximum step (5 ps in the hold decks), the hold at the 2nd CK
fall, the nominal decks on the netlist's nominal form (parallel instances as one of m = their
count; the Monte Carlo decks keep every instance), KLU. `IVTRAK_FORM=long` writes the long forms
(the benches until 2026-12-17); `docs/speed.md` gives what each choice saves and moves, and the
datasheet of both forms (every figure within 1 % of its limit, `tests/forms.tcl`).

The jitter figure of each sample is the held difference over the quiet block's held-node slope
in the 20 ps before its switch gate falls through 90 % (until 2026-12-17: over the input's slope
at CK's 50 % fall, an instant about 60 ps before the aperture; the cross-check's timing route
measured that up to 12 fs apart on single samples at ss_hot, and the figure moved from 18.9 /
24.0 fs to 20.5 / 29.2 fs at tt / ss_hot).

`sfdr_beat_*` is the lecture's beat test ("A Popular Method for Testing S/Hs") on a coherent record:
fin = fclk (1 + k/N) with N = `fft_n` = 64 and k = `beat_k` = 7 (odd, coprime with N; the parameter
check refuses other k), a full-scale differential sine (0.4 Vpp) at the input common mode; after
`sfdr_warmup_periods` = 4 periods, one held sample per period 50 ps before CK rises (late in hold;
the switch gate rises two inverter delays later), 64 samples written by the deck. `tcl/dsp.tcl`
takes the DFT in Tcl (rectangular window), SFDR = fundamental over the largest other bin (DC
excluded: the offset is a row of its own), and names the spur's harmonic order (the smallest h
whose alias h k mod N lands in that bin). `sfdr_nyquist_*` is the same with fin = fclk (N/2 - 1)/N
(stretch row). `mc_tt_s*` are the Monte Carlo offset decks: the kit's mismatch sections
(`mos_tt_mismatch`, `hbt_typ_mismatch`, `cap_typ_mismatch`), both inputs at the common mode, the
held differential output at the 2nd CK rise (`mc_sample_rise`), `reset` per run; `mc_decks_sch` x `mc_runs_sch` =
4 x 25 runs on the schematic and 2 x 16 on the extracted netlist, each deck from its own fixed
seed (`setseed mc_seed0 + j`). `docs/sfdr-mc.md` gives the choices, the hand prediction of the
SFDR and the evidence that the short forms measure what the long ones do.

## xschem views: symbol and schematic

`make netlist` writes, per variant, `build/<v>/xschem/th_<v>.sym` and `th_<v>.sch` (`tcl/xschem.tcl`),
from the device list the SPICE and CDL netlists come from. The netlists are flat, so there is one
symbol and one schematic per variant, no sub-cell views.

- **Symbol**: the block's pins in the declared order (`netlist::pin_table`, which also gives each
  pin's direction): inputs left, outputs right, VDD on top, VSS below. xschem takes the `.subckt`
  pin order from the order of the symbol's pin boxes, so it is the order every bench and the CDL use.
- **Schematic**: one instance of the kit's own device symbol (`sg13g2_pr/sg13_lv_nmos.sym`,
  `sg13_lv_pmos.sym`, `npn13G2.sym`, `cap_cmim.sym`, found through the kit's xschemrc) per device,
  named as in the netlists; every terminal has a short wire and a net label (nets by label), the
  block's pins are ipin/opin/iopin in the declared order. Placement by cell (`block::instances`):
  one column per side (emitter followers, tail, switch and dummy, hold caps), the shared mirror
  reference with its end dummies and the drivers in a column apart.
- **Per-instance overrides**, each because the kit symbol alone netlists something else than what
  was signed off: the npn13G2's `lvs_format` (the symbol writes Nx as `m=` and fixes le/we; the
  instance writes `le=900n we=70n Nx=@Nx m=1` as the CDL does), and the MOS simulation `format`
  (the symbol writes no source/drain diffusion; the instance adds the as/ad/ps/pd the generated
  SPICE gives each MOS). The cap units' w and l are written as plain numbers (`1.47e-05`), the only
  form the symbol's C= label evaluates.

**The xschem stage** (`make xschem`, `scripts/xschem.sh`; its results under `build/<v>/xschem_run/`):
xschem netlists the schematic in batch in LVS mode (`set lvs_netlist 1`); that netlist must have
the CDL's `.subckt` line (name and pin order) and the same devices, matched by name (xschem writes
the element letter before the instance name: `MMSWP` is the CDL's `MSWP`), each with the same
element, model, nodes in order and parameters (w, l, ng, m; Nx, le, we; the cap's w and l,
compared as numbers); then the project's LVS (`scripts/lvs.sh`: KLayout with sizes, the declared
pin order, the finger counts) runs on a copy of the layout against xschem's netlist. Both must
pass. Then xschem's simulation netlist (`set top_is_subckt 1`) replaces the generated SPICE in a
copy of the hold deck at tt at full scale, run beside the same deck on the generated netlist: the
hold steps (differential and per side) must agree within 1 uV and the supply current within
0.1 % (`xschem_run/bench.txt`). Last, xschem prints the schematic to SVG without X and
`rsvg-convert` makes the PNG the datasheet shows (the widest of 2400..1000 px under 100 kB, text
drawn without anti-aliasing to keep it small). xschem 3.4.7 needs `$HOME` to exist (it keeps
`~/.xschem`); `.ci/run` makes `$HOME/.xschem`.

**Planted copies** (`make xfaults`, `tests/xschem_faults.sh`, one damage file each in
`tests/xfaults/`, planted in a copy of the views by `tests/faults/apply.tcl`): each must fail both
the netlist comparison and the layout's LVS, and its undamaged twin (the same copy, no damage) must
pass both.

| copy | damage | caught by |
|---|---|---|
| `w_mswp` | MSWP w + 5 nm in the schematic | comparison (w), LVS (W) |
| `label_mswp` | the SW label at MSWP's gate dragged 20 units off its wire | comparison (nodes), LVS |
| `nx_qp3` | QP3 Nx 1 -> 2 | comparison (Nx), LVS (Nx) |
| `ng_mswp` | MSWP ng 2 -> 1, same W | comparison (ng), LVS's finger count (KLayout ignores ng) |
| `pins_swap` | INP and INN pin boxes swapped in the symbol | comparison (`.subckt` pins), LVS (port order) |

**Placing the block in your schematic.** Add the views' folder to xschem's library path, in your
`xschemrc` after the kit's lines (or in the environment, which the kit's xschemrc appends):

```tcl
append XSCHEM_LIBRARY_PATH :/path/to/ivtrak/build/fast200_nmos/xschem
```
```sh
export XSCHEM_USER_LIBRARY_PATH=/path/to/ivtrak/build/fast200_nmos/xschem   # the same, by environment
```

then insert the symbol `th_fast200_nmos.sym` (Insert symbol, Shift-I) and wire its pins. xschem
descends into `th_fast200_nmos.sch` beside it: a simulation netlist gets the block as a `.subckt`
with the kit models (include the kit's corner libraries in your testbench as for any SG13G2
design), and with `set lvs_netlist 1` the same `.subckt` in the form signed off here. Copy both
files together if you move them: the symbol's pin order and the schematic belong to one variant.

## Cross-check: every figure measured twice (`docs/crosscheck.md`)

A second deck family (`tcl/xbench.tcl`), written apart from the primary one, measures every
reported figure again at tt and ss_hot, on the schematic and the extracted netlist: PWL clock
sources at the CK/CKDB pins instead of the XSPICE model, with its own time origin; the five hold-step
levels in one staircase deck of its own order; the settling steps, the Monte Carlo sample and the
SFDR records in other periods and at other instants (window means in mid-hold, not a point late in
hold); the input sines at another phase. No ngspice `meas`: each deck writes its waveforms with
`wrdata` and `tcl/xmeas.tcl` measures them (interpolated crossings, trapezoid window means,
least-squares slopes, tone projections, a Goertzel spectrum, Welford's sigma, its own aggregation
over levels and decks). The aperture jitter is measured in time (the switch gate's crossings,
noisy run against quiet run of one block), not through held values. What both share is what
defines a figure: the DUT, the corner, the clock conditions, the tones and levels, the Monte Carlo
seeds and the jitter noise record (a sigma or an rms of a few samples compares tightly only on the
same draws).

`tcl/xcheck.tcl` holds every pair within 10 % of the primary figure or an absolute floor near zero
(10 uV, 10 uA, 10 ps; 1 ps on gate edges; 0.5 dB on SFDR; each with its reason in the code), both per
bench (each level's signed hold step per side and differential, each direction's settling and
settled value, each gate edge, each deck's HBT voltages, each Monte Carlo run, each jitter sample)
and per datasheet figure (each path's own aggregation). The datasheet prints the largest
disagreement per figure. Both paths are proved on `tests/cases/th_fake.spice`, a behavioural block
whose every figure is known (`tests/xcheck_fake.tcl`), and `tests/mutants.tcl` plants slips (a
factor of 2, a swapped edge, a swapped sense, a min for a max) in a scratch copy of the primary
measurement and requires the cross-check or the gate's row tests to fail.

## Specification, datasheet, unmet list

The specification is the project's own (`spec/README.md`): `spec/spec.tsv` holds its rows (eight
binding, among them the HBT VCE and VCB rows, and five stretch rows), `spec/family.tsv` the ten
members it asks for, `spec/faults.tsv` the planted faults its sign-off must catch. Its limits never
change: `tests/spec_frozen.tcl` holds every row's kind, comparison, limit, unit and corners to
their values. The `corners` column says where a row is measured (`all`, or `tt` for the Monte
Carlo offset: the kit's mismatch sections are typical ones). `make datasheet` holds each figure at
tt, ss_hot and ff_cold, schematic and post-layout, writes `datasheets/<variant>.md` (limit,
predicted, each corner, worst margin, verdict) and fails when a binding row fails or is unmeasured
and is not on the unmet list, or when a row on the list now passes. Beside the table it prints the
design checks, whose FAIL fails the flow: every HBT's largest VCE against the guaranteed BVCEO of
1.4 V (SG13G2 Process Specification, section 3), and the switch-gate fall at tt within 25 % of the
designed edge. The datasheet also lists every SFDR record (fundamental, SFDR, worst spur bin and
order) and the Monte Carlo statistics (runs, seeds, mean, sigma and its 95 % interval from
chi-square), and links four plots: the beat-test spectra, the offset histogram with the limit's
Gaussian, the hold step against input level, the settling error of the worst corner; and the
schematic as xschem draws it (the xschem stage's picture).

**The unmet list** (`spec/unmet.tsv`) holds the whole gap, one row each: every figure not met
(binding or stretch row; a stretch miss fails no stage of its own, it stands here), every member
of the family not built yet, every planted fault not planted yet, every stage of a built member
not built yet (`stage:layout`, `stage:signoff`, `stage:pex`: a member whose schematic step is
done; its layout's faults are excused while `stage:layout` stands, its schematic faults are not;
a listed stage whose stamp exists in the build fails the gate; `tclsh tcl/ivtrak.tcl unbuilt V`
prints a member's listed stages). CI prints it
with its row count (`tclsh tcl/ivtrak.tcl unmet`), and its gate fails when a member without a
signed-off variant or a fault not caught is missing from it, when a listed row, member or fault
now passes, and when a row names an unknown member, row or fault. **No release stands**: release
0.1 was withdrawn (the list holds the members not built yet and fast200_nmos's two stretch misses). A release
(`spec/released`) may be cut only when the list is empty, or when every row left on it is one that
analysis and three recorded attempts (in docs/) show out of reach.

**Planted faults** are damage applied to a copy, never a switch of the product: each is a file
`tests/faults/<id>.tcl` (what, which copy, the check that must catch it, the checks that must stay
clean on the same copy), planted by `tests/faults/apply.tcl` and run by `tests/faults.sh V`
(`make faults`). Each way of copying also runs once undamaged (its twin), which must pass.

| fault | damaged copy | caught by |
|---|---|---|
| nodummy: dummy switch MDP removed | the generated Magic script | LVS (a device missing) |
| caphalf: hold-cap unit CHP1 at half length | the generated Magic script | LVS (cap size) |
| missize: switch MSWP 25 % wider | the sources (floorplan edit) | LVS (W) |
| short: OUTP strap shorted to EP | the sources | LVS |
| open: EP trunk cut off the tail | the sources | LVS |
| spacing: Metal3 tab 0.12 um from VDD | the sources | DRC (M3.b) |
| ringgap: 1 um gap in the outer ring | the sources | guard-ring check |
| ccswap: one P and one N cap unit swapped | the sources | common-centroid check (LVS, guard ring clean) |
| w_step: MDN W + 5 nm | the GDS (`tests/faults/gds_stretch.py`) | LVS alone (DRC, guard ring, centroid clean) |
| l_step: MDP L + 5 nm | the GDS | LVS alone (DRC, guard ring, centroid clean) |
| port_swap_in, port_swap_out: INP/INN, OUTP/OUTN swapped in the `.subckt` line | the CDL | LVS (port order) |
| sch_missize: MSWP, MSWN at W/4 | the SPICE netlist | the specification check (settling fails) |
| swb_skew_past / _inside (transmission-gate members): driver_tg's MK widened so that SWB leads SW by 1.5 / 0.5 x the hand model's skew budget | the SPICE netlist (hold decks) | the specification check: the hold-step change fails / passes |
| pin_missing, pin_wrong_net: the INN label removed; the OUTN label on OUTP | the Magic script | LVS (`lvs_report.py`: every pin a layout pin of its own) |
| ng_changed: MSWP ng 2 -> 1, same W | the CDL | the finger check (KLayout folds fingers) |
| hbt_ring_gap: the P side's HBT ring cut by 5 nm | the GDS (`gds_ringcut.py`) | guard-ring check (the other rings closed) |
| ring_contact_gap_past / _inside: a contact gap one grid step past / at the largest the check allows | the GDS (`gds_contgap.py`) | guard-ring check fails / passes |
| cap_shift_past / _inside: CHP1 moved 25 / 15 nm (centroid 12.5 / 7.5 nm off) | the Magic script | centroid check fails / passes (tolerance 10 nm) |
| m1, m3, tm1_space_under / _at: two bars 5 nm under / at the minimum space | the GDS (`gds_space.py`) | DRC fails on that layer alone / passes |

The kit's LVS deck sets no tolerance on MOS W and L (its only tolerances are on the inductor's
w/s/d, 5 %, and the diode's A/P, 1 %): KLayout compares them exactly, so one 5 nm grid step is
past it. KLayout matches the top cell's pins by name, so the project's LVS (`scripts/lvs.sh`) also
holds the CDL's `.subckt` line to the generator's declared pin order (`netlist::pins`), from which
the SPICE netlist, the CDL and the extracted netlist are written (`scripts/pex.sh` holds the
extracted `.subckt` line to it too).

Planted measurement slips
caught in CI (`tests/mutants.tcl`, table in `docs/crosscheck.md`): in a scratch copy of the primary
measurement, three swapped senses, three swapped edges, four factors of 2 and two min-for-max
slips are caught by the cross-check, and a min-for-max and a swapped comparison in the gate by
`tests/gate.tcl`; a halved settling threshold (the figure moves 8 %) is the check's resolution
probe and passes, as it must.

## Packages

Everything else used is already on the machine (Magic, KLayout with `$PYTHON_EXE`, ngspice 45,
Tcl 8.6, xschem 3.4.7, the IHP SG13G2 kit under `$PDK_ROOT`). The plots need gnuplot and the
schematic's picture rsvg-convert: `scripts/deps.sh` (called by `make datasheet`, `make xschem` and
by `.ci/run`) installs Debian's `gnuplot-nox` and `librsvg2-bin` with `apt-get` when they are
missing. FFT and statistics are Tcl (`tcl/dsp.tcl`), no numpy. The SPICE and CDL netlists are
generated directly from the device list; the xschem views are generated from the same list and
held to the CDL (the xschem stage). Netgen is not used for sign-off: it does not match the kit's HBT class here
(see `docs/layout-signoff.md`); KLayout LVS is the sign-off.
