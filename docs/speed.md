# Flow speed: what the simulations cost, what was cut, and what it cost in accuracy

Issue 9: one variant from parameter set to datasheet in at most 5 minutes of CI on 2 cores, with
every figure within 1 % of a limit of the figures before. Everything below was measured on
fast200_nmos on 2026-12-17, with ngspice 45, one thread per run. The machine was shared with other
jobs, so the times of single decks scatter by about 20 %. Treat a speed-up as a ratio of sums over
many decks, not as a timing of one deck.

## 1. Where the time went (before: commit 20e6601)

These are the deck wall times of one CI run on 8 cores (`deck_times.tsv`), summed per bench kind:

| bench | sch | pex | xsch | xpex | all | share |
|---|---|---|---|---|---|---|
| aperture jitter (two blocks, the noise record's 5 ps breakpoints over 19.5 periods) | 192 s | 248 s | 146 s | 246 s | 832 s | 40 % |
| SFDR, beat and near Nyquist (69 periods each) | 194 | 212 | 128 | 232 | 766 | 37 % |
| Monte Carlo (4 x 25 runs sch, 2 x 16 pex, 25 / 16 in the cross-check) | 108 | 50 | 37 | 30 | 225 | 11 % |
| hold (5 levels x 3 corners; the cross-check's staircase) | 42 | 38 | 12 | 26 | 118 | 6 % |
| settling | 28 | 24 | 11 | 23 | 86 | 4 % |
| feedthrough | 6 | 6 | 10 | 16 | 38 | 2 % |

The devices-only decks (`dev`) took another 18 s. The old jitter deck at sch tt, run alone, needed
87,275 timepoints and 52.1 s of analysis time. Without its noise source it needed about 22,000.

## 2. The jitter bench (`bench::jitter_deck`, `bench::jitter_stim`, `xbench::jitter_deck`)

**What it measures (unchanged).** Two identical blocks run in one deck. One of them has 1 mV rms
of trnoise-form noise on its CK (a Gaussian sample every 5 ps, linear between, seed 1). Each
sample's time error is the difference of the two held values over the quiet block's held-node
slope in the 20 ps before its SW crosses 90 %. The figure is the rms over the samples whose slope
is at least half the input's largest.

**Only the edge matters.** The noise moves an aperture only while CK is crossing the first
inverter's threshold and the driver chain is switching. Everywhere else CK sits on a rail, and a
millivolt there moves nothing. So the record is now written only inside a window around each
sampled CK fall, from 60 ps before its 50 % point to 200 ps after it. SW's 90 % crossing comes
47-65 ps after that point. Outside the windows the record is 0 V. Every grid point is still
drawn, so the draws inside the windows are the whole record's: the same noise at the same
instants. Measured on sch tt with the long form's 16 samples:

| noise record | timepoints | analysis time | jitter | largest sample change |
|---|---|---|---|---|
| whole record, 5 ps breakpoints (before) | 87,275 | 52.1 s | 20.491 fs | - |
| inside -60/+200 ps of each sampled CK fall (adopted) | 24,889 | 16.2 s | 20.508 fs | 0.3 fs |
| inside -30/+100 ps | 23,565 | 16.0 s | 20.486 fs | 0.2 fs |

**Five samples instead of sixteen.** The long form's slope rule kept 10 of its 16 samples at
every corner: its CK falls 6..10 and 14..18. The short form takes five of them, the long form's
falls 6..10, at CK falls 2..6. The input sine and the noise record are advanced by 4 periods (the
input's phase is 270 degrees at t = 0, and the record starts at its draw for 20 ns). So every
sampled edge meets the same input phase and the same noise draws as in the long form. The deck
stops 2 ns after its 6th CK fall (29.5 ns instead of 97.5 ns).

- **Why five are enough.** The rms of n samples bounds the true rms within x0.62..x2.45 at
  n = 5 (95 %, chi-square with 5 degrees of freedom). At the worst corner's 27 fs that is 67 fs
  at most, 7 % of the 1 ps limit, so the row's verdict does not depend on the count.
- **Why not more.** The long form's ten kept samples bound it within x0.70..x1.76 (sixteen would
  give x0.74..x1.52): a narrower interval on a figure that is already 35 times under its limit, at
  three times the cost.

**Two blocks, not one block run twice.** The issue suggested one block and a noiseless rerun. It
was measured (sch tt, 16 samples, gated record): it is slower and noisier, because the two runs
step on different time grids. So it was not taken.

| form | timepoints | analysis time | samples vs two blocks |
|---|---|---|---|
| two blocks, one run | 24,889 | 16.2 s | - |
| one block, noisy run then the same deck with the noise gain set to 0 (`alter`) | 45,892 | 19.3 s | up to 2.2 fs apart |

**Old and new, side by side.** The old figure is the long form's rms over 10 samples. The new
figure is the short form's rms over 5: the same five edges, with the short form's 20 ps maximum
step outside the noise windows and the nominal netlist (section 3).

| mode | corner | old (16 samples, 10 kept) | new (5 samples) | the same 5 samples in the old deck | per sample, new - old |
|---|---|---|---|---|---|
| sch | tt | 20.49 fs | 17.56 fs | 17.54 fs | 0.06 fs at most |
| sch | ss_hot | 29.21 fs | 27.49 fs | 27.46 fs | 0.13 fs |
| sch | ff_cold | 13.39 fs | 10.97 fs | 10.97 fs | 0.02 fs |
| pex | tt | 20.86 fs | 17.93 fs | 17.89 fs | 0.11 fs |
| pex | ss_hot | 29.48 fs | 27.70 fs | 27.68 fs | 0.20 fs |
| pex | ff_cold | 13.60 fs | 11.12 fs | 11.09 fs | 0.09 fs |

The figure moved by -1.7 to -3.3 fs. That is 0.17-0.33 % of the 1 ps limit: the old figure's
other five samples (CK falls 14..18) are left out. The cross-check's timing route (one block, a
noisy and a quiet deck on the same stimulus) agrees as before. Its largest disagreement is 5.2 fs
on one sample, at pex ss_hot, 65 % of its tolerance. The largest on the rms is -6.9 %, 69 % of
its tolerance (before: -7.7 %, 77 %).

Cost: the sch tt deck went from 87,275 timepoints and 52.1 s of analysis time to 7,520 timepoints
and 5.2 s, both at a 5 ps step (the short form adds the 20 ps step outside the windows). In a CI
on 4 cores (10 ps step) a primary jitter deck took 2.3-2.5 s (sch) and 3.2-4.8 s (pex) of wall time. A settling
deck took 2.7-4 s and 5-10 s. Before, they took 61-68 s and 81-86 s. The cross-check's jitter
decks take 1.1-2.5 s each instead of 34-66 s.

## 3. The options: speed-up and accuracy cost, one at a time

The decks for the table below were the long form (the benches before) with one choice changed
(`IVTRAK_FORM=long` plus that choice). They cover the 15 hold, 3 settling and 2 beat-test decks
(tt, ss_hot) on sch and on pex: 40 decks per option, 4 at a time. Times are sums of ngspice's
"Total analysis time". "Figure moved" is the largest move of any datasheet figure these decks
give, at any mode and corner, in % of the row's limit. For dB rows it is the move in dB over the
limit in dB.

| option | hold | settling | SFDR | figure moved most | of limit | adopted |
|---|---|---|---|---|---|---|
| maximum step 10 ps instead of 5 ps | x1.6 | x1.7-2.2 | x1.7-1.8 | SW fall min, pex ss_hot, 63.76 -> 64.06 ps | 0.89 % | not in the hold decks, where the gate edges are read (they keep 5 ps: 0.36 %); 20 ps elsewhere, next row |
| maximum step 20 ps in every deck but the hold decks (against the short form at 10 ps; sch and pex settling, SFDR, jitter, feedthrough, Monte Carlo seed 0) | - | - | x1.15 (pex beat, 47,700 -> 32,000 timepoints) | settling, sch ff_cold, 730.9 -> 723.1 ps against the long form | 0.31 % | yes; Monte Carlo x1.5, offsets and jitter samples unchanged to their last digit |
| hold measured at the 2nd CK fall instead of the 4th (deck 3.2 instead of 5.2 periods) | x1.8 | - | - | hold-step change, sch tt, 425.6 -> 426.8 uV | 0.24 % | yes |
| nominal netlist: parallel instances as one of m = their count (8 HBTs per side, 2 cap units, 2 mirror dummies; sch 20 instead of 37 instances, pex 23; pex 322 instead of 448 equations) | x1.5-1.7 | x1.7-1.8 | x1.6-1.9 | hold-step change, sch tt, 425.6 -> 427.2 uV | 0.32 % | yes, except Monte Carlo |
| `.option klu` | x1.1-1.2 | x1.0-1.3 | x1.0-1.2 | hold-step change, sch tt, 425.6 -> 426.8 uV | 0.24 % | yes (Monte Carlo, 6 runs: 5.8 -> 5.4 s, offsets identical) |
| `.option xtrtol=7` (ngspice keeps trtol 7 beside the XSPICE clock devices instead of reducing it to 1; sch beat tt, sch settle tt, pex hold tt +FS, short form) | x1.08 | x1.23 | x1.19 | SFDR, sch tt, 59.55 -> 59.86 dB (+0.31 dB); SW fall 46.23 -> 46.65 ps | 1.2 % (SW fall) | no |
| jitter: record around the sampled edges only, 5 of the 10 kept samples (section 2) | - | - | - | jitter, sch tt, 20.49 -> 17.56 fs | 0.29 % | yes |
| Monte Carlo offset held before the 2nd CK rise instead of the 3rd (`mc_sample_rise` 2 in `variants/fast200_nmos.tcl`; the transient 11 instead of 16 ns) | - | - | - | seed 1001's 25 offsets within 0.1 uV (the results' last digit) | 0 % | yes; Monte Carlo x2.3 (25 runs, 23.7 -> 10.2 s) |

- **Moves of about 1 uV.** The hold-step change moved by 1.2-1.6 uV under every option, each on
  its own. That is the hold step's resolution between two time grids (the results carry 4 digits,
  0.1 uV). It is not a bias of any one option.
- **The nominal netlist does not apply to Monte Carlo.** The Monte Carlo decks keep the separate
  instances, because the kit draws mismatch once per instance. The nominal netlist is made by
  `netlist::merge_parallel` for the schematic, and by `scripts/nominal.tcl` for the extracted and
  devices-only netlists. It merges what Magic's `ext2spice merge conservative` merged (the 8
  parallel HBTs per side), in the project's own code, and the extraction stays as it was.
- **Magic's fingers.** `scripts/pex_merge.tcl` already puts Magic's finger devices back into the
  schematic's devices. The extracted netlist therefore has the schematic's 37 devices, not 60.

**Not adopted.** These were measured by the issue on the 18 extracted hold and settling decks and
were not taken:

| option | speed-up | moved | of limit |
|---|---|---|---|
| C-only extraction | - | hold-step change +147 uV | 29 % |
| `ext2spice cthresh` 1 fF | - | | 19 % |
| `extresist` without `all` | - | | 20 % |
| `reltol` 1e-3 | - | | 1 % |
| `ext2spice merge conservative` | x1.26-1.44 | 1.1 uV | superseded by the nominal netlist (the same merge) |

**All adopted together (the short form).** The deck wall times summed per bench kind: a CI of this
change on 2 cores (before the Monte Carlo sample moved to the 2nd CK rise) against the CI before
on 8 (both on a shared machine):

| bench | before (8 at once, 8 shared cores) | after (2 at once, 2 cores, DRC beside) |
|---|---|---|
| aperture jitter | 832 s | 25 s |
| SFDR | 766 s | 242 s |
| Monte Carlo | 225 s | 120 s |
| hold (with dev) | 130 s | 52 s |
| settling (with dev) | 92 s | 25 s |
| feedthrough | 38 s | 23 s |
| all | 2083 s | 489 s |

The machine load differed between the two runs, so the ratios per kind are indicative only. The
measured speed-ups per option are in the table above.

## 4. Scheduling (`scripts/stage_sims.sh`, `scripts/pool.sh`, `scripts/deck_jobs.tcl`)

- **One pool per stage.** Every deck of the `sch` and `xsch` modes goes into one pool. Every deck
  of `pex`, `xpex` and `dev` goes into the next pool, and the planted layout faults share it
  (`tests/faults.sh V jobs`: the clean layout's checks and each fault as one job, one KLayout
  process each). The faults need only the layout.
- **Longest first.** Each pool runs its jobs longest first over `IVTRAK_JOBS` (nproc) workers.
  A deck's cost is estimated from its text: simulated time x blocks x Monte Carlo runs, x1.3 on
  the extracted netlist. The estimate serves the order only.
- **The schematic pool overlaps the layout chain.** `tests/run.sh` starts the schematic pool in
  the background after the netlist stage. Layout, DRC, LVS, guard ring, common centroid and
  extraction run beside it.
- **No check twice.** The faults' clean-layout step takes the flow's LVS, guard-ring and
  common-centroid verdicts when their stage stamps are newer than the GDS. It already did so for
  the DRC report.
- **The tail overlaps too.** The planted spec fault and the Monte Carlo checks run beside the
  measurement slips.
- **Makefile stages are kept.** `sim` and `xsim` are one grouped target (`&:`), as are `postsim`,
  `xpostsim` and the devices-only run. `devsim` is now the check alone, after both pools.
  `scripts/sim.sh` still runs one mode by itself through the same pool. With
  `IVTRAK_SIM_RUN=0` it only checks the results a pool made.

## 5. Short forms against long forms, and the datasheet before and after

The long form of every bench is the bench as it was before (commit 20e6601): 5 ps maximum step,
hold at the 4th CK fall, the separate instances, no KLU, and the jitter deck's 16 samples on the
whole record. `IVTRAK_FORM=long` generates it. The Monte Carlo sample instant is the variant's
parameter (`mc_sample_rise`: 2 now, 3 before), so the command below uses the variant's 2; the
table compares against the CI before, at 3. Both forms were run on the same netlists: the long
form by the CI of 20e6601 (a clean clone), the short form by the CI of this change. The extracted
netlists of the two runs are identical (`diff`).

```sh
IVTRAK_FORM=long tclsh tcl/ivtrak.tcl gen fast200_nmos build/long   # the long forms
cp -r build/fast200_nmos/pex build/long/fast200_nmos/                # the same extraction
IVTRAK_BUILD=$PWD/build/long scripts/stage_sims.sh fast200_nmos sch pex
tclsh tests/forms.tcl build/long build                               # exit 1 past 1 % of a limit
```

These commands were run on a clone of 4797229. The 66 long decks (sch and pex) took 303 s on 4
workers and 1,202 s of CPU; the short forms of the same decks take about 400 s of CPU. The result
was `forms: largest move 0.361 % of a limit`, the same as against the CI before. The offset sigma
moved by 0.001 % at the same Monte Carlo instant.

Largest move per row, at any mode and corner, against the CI before (the full table, one line
per row, mode and corner, is what `tests/forms.tcl` prints):

| row | limit | worst move at | long form | short form | moved | of limit |
|---|---|---|---|---|---|---|
| offset_sigma | 2 mV | sch tt | 1.361 mV | 1.361 mV | -6.011 nV | 0.000 % |
| hold_step | 1 mV | sch tt | 212.8 uV | 213.4 uV | 600 nV | 0.060 % |
| hold_step_change | 500 uV | sch tt | 425.6 uV | 426.8 uV | 1.2 uV | 0.240 % |
| sfdr | 50.0 dB | pex ss_hot | 53.9 dB | 53.9 dB | -0.029 dB | 0.057 % |
| settling | 2.5 ns | sch ff_cold | 730.9 ps | 723.1 ps | -7.85 ps | 0.314 % |
| supply_current | 5 mA | sch tt | 1.151 mA | 1.15 mA | -110 nA | 0.002 % |
| hbt_vce | 1.6 V | sch tt | 1.231 V | 1.231 V | 0 V | 0.000 % |
| hbt_vcb | 1.6 V | sch tt | 450 mV | 450 mV | 0 V | 0.000 % |
| droop | 80 kV/s | sch ss_hot | 66.67 V/s | 6.667 V/s | -60 V/s | 0.075 % |
| feedthrough | -60.0 dB | sch tt | -139.4 dB | -139.4 dB | +0.000 dB | 0.000 % |
| sfdr_nyquist | 50.0 dB | sch tt | 63.4 dB | 63.4 dB | +0.035 dB | 0.069 % |
| aperture_jitter | 1 ps | sch tt | 20.49 fs | 17.56 fs | -2.928 fs | 0.293 % |
| hold_step_se | 1 mV | sch ff_cold | 941 uV | 940.2 uV | -800 nV | 0.080 % |
| gate_fall | 56.25 ps | sch ss_hot | 60.73 ps | 60.65 ps | -84 fs | 0.149 % |
| gate_fall_min | 33.75 ps | pex ss_hot | 63.76 ps | 63.88 ps | 122 fs | 0.361 % |

Every figure of the short forms is within 0.36 % of its limit of the long form's. The short forms'
jitter samples are the long form's samples 6..10 to 0.2 fs (section 2). The Monte Carlo offsets
are the same draws to the results' last digit (0.1 uV). Droop moved by 60 V/s, which is the
resolution of a droop read from two values of 4 digits over 1.5 ns.

## 6. CI time

`HOME=$(mktemp -d) CI=true taskset -c N bash .ci/run`, each in a clean clone. All were green.

| run | cores | whole CI | tests first (unit, gate, behavioural block) | sim pool (sch + xsch, beside layout, DRC, LVS, extraction) | postsim pool (pex + xpex + dev + faults) | checks after (devsim, xcheck, datasheet, faults report, slips; spec fault and Monte Carlo checks beside) |
|---|---|---|---|---|---|---|
| ca65011, 2026-12-17 09:14 | 2 (`taskset -c 0,1`) | 340 s (5.7 min; 638 s user + 22 s system CPU) | 10 s | 143 s | 142 s (62 jobs) | 46 s |
| 632a28e (the same code), 09:22 | 4 (`taskset -c 0-3`) | 290 s (4.8 min; 737 + 26 s CPU) | 13 s | 116 s | 111 s (62 jobs) | 50 s |
| dfcb174 (DRC `--mp 1`), 09:34 | 2 | 346 s (648 + 18 s CPU; my component timings ran beside it on the other cores) | 13 s | 121 s | 170 s | 42 s |
| dfcb174, 09:40 | 4 | 216 s (3.6 min; 685 + 19 s CPU) | 15 s | 73 s | 89 s | 39 s |
| 4797229 (docs since dfcb174), 09:44 | 2 | 376 s (705 + 19 s CPU; the machine loaded by other jobs) | 15 s | 123 s | 182 s | 56 s |
| 4797229, 09:52 | 2 | 357 s (665 + 19 s CPU; load average 1-3 on the other cores) | 15 s | 129 s | 161 s | 52 s |

Before: 46.6 min on 2 cores (8b18d00, README), and 691 s on 8 cores (20e6601, 2026-12-17, shared
machine).

**The floor on 2 cores.** The CI's CPU time is 660-725 core-seconds (bash `times` over
`.ci/run`: 660 in the 2-core run of ca65011; 666, 724 and 684 in the 2-core runs of
dfcb174/4797229; 704 in the 4-core run). Nothing is left idle: the 2-core runs finished within
3-5 % of CPU / 2. So on 2 cores the floor is 330-360 s, and 5 minutes would need the work itself
under 600 core-seconds. The machine was shared with other jobs throughout, and CPU seconds vary
with its load by about 10 %. That is why the DRC's saving measured alone (about 90 core-s) does
not show clearly in these totals.

The work, measured piece by piece in a finished clone (`time`, each piece alone on free cores):

| piece | CPU |
|---|---|
| the sch and xsch bench decks (49, `stage_sims.sh V sch xsch`) | 191 s |
| the pex, xpex and dev bench decks (53) | 205 s |
| the sign-off DRC (`--mp 1`; 113-116 s with `--mp` 2 or 4, as before dfcb174) | 24 s |
| the planted layout faults (9 layouts, 6 LVS, 1 DRC, guard ring, common centroid) | 99 s |
| layout, LVS, guard ring, centroid and extraction of the flow | about 20 s |
| the rest: measurement slips (11 slips' decks), the behavioural block, spec fault, Monte Carlo checks, cross-check measurement, datasheet | about 100 s |

- **The bench decks are 400 core-s, 200 s on 2 cores by themselves.**
  - SFDR's ten 69-period records are 50 % of them. N = 64 held samples is the row's definition.
  - Monte Carlo's 173 runs are 22 %. 100 and 32 runs are `params::check`'s minimum.
  - The cross-check family is 35 %.
  - Shares are of the deck wall times of the 4-core run of dfcb174.
- **Why no simulation option can close the rest.**
  - The options left move a figure by 1 % of its limit or more: `xtrtol`, `reltol` 1e-3, C-only
    extraction.
  - A larger step helps only where 20 ps still binds. The SFDR decks' average step at 20 ps is
    already 10.8 ps.
- **What would reach 5 minutes on 2 cores.**
  - The cross-check family at one corner instead of two would save about 60 core-s, 30 s on 2
    cores. It would change what the cross-check proves.
  - Fewer SFDR records or Monte Carlo runs would change the rows' definitions.
  - Neither was done.

### Since: three members and the full fault suite (24b2b06, 2026-12-17 11:36)

A clean clone on 2 cores (`taskset -c 0,1`) took 1618 s (27.0 min), 48 passed, 0 failed. The stage
times (`build/times.txt`; sim runs in the background beside layout, DRC, LVS, xschem, guard ring,
centroid and extraction, so its time overlaps theirs):

| part | stages | 2-core time |
|---|---|---|
| tests before the flow | unit, gate, spec_frozen, limits (158 cases), xcheck_fake, xcache, bench_meas, minmax swaps (29) | 131 s |
| fast200_nmos | netlist 1, layout 9, drc 24, lvs 12, xschem 12, guard ring 3, centroid 2, pex 3, sim 116, postsim 365, xcheck 7, datasheet 1 | 555 s |
| fast200_tg (schematic step only) | netlist 19, sim 140, xcheck 3, datasheet 1, faults 31 | 194 s |
| prec10_nmos | netlist 5, layout 11, drc 30, lvs 16, xschem 19, guard ring 4, centroid 4, pex 3, sim 168, postsim 506, xcheck 25, datasheet 1 | 792 s |
| the flow's machinery, on the default member | drc_crash 45, pex_rc 5, sim_fail 2, xfaults 46, mutants 51, mccheck 9 | 158 s |

The 5 minutes per member are not met once a member carries the whole sign-off suite: each built
member's postsim pool now holds 32 planted-fault jobs beside its 53 extracted decks (9 layout faults
when the table above was measured; issues 16 and 22 asked for the rest: W/L steps, port swaps, pin
and ring faults, cap shifts and spacing cuts, each with a twin). Both cores stay busy throughout, so
the floor is the work itself: fast200_nmos's 555 s, of which the extracted decks are about 200 s
and the fault suite most of the rest. prec10_nmos's decks cost 1.2 times fast200_nmos's (424,757
against 358,369 schematic timepoints, the same bench time scale in clock periods). Going lower
would mean planting fewer faults or dropping benches the specification defines; neither was done.

### Since: fast200_tg laid out (issue 20, c17f842, 2026-12-17 14:28)

A clean clone on 2 cores (`taskset -c 0,1`) took 2036 s (33.9 min), 57 passed, 0 failed; the same
commit on 6 cores (`taskset -c 2-7`, beside it) 901 s. fast200_tg now runs the whole flow as the
other two members. Foreground stage times on 2 cores (sim runs in the background beside layout,
DRC, LVS, xschem, guard ring, centroid and extraction):

| part | stages | 2-core time |
|---|---|---|
| tests before the flow | unit, gate, spec_frozen, limits, xcheck_fake, xcache, bench_meas, minmax swaps | 81 s |
| fast200_nmos | netlist 0, layout 10, drc 20, lvs 12, xschem 15, guard ring 3, centroid 4, pex 2, (sim 134), postsim 364, xcheck 6, datasheet 1 | 437 s |
| fast200_tg | netlist 34, layout 11, drc 33, lvs 10, xschem 16, guard ring 4, centroid 2, pex 1, (sim 146), postsim 525, xcheck 7, datasheet 0, faults 1 | 644 s |
| prec10_nmos | netlist 4, layout 11, drc 36, lvs 16, xschem 20, guard ring 3, centroid 4, pex 4, (sim 185), postsim 453, xcheck 23, datasheet 1 | 575 s |
| the flow's machinery, on the default member | drc_crash 58, pex_rc 7, sim_fail 3, xfaults 39, mutants 31, mccheck 7 | 145 s |

fast200_tg's postsim pool is the largest: its 53 extracted decks, the devices-only decks and 33
planted-fault jobs (four of them its own: pmos_nodummy, pmos_finger_cut, nwell_tap, nwell_tap_drc;
the DRC fault alone about 25 core-s). Its netlist stage, 34 s, is the sizing of the pmos width
with its driver on the drawn floorplan (`driver_tg::fixed_wp`: each step draws the block for the
lines' loads and integrates the hand model); it ran 19 s at the schematic step.
