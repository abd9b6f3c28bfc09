# nodummy: the P side's dummy switch MDP removed from a copy of the generated Magic script (its
# wiring stays). LVS must fail: a device of the schematic is missing.
set what  "dummy switch MDP removed"
set view  magic
set check lvs
proc damage {text} {
    return [faults::drop_lines $text {^magic::gencell \S+ MDP } {^place_centred MDP }]
}
