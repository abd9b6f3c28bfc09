# Transmission-gate switch: first measurements (groundwork for the fast200_tg member)

Not a signed-off result: an exploration on fast200_nmos's schematic, written down so that the
transmission-gate member (spec/family.tsv: fast200_tg, on the unmet list) starts from measured
numbers. Measured 2026-12-17 with the kit's models, ngspice 45, the project's hold decks
(`build/fast200_nmos/benches/sch/hold_<corner>_l<level>.sp`) run on a copy of the schematic
netlist with, per side, an sg13_lv_pmos switch (EP/EN to OUTP/OUTN, bulk VDD, ng = 2, L 0.13 um)
and its half-width pmos dummy (D = S = hold node), their gates driven by the exact complements of
the block's own SW and SWD lines (behavioural sources in that copy only: V = VDD - v(SW),
VDD - v(SWD); no skew).

## The pmos does not conduct here

sg13_lv_pmos W = 10 um, L = 0.13 um, gate at 0 V, bulk at VDD = 1.4 V, 10 mV across it (tt), against
the nmos at VGS = 1.4 V:

| source level | pmos R x W | nmos R x W |
|---|---|---|
| 0.1 V | 5.5e10 ohm um | 555 ohm um |
| 0.3 V | 8.9e7 ohm um | 728 ohm um |
| 0.5 V | 1.9e5 ohm um | 1172 ohm um |
| 0.7 V | 1.0e4 ohm um | 3021 ohm um |

The followers' emitters sit at 0.1-0.5 V, where the pmos is in weak inversion (|Vtp| about 0.6 V):
the lecture's premise for a transmission gate (MOS Sample-and-Holds Basics: same size, the input in
the middle region, the same charges) does not hold, and the pmos adds no conductance.

## It does cancel the hold step's dependence on the input

Differential hold step at -FS / +FS (uV) and single-ended at -FS / +FS (P side, uV), Wp / Wn with
Wn = 5.46 um (fast200_nmos's switch), the pmos dummy Wp / 2:

| Wp / Wn | tt diff | ss_hot diff | ff_cold diff | tt P side |
|---|---|---|---|---|
| 0 (nmos only) | -212.8 / +212.8 | -164.6 / +164.6 | (see datasheet) | about +890 |
| 1.00 | -117.9 / +117.9 | -84.7 / +84.6 | - | +325 / +443 |
| 1.75 | -42.6 / +42.7 | -24.7 / +24.7 | -58.2 / +58.2 | +74 / +117 |
| 2.00 | -16.8 / +16.8 | -4.7 / +4.7 | -35.8 / +36.0 | -8 / +9 |
| 2.25 | +9.5 / -9.5 | +15.3 / -15.3 | -12.5 / +12.5 | -89 / -98 |
| 2.50 | +35.8 / -35.8 | +35.1 / -35.2 | +11.6 / -11.6 | -168 / -204 |

With Wp about 2.1-2.2 Wn the hold-step change over the input range falls from 426 uV (tt) to
about 20-30 uV at every corner, and the single-ended step from about 0.9 mV to tens of uV. The
mechanism: the pmos's overlap charge reaches the hold capacitor only after the nmos has turned off,
and the nmos turns off later for a lower input (SW must fall to vi + Vtn), so that charge varies
with the input against the nmos's own channel charge. It therefore rests on SW and its complement
switching together: the member needs its four phases (SW, SWB, SWD, SWDB) with a designed skew,
which the project's driver cell does not make yet. With the change limit (0.5 mV) this far away,
the nmos switch can grow for Ron (SFDR at ss_hot) before the change limit binds.

Not done yet (fast200_tg stays on the unmet list): the TG switch cell with its pmos dummy, a driver
cell with four matched phases from CK and its complement, their floorplan and layout, the skew
budget, benches, sign-off and the datasheet.
