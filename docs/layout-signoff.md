# Layout and sign-off of th_<variant>

`tcl/layout.tcl` writes a Magic script that draws the whole block from `netlist::devices $p`
(floorplan and routing are computed from the device sizes; see the comment at the top of the file).
All sign-off scripts read only `build/<v>/` (plus the kit) and write to `build/<v>/signoff/`,
`build/<v>/pex/` or `build/<v>/faults/<fault>/`. Each prints one final line and exits non-zero on failure.

| script | what | typical time (8-core host, 4 used) |
|---|---|---|
| `scripts/layout.sh V [FAULT]` | generator -> Magic (kit gencells + npn13G2 KLayout PCell read-only) -> `layout/th_V.gds`, PNG `build/V/th_V.png` | 6 s |
| `scripts/drc.sh V [FAULT]` | kit `run_drc.py`, full + maximal deck, `--no_density`; counts the .lyrdb; SIGKILL timeout + "generated an exception" guard, one retry | 25-32 s (`--mp 4`), 54-60 s (`--mp 2`) |
| `scripts/lvs.sh V [FAULT]` | kit `run_lvs.py --run_mode=deep` vs `netlist/th_V.cdl`; lvsdb read back; finger counts | 8 s |
| `scripts/guardring.sh V [FAULT]` | closed contacted p+ ring with Metal1 around all devices (VSS-labelled), own ring around every npn | 2 s |
| `scripts/pex.sh V` | Magic C (coupling) and RC (flattened copy) extraction with a patched tech copy; `.op` against the schematic | 2 s |
| `scripts/faults.sh V` | nodummy caphalf missize short open -> LVS, spacing -> DRC, ringgap -> guard ring | 60 s (4 cpu), 86 s (2 cpu) |
| `scripts/layout_sweep.sh V [--drc]` | the generator on the sizes of `tests/cases/layout_sweep.tcl` | 40 s (150 s with DRC) |

Environment: `IVTRAK_MAXCPU` (default 4) caps parallel KLayout work; `IVTRAK_DRC_THREADS` (1),
`IVTRAK_DRC_TIMEOUT` (300 s per attempt), `IVTRAK_LVS_TIMEOUT` (600 s), `IVTRAK_PEX_RC_TIMEOUT` (600 s).

Kit problems worked around (kit left unchanged):
- Magic npn13g2 generator fails KLayout DRC (IHP-Open-PDK #780): the KLayout PCell is written to
  GDS at run time (`scripts/npn_gds.py`, geometry checked against `npn.expect`) and read read-only.
- Magic extraction of the npn: floating emitter (#994) and swapped we/le (#1010, fixed upstream by
  PR #1128): `pex.sh` patches a copy of the tech in `build/V/pex/tech_patched` (2 edits, checked).
- The sg13_lv_nmos gencell with l = 0.5 um and via'd gates draws its S/D Metal2 0.15 um from the
  gate Metal2 bar (M2.b): gates are contacted in Metal1 only (`viagate 0`), vias added by the layout.
- Narrow one-finger gencells leave Metal1 below the minimum area (M1.d): the layout widens them.
- KLayout LVS folds MOS fingers and does not compare ng: `scripts/lvs_fingers.py` does.
- `run_drc.py` starts threads = CPU count in every deck process: `--density_thr` sets them.
- The kit's PCell library writes `$TMPDIR/<module>_pre.py` and deletes it: parallel KLayout runs
  sharing /tmp race; `layout.sh` gives each run its own TMPDIR.
- Magic `extresist` may leave no node of a net's plain name: `pex.sh` adds a 1 mOhm probe resistor.
- Magic writes the extracted R and C elements in an order (and with names) that changes from run to
  run, which moved the simulated figures by about 1 uV: `pex.sh` sorts them and renames them in order.
