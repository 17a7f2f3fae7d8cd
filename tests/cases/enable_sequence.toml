# Enable and drive sequences after steady state. en low for a short gap restarts the stage on vdd_main's
# overshoot, and a drive that stops while en is high leaves one M1 on, so both overstress M2. The port table's
# rules (en low for at least 12 periods before it rises again, en low before the drive stops) are held here.

[[case]]
name = "short_enable_gap"
corner = "fast_cold"
k = 0.6
gap_periods = 3
stress_over_v = 2.4

[[case]]
name = "enable_gap_of_the_rule"
corner = "fast_cold"
k = 0.6
gap_periods = 12
stress_at_most_v = 2.4

[[case]]
name = "drive_held_while_enabled"
corner = "typical"
k = 0.626
hold_periods = 5
stress_over_v = 2.4
