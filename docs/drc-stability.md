# The KLayout DRC without a time limit: what hung, and the form that cannot

`scripts/drc.sh` used to run the kit's `run_drc.py` under a 300 s SIGKILL limit with one retry,
because of a KLayout 0.30.x hang or crash in the `sg13g2_maximal` deck (layout recipe, section 5).
A time limit makes the sign-off depend on how fast and how loaded the machine is, and a killed run
is not a result. This note gives what triggers the fault, the form `drc.sh` runs now, and the
count that shows it: 20 full-deck runs in a row on `fast200_nmos`, none hanging.

## What was seen

The recipe (2026-12-16, KLayout 0.30.8, 8-core host), in about 3 of 30 runs of `run_drc.py
--mp=8` with the default `--density_thr` (= CPU count, 8):
- the maximal deck spun at 99 % CPU after its line `deep mode is enabled for sg13g2_maximal
  runset.` for 11 minutes, ignoring SIGTERM (killed with -9), or
- KLayout segfaulted at exit (`Signal number: 11 ... db::DeepShapeStore::~DeepShapeStore`).
With `--mp` > 1, `run_drc.py` then logged `sg13g2_maximal generated an exception: ... returned
non-zero exit status 137` and still printed "KLayout DRC Check Passed" and exited 0.

## What each knob does (read from the kit's `run_drc.py` and KLayout's DRC engine)

- `--mp N`, N > 1: a `ProcessPoolExecutor` (spawn) of N workers, which start one `klayout -b`
  per rule table (37 here) plus the maximal deck, up to N at once. A deck process that fails is
  logged as "generated an exception", and the run exits 0 with the merged report of the decks
  that did run. This was seen here: series A run 8 below, whose GDS was rebuilt under it
  (a mistake in the experiment), logged 16 tables "generated an exception" and exited 0 with
  "0 violations".
- `--mp 1`: the main deck (every table, one `klayout -b`) and then the maximal deck (one
  `klayout -b`); a klayout exit other than 0 raises `CalledProcessError`, `run_drc.py` stops
  with a traceback and exit 1.
- `--density_thr T`: passed to every deck as `-rd threads=T`; the decks call `threads(T)`. KLayout's
  DRC engine hands that count to the deep-mode shape store (`@dss.threads = @tt`) and to the
  tiling processor (the maximal deck's density-type rules). T > 0 starts T worker threads beside
  the main thread; T = 0 does the work in the main thread. Sampled every 0.05 s from
  `/proc/<pid>/status` over a run of the maximal deck alone: T = 0: 1 thread throughout;
  T = 1: up to 3; T = 8: up to 17. Over a whole `drc.sh` run as it is now, every klayout
  process (version check, main deck, maximal deck, the violation counter) had 1 thread.
- The kit's PCell library (its `$TMPDIR/<module>_pre.py` files, which race between parallel
  runs: `layout.sh` gives each run its own `TMPDIR`) is not loaded in the DRC at all: `klayout -b`
  implies `-rx` (no autorun macros), and `RBA::Library.library_names` there is `["Basic"]`, also
  with `KLAYOUT_PATH` set to the kit's `libs.tech/klayout` or its `tech` folder.
- The deck: the main and maximal decks run in deep (hierarchical) mode in either form; the rules
  are the same. The form changes how they are scheduled, not what they check.

## Cause

The hang and the crash sit in KLayout's multi-threaded deep mode: a worker-thread pool that
the deck's `threads(n)` starts in every deck process (in the recipe's runs 8 workers in each of up
to 8 processes on 8 cores). They struck about 1 run in 10 of an unchanged layout, that is, they
depend on how the threads were scheduled, not on the input: a race. KLayout has had such races in
threaded deep mode before (KLayout issue #826, a missing mutex; #1907, "iHP DRC causes segfaults
randomly", this kit's maximal deck, closed in 2024 after a KLayout patch), and others run KLayout DRC single-threaded
for the same reason (TinyTapeout tt-support-tools PR #160). It was not reproduced here: 16 full runs
in the recipe's form (series A, `--mp=3 --density_thr=8` on 3 cores, 39-82 s each) and 60 runs
of the maximal deck alone with 8 threads (series B, three streams of 20 on 3 cores, 15.4-25.9 s)
all completed, clean, with exit 0. At 1 in 10 per run, 76 clean runs happen with probability
about 0.03 %; the rate on this machine, with at most 3 cores in use, is clearly lower than on
the recipe's fully loaded 8 cores.

## The form drc.sh runs: no concurrency at all

`run_drc.py --mp=1 --density_thr=0 --no_density`: one klayout process at a time, each with one
thread. With one thread no thread waits for another and no result depends on how threads were
scheduled: the race behind the hang and the exit crash has no second thread to race with. A crash is still caught and run again,
bounded by a count (`IVTRAK_DRC_RETRIES`, default 1; `tests/drc_crash.sh` plants one), and both
decks must log their completion line; violations are counted from the report.

It is also faster: the two deck processes replace 38 (each reads the layout and starts the
engine). Same 3 cores, runs alternating, `scripts/drc.sh` of 20e6601 (`--mp 4`, threads 1, its
time limit removed) against today's: 48.4 / 72.3 / 43.5 s against 27.2 / 21.3 / 17.1 s.

## The count: 20 full-deck runs in a row

```sh
taskset -c 5,6,7 tests/drc_repeat.sh 20 fast200_nmos     # 2026-12-17 08:45-08:51 UTC, 3 cores
```

Layout `build/fast200_nmos/layout/th_fast200_nmos.gds` of this commit's generator (77.52 x
70.10 um), KLayout 0.30.8. Each row is one `scripts/drc.sh` run: main deck (every rule table) and
`sg13g2_maximal`, `--no_density`; the decks' own times are those their logs give. The machine ran
other work beside it (load 9-14 on 8 cores).

| run | wall s | violations | exit | attempts | main deck s | maximal deck s |
|---:|---:|---:|---:|---:|---:|---:|
| 1 | 15.8 | 0 | 0 | 1 | 4.48 | 5.34 |
| 2 | 18.7 | 0 | 0 | 1 | 4.78 | 7.67 |
| 3 | 16.4 | 0 | 0 | 1 | 4.83 | 5.43 |
| 4 | 17.6 | 0 | 0 | 1 | 4.85 | 6.59 |
| 5 | 16.6 | 0 | 0 | 1 | 4.82 | 5.88 |
| 6 | 18.1 | 0 | 0 | 1 | 4.81 | 5.98 |
| 7 | 19.3 | 0 | 0 | 1 | 7.11 | 5.73 |
| 8 | 20.1 | 0 | 0 | 1 | 5.26 | 6.62 |
| 9 | 25.0 | 0 | 0 | 1 | 6.83 | 8.72 |
| 10 | 20.2 | 0 | 0 | 1 | 4.87 | 8.67 |
| 11 | 17.7 | 0 | 0 | 1 | 4.93 | 6.59 |
| 12 | 18.5 | 0 | 0 | 1 | 5.09 | 6.69 |
| 13 | 18.5 | 0 | 0 | 1 | 5.3 | 7.05 |
| 14 | 21.3 | 0 | 0 | 1 | 5.58 | 8.04 |
| 15 | 19.8 | 0 | 0 | 1 | 5.88 | 6.67 |
| 16 | 15.2 | 0 | 0 | 1 | 4.37 | 4.92 |
| 17 | 23.0 | 0 | 0 | 1 | 4.63 | 11.23 |
| 18 | 22.1 | 0 | 0 | 1 | 5.64 | 9.32 |
| 19 | 20.2 | 0 | 0 | 1 | 7.65 | 6.19 |
| 20 | 21.5 | 0 | 0 | 1 | 5.75 | 7.8 |

20 of 20 completed on the first attempt with exit 0 and 0 violations; wall 15.2-25.0 s (mean
19.3 s). None hung, none crashed.

## LVS

The kit's LVS deck sets no thread count and `run_lvs.py` passes none, so its deep mode runs with
KLayout's default of one worker thread beside the main thread (sampled: up to 3 threads in the
LVS process). Setting it to 0 would mean editing the kit's deck; no hang of the LVS has been
recorded, and `scripts/lvs.sh` has no time limit either. 20 runs of `scripts/lvs.sh fast200_nmos`
in a row on the same 3 cores (2026-12-17 09:17 UTC): 20 PASS, 7.1-11.0 s (mean 8.4 s).
