# pmos_nodummy: the P side's pmos dummy switch MDBP removed from a copy of the generated Magic script
# (its wiring, its gate stub and the NWell stay). LVS must fail: a device of the schematic is
# missing. For the transmission-gate members only (switch kind tg).
set what  "pmos dummy switch MDBP removed"
set view  magic
set check lvs
set kinds tg
proc damage {text} {
    return [faults::drop_lines $text {^magic::gencell \S+ MDBP } {^place_centred MDBP }]
}
