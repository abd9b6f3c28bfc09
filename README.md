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
0,1`, 2026-12-17, clean clones of ca65011..4797229; before issue 9: 46.6 min) and 3.6 min on 4
(dfcb174); `docs/speed.md` gives where the time goes, what
each speed-up cost in accuracy and the floor on 2 cores. Per-deck wall times are written to
`build/<v>/benches/<mode>/deck_times.tsv`. `PDK_ROOT` defaults to `/opt/pdk`; the Makefile sets `PDK=ihp-sg13g2` itself (the shell's default
kit on these machines is sky130A). `PYTHON_EXE` must be the Python with the `klayout` module.

## Stages (Makefile targets; each writes files the next reads, all under `build/<variant>/`)

| target | does | writes |
|---|---|---|
| `netlist` | `tclsh tcl/ivtrak.tcl gen V`: size, print the hand hold step, write everything generated | `sizing.txt`, `sizing.dict`, `netlist/th_V.{spice,nom.spice,cdl}`, `benches/{sch,pex}/*.sp`, `layout/th_V.tcl` |
| `sim` (with `xsim`) | every schematic deck of both families (primary and cross-check) in one pool, one ngspice thread each, the longest first over `nproc` workers (`scripts/stage_sims.sh V sch xsch`); `tests/run.sh` runs it beside the layout stages | `results/{sch,xsch}/*.txt` |
| `layout` | Magic builds the block (`scripts/layout.sh`) | `layout/th_V.gds`, `th_V.png` |
| `drc` | kit `run_drc.py`, full + maximal deck, no density (a block, not a finished tile) | `signoff/drc/` |
| `lvs` | kit `run_lvs.py --run_mode=deep` against the generated CDL (W, L, ng, Nx, cap w/l) | `signoff/lvs/` |
| `guardring` | KLayout Python: closed contacted p+ ring with Metal1 around every device | `signoff/guardring.txt` |
| `centroid` | KLayout Python: hold-cap units assigned to OUTP/OUTN by connectivity; equal count and size, one centroid (0.01 um), P/N alternate along rows and columns | `signoff/centroid.txt` |
| `pex` | Magic extraction (RC on a flattened copy, C with coupling); extresist's double-counted coupling taken back off the ground C (`scripts/pex_coupling.tcl`); Magic's finger devices merged back into the schematic's devices (`scripts/pex_merge.tcl`); a devices-only netlist; the nominal forms of both (`scripts/nominal.tcl`) | `pex/th_V.pex{,_dev}.spice`, `pex/th_V.pex{,_dev}.nom.spice` |
| `postsim` (with `xpostsim`) | the same decks of both families on the extracted netlist, the devices-only decks and the planted layout faults in one pool, the longest first (`scripts/stage_sims.sh V pex xpex dev faults`) | `results/{pex,xpex,dev}/*.txt`, `faults/*/result` |
| `devsim` | the devices-only extraction in the schematic's hold and settle decks at tt, every figure within 10 uV / 1 % of the schematic's (`spec::devcheck`) | (a check) |
| `xcheck` | `tcl/xmeas.tcl` measures the waveforms, `tcl/xcheck.tcl` holds every primary figure to them (10 %, or a floor near zero) | `xcheck.txt` (every pair), `xcheck.md` (largest disagreement per figure) |
| `datasheet` | `tcl/spec.tcl`: every figure at every corner against `spec/spec.tsv`, the unmet list and the release checked; `tcl/plot.tcl` draws the plots (gnuplot) | `datasheets/V.md`, `datasheets/V_*.png` |

Other targets: `make faults` (planted layout faults), `make mccheck` (the Monte Carlo bench's own
checks: mismatch active on sch and pex, same seed byte-identical), `make mutants` (planted
measurement slips, each caught by the cross-check or the spec gate's row tests), `make unit` (unit
tests, the spec gate row by row, both measurement paths on a behavioural block), `make deps` (installs
Debian's gnuplot-nox if missing; the datasheet stage calls it), `make kitfit` (re-runs the decks
whose results are the device constants in `tcl/kit.tcl`), `make clean`.

## Source map

- `variants/*.tcl` parameter sets (plain dicts, every number with its unit in the key).
- `tcl/` one namespace per stage: `params` (load, ranges), `kit` (known kits, `nokit:`, constants,
  corners), `sizing` (lecture equations), `limits` (device limits, HBT breakdown), `netlist`
  (the one device list behind SPICE, CDL and layout), `bench`, `layout`, `dsp` (DFT, SFDR and spur
  order, sigma and its chi-square interval), `plot` (the datasheet's PNGs), `spec`; the
  cross-check: `xbench` (its decks), `xmeas` (its measurement), `xcheck` (the comparison);
  `ivtrak.tcl` is the command.
- `scripts/` tool drivers (bash, Magic Tcl, KLayout Python); `docs/layout-signoff.md` describes them
  and the kit bugs they work around.
- `spec/spec.tsv` the specification table (data), `spec/unmet.tsv` the unmet list.
- `tests/` unit tests (`unit.tcl`), the spec gate row by row (`gate.tcl`), both measurement paths
  on a behavioural block with known answers (`xcheck_fake.tcl`), the planted measurement slips
  (`mutants.tcl`), the Monte Carlo checks (`mc_checks.tcl`), the test runner (`run.sh`);
  `tests/cases/` inputs the project wrote (parameter sets to be refused, the behavioural block
  `th_fake.spice`); `tests/fixtures/` is for files taken from elsewhere (none yet).
- `kitfit/` the characterisation decks behind `tcl/kit.tcl`.

## The circuit (variant `fast200_nmos`, first small form of the 200 MS/s front end)

Per side: 8 separate npn13G2 (Nx=1) emitter followers in parallel (the kit draws HBT mismatch
once per instance, so N instances average it: sigma ~ 3.7 mV/sqrt(N)), an sg13_lv_nmos mirror tail,
an sg13_lv_nmos sampling switch, a half-width dummy switch (W2 = W1/2, D = S = hold node, half the
fingers) on the delayed complementary clock, and two cap_cmim hold-capacitor units placed
common-centroid with the other side's (P N / N P). Shared: the mirror reference (pin IBIAS, fed by
the bias current), two-inverter CMOS drivers for CK -> switch gates and CKDB -> dummy gates, mirror
end dummies, a p+ guard ring around the block and one around every HBT. Pins:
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

A parameter set that breaks a limit is refused before anything is written, with the device and the
limit named: HBT VCE/VCB/VBC, MOS VDS/VGS, W/L/cap/Nx outside the kit's generator ranges. An unknown
kit, or one missing under `$PDK_ROOT`, stops with `nokit: ...`.

## Benches (`tcl/bench.tcl`, one deck per bench, corner and level; short forms)

Clock phases are XSPICE digital models (d_osc, cross-coupled d_nor with d_buffer delay lines for the
non-overlap, a delayed inverted phase for the dummy, dac_bridge to the block's CK/CKDB pins); the
block's own inverters drive the switch gates. Per corner: `hold_*` (five DC differential levels
-FS..+FS: hold step per side and differential, the tracked value taken 150 ps before the switch
gate's own 90 % crossing and the held one 1.5 ns after it; droop, supply current, the four gate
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

`spec/spec.tsv` holds every row of the brief (six binding, three stretch) plus the HBT VCE and VCB rows,
a single-ended hold-step stretch row, the near-Nyquist SFDR stretch row and two stretch rows on the
switch-gate fall time (`gate_fall`, `gate_fall_min`: within 25 % of the designed edge, limits in
`Tedge` = `sw_gate_edge_s`, predicted from the sizing); its `corners` column
says where a row is measured (`all`, or `tt` for the Monte Carlo offset: the kit's mismatch sections
are typical ones); the brief's figure stands beside each limit (a limit may move
once, by a factor of 2 / 6 dB at most, with a written reason; `spec::check_revisions` refuses more).
`make datasheet` holds each figure at tt, ss_hot and ff_cold, schematic and post-layout, writes
`datasheets/<variant>.md` (limit, brief, predicted, each corner, worst margin, pass/fail) and fails
when a binding row fails or is unmeasured and is not on the unmet list, or when a row on the list
now passes. The unmet list is `spec/unmet.tsv`; CI prints it. Once `spec/released` exists the list
must be empty and any miss fails. The datasheet also lists every SFDR record (fundamental, SFDR,
worst spur bin and order) and the Monte Carlo statistics (runs, seeds, mean, sigma and its 95 %
interval from chi-square), and links four plots: the beat-test spectra, the offset histogram with
the limit's Gaussian, the hold step against input level, the settling error of the worst corner.

**Release 0.1** (`spec/released`: version, date, the commit of the datasheet) was cut when every
binding row passed at every corner, schematic and extracted, with the unmet list empty. From then
on a binding miss fails CI; `.ci/run` prints the release beside the (empty) unmet list.

Planted faults caught in CI: dummy switch removed, one hold-cap unit halved, switch mis-sized in the
layout, a net shorted, a net opened (all LVS), a metal spacing cut (DRC), a guard-ring gap (guard-ring
check), one P and one N hold-cap unit swapped with their routing (`ccswap`: DRC, LVS and guard ring
stay clean; the common-centroid check fails on the centroid offset and the interleave), and the
switch mis-sized in the schematic (the spec check: settling fails). Planted measurement slips
caught in CI (`tests/mutants.tcl`, table in `docs/crosscheck.md`): in a scratch copy of the primary
measurement, three swapped senses, three swapped edges, four factors of 2 and two min-for-max
slips are caught by the cross-check, and a min-for-max and a swapped comparison in the gate by
`tests/gate.tcl`; a halved settling threshold (the figure moves 8 %) is the check's resolution
probe and passes, as it must.

## Packages

Everything else used is already on the machine (Magic, KLayout with `$PYTHON_EXE`, ngspice 45,
Tcl 8.6, the IHP SG13G2 kit under `$PDK_ROOT`). The plots need gnuplot: `scripts/deps.sh` (called by
`make datasheet` and by `.ci/run`) installs Debian's `gnuplot-nox` with `apt-get` when it is
missing. FFT and statistics are Tcl (`tcl/dsp.tcl`), no numpy. The brief mentions xschem "where
it helps": the netlists are generated as SPICE/CDL directly from the device list, so no xschem
schematic is used. Netgen is not used for sign-off: it does not match the kit's HBT class here
(see `docs/layout-signoff.md`); KLayout LVS is the sign-off.
