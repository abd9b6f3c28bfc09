# swb_skew_past: the pmos gate line SWB made to lead SW by 1.5 times the lead the hand model's skew
# budget allows (cells::switch_tg: tg_skew_lo_s, the skew at which the predicted change reaches its
# limit at the worst corner), in a copy of the generated SPICE netlist: driver_tg's one-stage MKN/MKP
# widened to the width whose predicted 50 % crossing (the kit's delay law drv1_rise, kitfit/delay.sp)
# comes that much before SW's. The hold decks run on the copy; the specification check must fail
# the hold-step change row. For the transmission-gate members only (switch kind tg).
set what  "SWB leads SW by 1.5 x the skew budget's lead: MKN, MKP widened in the schematic netlist"
set view  spice
set check spec
set decks hold_*
set row   hold_step_change
set kinds tg
set skew_of_budget 1.5
proc damage {text} { return [faults::skew_swb $text $::skew_of_budget] }
