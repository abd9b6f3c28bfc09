# Cross-check: every figure measured by two independent routes

Each figure of the datasheet is measured by the primary benches (`tcl/bench.tcl`, ngspice
`meas`, `tcl/dsp.tcl`, `spec::figures`). The cross-check family measures it again. Its decks are
in `tcl/xbench.tcl`, its measurement in `tcl/xmeas.tcl`, and the comparison in `tcl/xcheck.tcl`.
The Makefile stages are `xsim`, `xpostsim` and `xcheck`. All figures below were measured on
fast200_nmos on 2026-12-17.

## What differs, and what is shared

| | primary | cross-check |
|---|---|---|
| clock phases at CK/CKDB | XSPICE: d_osc, d_nor non-overlap, d_buffer delays, dac_bridge | PWL sources written edge by edge, first hold at 1.0 ns (the primary's is at 2.526 ns) |
| hold step levels | one deck per DC level, measured in the 4th hold | one staircase deck, levels in the order 0, -FS/2, -FS, +FS/2, +FS, each measured in its 3rd hold |
| hold step instants | tracked: a point 150 ps before SW's 90 % fall; held: a point 1.5 ns after it | tracked: the mean over 600..100 ps before CK's 50 % fall; held: the mean over 0.9..1.7 ns after SW's 10 % fall |
| droop | two points, 0.7 and 2.2 ns after CK falls | a least-squares slope from 0.5 ns after SW's 10 % fall to 0.3 ns before the track |
| supply current | `meas avg` over one period | trapezoid mean over two whole periods |
| settling | step at the 4th track start (20 ps ramp), final value at CK's fall six periods later, threshold 0.1 % of the nominal step | step at the 2nd track start (10 ps ramp), final value: mean over the last 0.45 ns of the track five periods later, threshold 0.1 % of the measured step |
| SFDR | 4 warm-up periods, a point 50 ps before CK rises, DFT (`dsp::sfdr`) | 6 warm-up periods, input phase 30 deg, the mean over 0.8..1.6 ns after SW's 10 % fall, Goertzel per bin, its own spur order |
| feedthrough | peak-to-peak out over in, 10..40 ns | projection on the tone over 12 whole cycles, from 4 ns after the hold starts |
| aperture jitter | two blocks in one deck; each sample's held difference over the held node's slope | one block run twice (noise, noise x 0, the same breakpoints); each sample's shift of the switch gate's fall, averaged over its 90..50 % crossings; both on one stimulus (`bench::jitter_stim`: five samples, the noise record around the sampled CK falls) |
| Monte Carlo offset | a point 50 ps before the 2nd CK rise (the 3rd until issue 9) | the mean over 0.8..1.6 ns after SW's 10 % fall in the 4th hold |
| HBT VCE/VCB | `meas max` per deck | the record's extremes of the emitter and input nodes |
| aggregation per corner | `spec::figures` | `xmeas::figures` |

Both routes share what defines a figure: the DUT netlist, with the schematic's bench-side wiring
load; the corner's model sections, temperature and supply; the clock period, non-overlap, dummy
delay and the 30 ps edge; the tones, levels and amplitudes; the Monte Carlo seed; and the jitter
noise record.

The seed and the noise record are shared on purpose. A sigma of 25 runs, or an rms of 12 samples,
can be compared within 10 % only on the same draws. The jitter decks therefore run on the
primary's clock schedule, so that the noise meets the clock at the same instants.
`xcheck::schedule_pairs` holds that schedule to the CK edges the primary measures, within 0.5 ps
(measured: 0 fs).

The Monte Carlo runs match run by run: the first run is +962.5 uV in both. So ngspice draws the
same mismatch whatever the clock sources are.

## Tolerances (`xcheck::tolerances`)

A pair agrees when it is within 10 % of the primary figure, or within an absolute floor where the
figure is near zero:

| kind | relative | floor | reason |
|---|---|---|---|
| V | 10 % | 10 uV | 1 % of the hold-step limit |
| A | 10 % | 10 uA | 0.2 % of the supply limit |
| s | 10 % | 10 ps | 0.4 % of the settling limit |
| gate edge | 10 % | 1 ps | 2 % of the 45 ps edge; rise and fall differ by 8 ps |
| jitter (rms) | 10 % | 1 fs | |
| jitter (one sample) | 25 % | 5 fs | see below |
| V/s | 10 % | 6.7 kV/s | 10 uV over the 1.5 ns droop window |
| feedthrough | 10 % (linear) | 5e-5 (-86 dB) | |
| SFDR | - | 0.5 dB | |
| spur order | - | exact | |
| clock schedule | - | 0.5 ps | |

The figures are compared at two levels:

- **Per bench:** each level's signed hold step per side and differential; the tracked output;
  each direction's settling and settled value; each gate edge; each deck's HBT voltages; each
  Monte Carlo run; each jitter sample.
- **Per datasheet figure:** each path applies its own aggregation over levels and decks.

A swapped sense shows in the signed values even where the datasheet figure is a magnitude.

## Result (CI, every pair; the datasheet prints the same table)

451 pairs at tt and ss_hot, schematic and extracted, all within tolerance (since issue 9: 431
pairs, the jitter decks have five samples). The largest disagreement per figure (the jitter and
Monte Carlo rows from the CI of issue 9, the primary's Monte Carlo sample now before the 2nd CK
rise):

| figure | where | primary | cross-check | difference | of tolerance |
|---|---|---|---|---|---|
| hold step, differential | pex ss_hot, +FS/2 | -64.67 uV | -67.00 uV | -2.3 uV | 23 % |
| hold step, per side | sch tt, +FS/2, N | 731.8 uV | 745.3 uV | +1.8 % | 18 % |
| settling | pex tt, up | 1.057 ns | 1.068 ns | +1.0 % | 10 % |
| supply current | sch tt | 1.144 mA | 1.144 mA | -0.02 % | 0 % |
| gate edge | sch tt, SWD fall | 40.19 ps | 40.75 ps | +1.4 % | 14 % |
| HBT VCE | sch ss_hot, beat deck | 1.068 V | 1.067 V | -96 uV | 0 % |
| SFDR beat / Nyquist | sch tt | 59.57 / 63.35 dB | 59.65 / 63.43 dB | +0.08 dB | 17 % |
| SFDR beat | sch / pex ss_hot | 53.55 / 53.90 dB | 53.54 / 53.90 dB | -0.01 / 0.00 dB | 2 % |
| Monte Carlo sigma (25 runs sch, 16 pex) | sch tt | 1.215 mV | 1.215 mV | -78 nV | 0 % |
| Monte Carlo, per run | pex tt | -32.3 uV | -31.4 uV | 0.9 uV | 9 % |
| droop | sch ss_hot | -66.7 V/s | -18.0 V/s | 49 V/s | 1 % (near zero) |
| feedthrough | pex tt | -50.7 dB | -50.7 dB | -0.03 % | 0 % |
| aperture jitter, rms | pex ss_hot | 27.70 fs | 25.80 fs | -6.9 % | 69 % |
| aperture jitter, one sample | pex ss_hot | -31.95 fs | -26.75 fs | 5.2 fs | 65 % |

On the schematic the feedthrough is -139 dB (primary) and -116 dB (cross-check). Both are below
the -86 dB floor, which is numerical noise on a 0.2 V input.

## What the cross-check found

1. **The jitter slope was read at the wrong instant.** Each primary sample divided the held
   difference by the input's slope at CK's 50 % fall, about 60 ps before the aperture.
   - Against the timing route, single samples were up to 12 fs apart at ss_hot.
   - The primary now divides by the quiet block's held-node slope over the 20 ps before SW
     crosses 90 %.
   - The jitter figure moved from 18.9 / 24.0 fs to 20.5 / 29.2 fs at tt / ss_hot. This is a
     stretch row, far from its 1 ps limit.
   - The timing route averages the gate's crossings over 90..50 % of VDD, where the switch turns
     off. With the 50 % crossing alone, samples were up to 7 fs apart.
2. **A staircase carries thermal memory.** With the levels in rising order, the zero level's
   tracked output was 12 uV off zero. The HBTs' self-heating tail from the level before caused
   it. The staircase now starts at zero from the operating point.
3. **ngspice `-b` writes an empty figure when a selection is empty.** A jitter slip that dropped
   every sample wrote `jitter_s` with no value, and `scripts/sim.sh` let it pass. sim.sh now
   refuses a key without a value.

## Known answers: both routes on a behavioural block (`tests/xcheck_fake.tcl`)

`tests/cases/th_fake.spice` has the block's pins and internal nodes, and no kit device. It is
made of:

- emitters as controlled sources with chosen HD2/HD3 terms;
- gates that are exact delayed copies of CK and CKDB (matched lossless lines);
- tracking through a conductance of chosen tau for each direction of the differential error;
- a pedestal that depends on the held level;
- leakage, feedthrough and supply current.

Each configuration runs the decks of the figures it knows, in both families, at tt. The run takes
13 s of simulation and has 148 checks.

| configuration | known answers | tolerance |
|---|---|---|
| A | pedestals of both signs on both sides (P: -100..+700 uV, N: -503..+97 uV) at the five levels; tracked value; supply current; the four gate edges (0.8 x the 30 ps CK edge); HBT VCE and VCB; feedthrough -70 dB; the Monte Carlo offset of every run | 1 % / 1 uV; 0.2 %; 2 %; 0.05 dB |
| T | settling = tdsw + tau ln 1000, with tau 100 ps up and 150 ps down; the settled values; settle_s is the slower direction | 0.5 % |
| S | HD2 -60 dBc over HD3 -66 dBc: SFDR 60.01 dB, spur order 2 (beat bin 14, Nyquist bin 2), the fundamental | 0.05 dB, 0.2 % |
| D | droop -(ilp - iln)/ch = -30 kV/s | 1 % |
| J | a DC shift of 10 mV on the noisy CK moves every aperture by 10 mV x 30 ps / 1.4 V = 214.3 fs | 2 % timing route; 10 % per sample and in the rms for the held route |

The held route's tolerance in J is wider for two measured reasons:

- Its slope window ends about 20 ps before the fake's switch turns off. On the samples at the
  steepest phase that costs -8.5 %.
- The deck's 5 ps steps across a 26 ps turn-off cost about 1 % in the rms. With a sharper
  turn-off the cost was -5 %, and it was -0.2 % at 0.5 ps steps.
- Since the jitter bench's short form (`docs/speed.md`), its five samples all lie on one sweep of
  the sine's steep half: -8.5 .. -3 % each, -5.5 % in the rms (the long form's 12 gave under 5 %).

The fake runs the short form's decks with the long form's 5 ps maximum step: its gates are ramps
with corners, which a 10 ps step cuts across (the edges read 2-4 ps long).

The routines are also tested alone on synthetic records in `tests/unit.tcl`:

- the Goertzel SFDR with HD3 over HD2, HD2 over HD3, and a Nyquist fold;
- a Gaussian set of 100 draws scaled to a 1 mV sample sigma. Both paths give 1 mV, and the 95 %
  interval is 0.8780..1.1617 mV from the chi-square table;
- crossings, window means, slopes and a tone's amplitude on an uneven grid;
- exponential settling of tau 100 / 150 ps in each direction.

## The spec gate, row by row (`tests/gate.tcl`, 886 checks)

For every row of `spec/spec.tsv` (13 rows: binding and stretch, <= and >=) and every design check
(3), at every corner and on both columns:

- a figure 0.1 % (0.01 dB) inside the limit passes, and one as far past it fails;
- the worst margin is that corner's, so a <= row takes its largest figure and a >= row its
  smallest;
- a corner the row is not measured at is ignored;
- a binding FAIL off the unmet list is a gate error; on the list it is not, and after a release
  it is an error anyway;
- a stretch FAIL prints `FAIL (stretch)` and fails no stage of its own; like a binding FAIL it
  must stand on the unmet list (off it, a gate error), and a passing stretch row on the list is an
  error;
- a design-check FAIL is a gate error whatever the unmet list says, and a design check on the
  list is refused;
- a figure missing at a measured corner is `not measured`.

`spec::figures` and `xmeas::figures` must each take the right extreme over levels and decks. The
cross-check's own tolerance gate is tested kind by kind: 0.99 x tolerance agrees and 1.01 x
disagrees on each side, and a factor of 2 and a swapped sign disagree.

## Planted measurement slips (`tests/mutants.tcl`, `make mutants`, in CI)

Each slip is made once in a scratch copy of the primary measurement (`build/mutants/<slip>`).
The decks it touches are re-run at tt on the schematic, all slips' decks in one pool. The check
named in the table must then fail.

`step_half` is the one slip expected to pass. It halves the settling threshold's step, which
moves the figure by tau ln 2, 8 %: inside the 10 % tolerance, and far from a factor of 2.

| slip | kind | what | caught by | result | evidence |
|---|---|---|---|---|---|
| hs_sense | swapped sense | differential hold step as tracked minus held | xcheck | caught | hold_tt_l0 hs_diff_v: 212.8 uV vs -209.9 uV |
| pn_swap | swapped sense | P and N outputs swapped in the per-side step | xcheck | caught | hold_tt_l0 hs_p_v: 892.8 vs 691.6 uV |
| vod_sense | swapped sense | differential output taken N minus P | xcheck | caught | hold_tt_l0 hs_diff_v: 212.8 vs -209.9 uV |
| tsw_edge | swapped edge | hold-step reference on SW's rise | xcheck | caught | hold_tt_l0 hs_diff_v: 212.6 vs -209.9 uV |
| gate_edge | swapped edge | SW fall read on the rising edge | xcheck | caught | sw_fall_s: 52.14 vs 44.26 ps |
| settle_edge | swapped edge | settling timed from CK's fall | xcheck | caught | settle_up_s: 3.631 vs 1.015 ns |
| mc_half | factor of 2 | Monte Carlo offset halved | xcheck | caught | offset_v_0: 481.3 vs 962.4 uV |
| idd_2x | factor of 2 | supply current counted twice | xcheck | caught | idd_a: 2.289 vs 1.144 mA |
| jit_half | factor of 2 | jitter from one side's held difference | xcheck | caught | jit_dt_6: 12.15 vs 25.91 fs |
| fund_half | factor of 2 | one-sided spectrum without its factor 2 | xcheck | caught | fundamental: 96.47 vs 192.9 mV |
| step_half | factor of 2 | settling threshold from half the step | xcheck | missed (expected) | moves the figure 8 % |
| hs_minabs | min for max | hold step: smallest level for the largest | xcheck | caught | figure hold_step_v: 0 vs 209.9 uV |
| vce_min | min for max | HBT VCE: smallest over the transient | xcheck | caught | settle_tt vce_max_v: 1.024 vs 1.231 V |
| sfdr_worst | min for max | worst margin: the best corner taken | gate | caught | 172 gate checks fail |
| gate_sense | swapped sense | a <= row compared the wrong way | gate | caught | 88 gate checks fail |

CI writes the table again to `build/<variant>/mutants.md` and prints it.

## Commands

```sh
make xcheck                      # cross-check decks (sch, pex), measurement, comparison
less build/fast200_nmos/xcheck.txt   # every pair: primary, cross-check, difference, tolerance
tclsh tests/xcheck_fake.tcl      # both routes on the behavioural block
tclsh tests/gate.tcl             # the spec gate row by row, the aggregation, the tolerance gate
make mutants                     # the planted slips (after make xcheck)
```

## Cost

Since issue 9 (`docs/speed.md`) the cross-check decks share their pools with the primary's (`sim`
with `xsim`, `postsim` with `xpostsim`), the jitter decks carry the noise record only around their
five sampled edges (1-3 s each instead of 34-66 s), and the CI times are in `docs/speed.md`. The
table below is from before.

Wall times of the stages, from the CI runs (clean clone):

| stage | 8 cores | 2 cores (`taskset -c 0,1`) |
|---|---|---|
| xsim (15 decks, 801 s of ngspice) | 145 s | 326 s |
| xpostsim (15 decks, 864 s of ngspice) | 149 s | 345 s |
| xcheck (reads about 150 MB of waveforms) | 42 s | 32 s |
| fake-block tests | 21 s | 26 s |
| mutants, pooled | 325 s (before pooling) | 246 s |
| the whole CI | 24.5 min | 46.6 min |

The slowest cross-check decks are the SFDR and jitter ones, 55-95 s each. They are as long as
the primary's.

A quiet jitter run without the noise record's 5 ps breakpoints would take 16 s instead of 62 s.
It was tried and dropped: its time grid moved every crossing by 350-410 fs against the noisy run.
