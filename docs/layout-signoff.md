# Layout and sign-off of th_<variant>

`tcl/layout.tcl` writes a Magic script that draws the whole block from `netlist::devices $p`
(floorplan and routing are computed from the device sizes; see the comment at the top of the file).
All sign-off scripts read only `build/<v>/` (plus the kit) and write to `build/<v>/signoff/`,
`build/<v>/pex/`; a check given another layout folder (a planted fault's copy) writes beside it. Each prints one final line and exits non-zero on failure.

| script | what | typical time (8-core host, 4 used) |
|---|---|---|
| `scripts/layout.sh V` (`scripts/magic_gds.sh DIR CELL` builds a Magic script in its folder) | generator -> Magic (kit gencells + npn13G2 KLayout PCell read-only) -> `layout/th_V.gds`, PNG `build/V/th_V.png` | 6 s |
| `scripts/drc.sh V [LAYOUT_DIR]` | kit `run_drc.py`, main + maximal deck, `--no_density`, in the form without concurrency (`--mp 1 --density_thr 0`: one klayout at a time, no KLayout worker threads; `docs/drc-stability.md`); counts the .lyrdb; both decks must report completion; a crash is retried at most `IVTRAK_DRC_RETRIES` (1) times; no time limit | 15 s alone on the machine, 20-30 s beside other work (was 25-32 s with `--mp 4`: 116 s of CPU, 54-60 s with `--mp 2`: 113 s of CPU) |
| `scripts/lvs.sh V [LAYOUT_DIR [CDL]]` | the CDL's `.subckt` line in the declared pin order (`netlist::pins`); kit `run_lvs.py --run_mode=deep` vs `netlist/th_V.cdl`; lvsdb read back; finger counts | 8 s |
| `scripts/guardring.sh V [LAYOUT_DIR]` | closed contacted p+ ring with Metal1 around all devices (VSS-labelled), every npn inside an HBT-only ring (one ring per side around its HBT array) | 2 s |
| `scripts/centroid.sh V [LAYOUT_DIR]` | hold-cap units (MIM 36/0) on OUTP/OUTN by connectivity, equal count and size, centroids within 0.01 um, P/N alternating along rows and columns; prints the P/N map (below) | 2-3 s |
| `scripts/pex.sh V` | Magic C (coupling) and RC extraction, both on a flattened copy (the hierarchical C extraction of fast200_tg named two hold-cap bottom plates `CHP1/C2` instead of VSS: its merge lines referred to a pmos gencell node `w_n296_267#` that the gencell's own extraction does not have, which broke the substrate's chain; flattened, fast200_nmos's extracted netlists came out byte-identical), with a patched tech copy; the RC netlist's `.op` against the schematic; RC or the stage fails naming why (no C-only fallback, `tests/pex_rc.sh`) | 2-3 s |
| `tests/faults.sh V` | every planted fault of `tests/faults/` on a copy (table in the README), and each copying path undamaged (its twin) | in CI each fault and twin is one job of the post-layout pool (`tests/faults.sh V jobs`), and the faults stage prints the `report`; 174 s alone on 4 cpu |
| `scripts/layout_sweep.sh V [--drc]` | the generator on the sizes of `tests/cases/layout_sweep.tcl` (layout, LVS, guard ring, common centroid) | 40 s (150 s with DRC); 67 s with the centroid check on 2 cpu |

**Common-centroid check (`scripts/centroid.py`).** Each MIM polygon (36/0) is one cap_cmim unit.
Its net comes from connectivity, not from its place: `pya.LayoutToNetlist` on the flattened cell
connects MIM -> Vmim (129/0, and TopVia1 125/0 inside the MIM, as the kit's LVS deck does) ->
TopMetal1 (126/0) -> TopVia2 (133/0) -> TopMetal2 (134/0) and the metal stack below it (Metal1..Metal5
and their vias; the MIM is not joined to its Metal5 bottom plate), and the two nets are those of
the pin labels OUTP and OUTN (Magic writes them on TopMetal2's text layer 134/25, the LVS deck's
pins). PASS needs every unit on OUTP or OUTN (two different nets), as many on each, all of one
size; the area-weighted centroids of the two sides within 0.01 um (the generator's 0.005 um grid
lets each unit centre sit one step off in x and y, so rounding alone parts the centroids by up to
0.007 um; a misplaced unit moves them by micrometres); and the units on a full grid whose rows and
columns alternate P/N. It prints the centroids, their offset and the P/N map, e.g. for the clean
`fast200_nmos` (`N P` over `P N`) and for `ccswap` (`P P` over `N N`, offset 16.9 um).
The P/N map of the generator comes from one place, `layout::cap_map`; the `ccswap` fault (an edit of a
scratch copy of the sources) only changes that map (the two units of column 0 trade rows) and `draw_caps` routes any map, so the fault is DRC-,
LVS- and guard-ring-clean. The check also fails a layout whose caps are not paired: on `caphalf`
(one P unit of half length) it reports `units not all the same size` (and the centroid offset,
4.0 um). An odd number of units per side has no common centroid on 2 rows (each row would need
half of a side's units); the check then FAILs with `no common centroid exists for 3 unit(s) per
side on a 2 x 3 grid` (sweep cases `s_odd`, k = 3, and `s_small`, k = 1), which
`layout_sweep.sh` prints and does not count; `s_large` (k = 4) passes.

Environment: `IVTRAK_MAXCPU` (default 4) caps parallel KLayout work; `IVTRAK_DRC_RETRIES` (1)
bounds the runs after a KLayout crash in the DRC; `IVTRAK_BUILD` (default `build`) is the build root
(the tests use scratch ones). No stage has a time limit: every run is bounded by what it does
(decks, periods, points, retries), never by seconds.

**Extraction: RC or fail.** `pex.sh` fails, naming why, when Magic's RC run exits non-zero, writes
no RC netlist, writes one with other pins than the schematic's, or when the RC netlist's `.op`
does not agree with the schematic's (`pex_op.sh`); the C netlist is only the source of the
devices-only netlist. `tests/pex_rc.sh` puts a `magic` stand-in first on PATH that writes no RC
netlist, then one that plants a 100 Ohm resistor from OUTP to VSS in it, and requires the stage to
fail with those reasons (and to pass with Magic as installed).

Kit problems worked around (kit left unchanged):
- Magic npn13g2 generator fails KLayout DRC (IHP-Open-PDK #780): the KLayout PCell is written to
  GDS at run time (`scripts/npn_gds.py`, geometry checked against `npn.expect`) and read read-only.
- Magic extraction of the npn: floating emitter (#994) and swapped we/le (#1010, fixed upstream by
  PR #1128): `pex.sh` patches a copy of the tech in `build/V/pex/tech_patched` (2 edits, checked).
- The sg13_lv_nmos gencell with l = 0.5 um and via'd gates draws its S/D Metal2 0.15 um from the
  gate Metal2 bar (M2.b): gates are contacted in Metal1 only (`viagate 0`), vias added by the layout.
- Narrow one-finger gencells leave Metal1 below the minimum area (M1.d): the layout widens them.
- KLayout LVS folds MOS fingers and does not compare ng: `scripts/lvs_fingers.py` does.
- `run_drc.py` starts threads = CPU count in every deck process: `--density_thr` sets them (0: no
  worker threads; `docs/drc-stability.md`). With `--mp` > 1 it logs a failed deck process as
  "generated an exception" and still exits 0 with a merged report of the decks that ran; with
  `--mp 1` a failed klayout raises (traceback, exit 1), which `drc.sh` reads as a crash.
- The kit's PCell library writes `$TMPDIR/<module>_pre.py` and deletes it: parallel KLayout runs
  sharing /tmp race; `layout.sh` gives each run its own TMPDIR.
- Magic `extresist` may leave no node of a net's plain name: `pex.sh` adds a 1 mOhm probe resistor.
- Magic writes the extracted R and C elements in an order (and with names) that changes from run to
  run, which moved the simulated figures by about 1 uV: `pex.sh` sorts them and renames them in order.
