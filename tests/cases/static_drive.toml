# The static-drive start: en high and in_p high from the operating point at t = 0, with vdd_main already at
# V_main,max, so both chokes feed M1 of half p through the intermediary windings. Its stress must exceed the limit.
start = "static"
corner = "typical"
stress_over_v = 2.4
