# swb_skew_inside: the twin of swb_skew_past inside the budget: SWB made to lead SW by half the lead
# the hand model's skew budget allows (MKN, MKP widened by the same law). The hold decks run on the
# copy; the specification check must pass (the hold-step change within its limit at every corner).
# For the transmission-gate members only (switch kind tg).
set what  "SWB leads SW by 0.5 x the skew budget's lead: MKN, MKP widened in the schematic netlist"
set view  spice
set check spec
set decks hold_*
set row   hold_step_change
set kinds tg
set expect pass
set skew_of_budget 0.5
proc damage {text} { return [faults::skew_swb $text $::skew_of_budget] }
