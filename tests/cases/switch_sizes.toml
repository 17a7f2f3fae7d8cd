# Design description that is a test case: switch sizes at the generator's limits, and a stacked pair of
# two unequal switches.

[block]
name = "switch_sizes"

[switch.narrow]
finger_width = "1 um"
fingers = 3
length = "0.13 um"
trunk_width = "1 um"
dc_current = "1 mA"

[switch.single]
finger_width = "2 um"
fingers = 1
length = "0.13 um"
trunk_width = "1 um"
dc_current = "0.5 mA"

[switch.long]
finger_width = "10 um"
fingers = 40
length = "0.2 um"
trunk_width = "2 um"
dc_current = "12 mA"

[body_resistor]
width = "0.5 um"
length = "8 um"

[spacing]
isolation_gap = "1.4 um"
guard_gap = "1.5 um"

[[cell]]
name = "isolated_switch_narrow"
primitive = "isolated_switch"
switch = "narrow"

[[cell]]
name = "isolated_switch_single"
primitive = "isolated_switch"
switch = "single"

[[cell]]
name = "isolated_switch_long"
primitive = "isolated_switch"
switch = "long"

[[cell]]
name = "stacked_pair_unequal"
primitive = "stacked_pair"
bottom = "narrow"
top = "long"
