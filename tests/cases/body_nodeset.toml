# The perturbed case of the design review's R7-3: 0.3 nH and 0.2 ohm added between the vdd_drv bond wire and
# the block, at fast_cold with k at the low end of the rows. The bodies' nodesets must hold every isolated
# switch's body at its source at t = 0, and the run must stay under the stress limit.
corner = "fast_cold"
k = 0.6
route_inductance = "0.3n"
route_resistance = 0.2
body_offset_max_v = 0.1
stress_max_v = 2.4
