# The specification of ivtrak

The specification is the project's own document: its limits never change (`tests/spec_frozen.tcl`
holds every one to its value and fails on a move of one part in 10^12 either way). Files:

| file | what |
|---|---|
| `spec.tsv` | the table: binding and stretch rows, figure, comparison, limit, unit, corners, definition |
| `family.tsv` | the ten members the specification asks for: nmos / transmission-gate switch x direct / Miller-capacitor hold x 200 MS/s / 10 MS/s precision sizing, a bootstrapped-switch member and a 3.3 V member |
| `faults.tsv` | the planted faults the sign-off must catch, each with the check that must catch it |
| `unmet.tsv` | the unmet list: every figure not met (binding or stretch), every member not built, every fault not planted yet, every stage of a built member not built yet (`stage:layout`, `stage:signoff`, `stage:pex`) |

## Binding rows (held at every corner they name, on the schematic and on the extracted layout)

| row | limit | what it means |
|---|---|---|
| offset_sigma | <= 2 mV | sigma of the held differential output at zero differential input over a fixed-seed Monte Carlo run of the kit's local-mismatch sections; tt only, since the kit's mismatch sections are typical ones |
| hold_step | <= 1 mV | the largest differential hold step (pedestal) over five DC input levels from -FS to +FS |
| hold_step_change | <= 0.5 mV | its change (max - min) over those levels: the signal-dependent part that distorts |
| sfdr | >= 50 dB | SFDR by the lecture's beat test ("A Popular Method for Testing S/Hs"), on a coherent record |
| settling | <= 0.5 Tclk | from the start of track to 0.1 % of a full-scale differential step, both directions |
| supply_current | <= 5 mA | average VDD current, bias reference included, worst input level |
| hbt_vce | <= 1.6 V | every npn13G2 below its breakdown near 1.6 V, over every transient |
| hbt_vcb | <= 1.6 V | the same bound on VCB |

Stretch rows (droop, feedthrough in hold, SFDR near Nyquist, aperture jitter from transient noise,
single-ended hold step) are measured and printed, and a stretch miss fails no stage of its own (a
stretch row gates nothing). Like a binding miss it stands on the unmet list, which holds
every figure not met: the gate fails only when the list is wrong (a miss not on it, a listed row
that passes), and no release is cut while it holds the row.

Corners: tt (27 C, nominal supply), ss_hot (125 C, supply - 5 %) and ff_cold (-40 C, supply + 5 %),
with the kit's model sections of the same names (`tcl/kit.tcl`); a test reads every generated deck
and holds its sections, temperature and supply to them.

## Design checks beside the specification

Not rows of the table, and not on the unmet list: a FAIL fails the flow.
- `hbt_vce_bvceo`: every HBT's largest VCE at every corner against the guaranteed BVCEO of 1.4 V
  (SG13G2 Process Specification, section 3: npn13G2 BVCEO 1.4 V minimum, 1.6 V typical).
- `gate_fall_max`, `gate_fall_min`: the switch-gate fall at tt within 25 % of the edge the sizing
  designed the drivers for.

## Planted faults the sign-off must catch (`faults.tsv`)

A dummy switch removed and one hold capacitor halved (the specification names both), a key device
mis-sized, a net shorted, a net opened, a spacing cut, a guard-ring gap, a common-centroid swap,
the schematic's switch mis-sized (the specification check), one device's W and one device's L
one grid step past the LVS tolerance, and two ports swapped in the netlist's `.subckt` line. Each
is damage applied to a copy; a fault the flow does not plant yet stands on the unmet list.

## The unmet list and releases

A member may be built in steps: its schematic first (parameter set, cells, schematic benches at
every corner, datasheet with the schematic columns, its schematic faults), its layout, sign-off
and extraction later. Until then each missing stage stands on the list as `<member> stage:layout`,
`stage:signoff` or `stage:pex` with its reason; its datasheet has the schematic columns only, the
faults planted in the layout are not asked of it while `stage:layout` stands (its `spec`-checked
faults are), and a listed stage that has run (its stamp in the build) fails the gate. A fault of
`faults.tsv` names the switches it applies to (column `switch`: `all`, or a switch of
`family.tsv`, e.g. the SWB skew faults for `tgate` members).

Design checks of a member with a transmission-gate switch: `sw_skew_min`, `sw_skew_max`, the skew
of SWB's rise on SW's fall at the hold start at every corner within the hand model's skew budget
(`docs/tg-switch.md`).

`unmet.tsv` is empty only when every member is built and signed off, every binding row met and
every fault planted and caught. CI prints it with its row count; the gate (`tclsh tcl/ivtrak.tcl
unmet`, and the datasheet stage for the rows of a member) fails when a row is missing, when a
listed row now passes or its member is built, and when a row names an unknown member, row or
fault. No release is cut (`spec/released`) while the list holds a row, except a row that analysis
and three recorded attempts show out of reach: its `attempts` column names the docs/ file whose
section `## <member> <row>` holds the three `### Attempt N` records, and its best figure stays
printed.

## What does not apply

- The transistor-level write-and-read pattern test is for memories; a track-and-hold is not one.
- Density and fill rules are checked on a finished tile only; a front-end block is not one, so the
  kit's full DRC deck runs without them.
