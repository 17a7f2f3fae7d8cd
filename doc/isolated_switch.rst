Isolated switch and stacked pair
================================

The isolated switch is one multi-finger sg13_lv_nmos in a p-well of its own. The p-well is isolated from the
substrate by nBuLay under it and a 1.05 um NWell ring around it, which together are the kit's isolbox. A closed
ptap ring ties the p-well (the body) to an rhigh resistor, whose other end is on the source. A closed ptap guard
ring on the substrate surrounds the whole cell. The stacked pair places two of these side by side: the top switch
on the left with its well on its own source (int), and the bottom switch on the right with its well on vg_top.

.. list-table:: Ports of the isolated switch
   :header-rows: 1

   * - Port
     - Net
   * - d, s
     - drain and source, on trunks of Metal2 to Metal5 that end at the left and right edges
   * - g
     - gate, on Metal2 at the top edge
   * - w
     - the isolation well (NWell ring and nBuLay), on Metal2 at the top edge
   * - sub
     - the substrate guard ring, on Metal1

Layout
------

Magic's generator draws the transistor with its gates joined on Metal1 at both ends. Each contact stripe
carries a Metal2 and a Metal3 line over its whole length, with Via1 and Via2 all along it. Drain lines run
down to the drain trunk under the transistor, and source lines run up to the source trunk above it. The trunks
are 4 um wide on Metal2 to Metal5 at the PA size and leave the cell on all four metals. The gate leaves on
Metal2 left of the source trunk, where no stripe runs. The body resistor lies under the isolation ring, between
it and the guard ring.

Current and resistance at the PA size
-------------------------------------

The design description gives each switch a DC current that its metal must carry. For the PA switch this is
27 mA, from the planned 17 mW per half at 45 % drain efficiency from 1.4 V. The limits are the kit's 11-year
values at 105 C (SG13G2 Process Specification, section 2.15): 2 mA/um on Metal2 to Metal5, 0.6 mA for a line
of 0.2 to 0.3 um, 0.4 mA per via. The description reader refuses a trunk or a finger count that would exceed
them.

The table below is a hand calculation from the sizes that commit 6861cc4 draws for isolated_switch_pa, and
the design description and layout generator have not changed since. Its sheet resistances are the typical
values of the kit's Magic extraction file.

.. list-table:: Hand calculation, PA switch (80 fingers of 5 um), commit 6861cc4
   :header-rows: 1

   * - Path
     - Current
     - Capacity or resistance
   * - trunk, 4 um on four metals
     - 27 mA
     - 32 mA
   * - inner contact stripe, two fingers, 0.26 um of Metal2 and Metal3
     - 0.68 mA
     - 1.2 mA
   * - Via1 along one stripe, 11 cuts
     - 0.68 mA
     - 4.4 mA
   * - one trunk, 41 um by 4 um at 22 mohm/sq (four metals of 88 mohm/sq), current drawn in evenly
     -
     - about 0.08 ohm
   * - trunk from the transistor's end to the pad, 7.2 um by 4 um
     -
     - about 0.04 ohm
   * - 40 stripes in parallel, 3.3 um each on two metals
     -
     - about 0.015 ohm

So the metal adds roughly 0.13 ohm on each side, or 0.26 ohm to each switch, against an on-resistance near
1.5 ohm (the architecture's 621 ohm um at 1.2 V of gate drive, tt, over 400 um). No extraction has measured
these yet, because the project's own extracted netlist is not written.

Sizes
-----

The PA size (80 fingers of 5 um, L = 0.13 um) and a small size (4 fingers of 5 um) are cells of the block. The
test case ``tests/cases/switch_sizes.toml`` adds 3 fingers of 1 um, a single 2 um finger, 40 fingers of 10 um at
L = 0.2 um and a stacked pair of two unequal switches. ``make`` builds them beside the block's cells, signoff
runs DRC on them as cells of its own, and ``make own-lvs`` compares them.

Open points
-----------

- The top switch's nBuLay sits on int. If int swings below about -0.6 V it forward-biases into the substrate,
  and only p+ rings surround it. The power bench, when built, should print the minimum of int.
- The RF current is larger than the DC current. The rms switch current of an ideal class-E stage is about 1.5
  times its DC current (a textbook figure, not simulated here). The limits above are DC limits, and
  self-heating is not checked.
