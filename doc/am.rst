.. Written by python3 -m aquastack.am_study (make am-study) from its runs in build/am_study; do not edit.

AM sweep of the main supply
===========================

The am bench (``build/benches/am.spice``, which signoff runs as the bench ``am``) starts like the power bench:
the same package model, K lines and idle start, with vdd_main ramped to V_main,max and ``en`` rising ten
carrier periods in. vdd_main is then stepped down in one transient. The top step is held for 40
periods after the enable. Each further step is reached by a ramp of 4 periods and held for
24. The staircase's corners lie a quarter period off the drive's edges. ``in_n`` is written as the
complement of ``in_p``, from the same times, because two pulse sources that meet at an edge from different
delays drift a rounding apart and stopped the 62-step sweep at 477 ns with a time step too small.

``python3 -m aquastack.measure am`` takes each step's last two groups of 5 periods. The fundamental of
``v(load_p) - v(load_n)`` over those two groups gives the step's amplitude, and its phase against the
fundamental of ``v(in_p) - v(in_n)`` over the same periods gives the step's phase. The change between the two
groups is the step's settling. The AM range is the widest interval of steps from the top whose every amplitude
lies within 1.0 dB of the least-squares line of amplitude against supply over that
interval. range_db is 20 log10 of the amplitude ratio of its ends, and ampm_deg is the spread of the unwrapped
phase over the same steps. settling_db is the worst step's settling. The measurement fails, naming the step,
on a step missing from the waveform, on two steps more than 1.0 dB of supply
apart, on a step shorter than two groups, on a last step less than 12 dB of
amplitude below the top step's, and on a step of the range that has not settled to 0.05 dB.

The sign-off sweep has 31 steps of 0.9995 dB of supply
(a ratio of 0.8913 each, rounded up so that no step exceeds 1 dB), from 1.05 V to
0.0348 V. The study adds a fine sweep of
62 steps of 0.4996 dB to
0.0329 V, the first step 30 dB or more below V_main,max.
The bench prints past_range_steps, the steps of the sweep below the range's last step, and the own row
am_range_ended holds it to at least 2 at every corner, so that a range which reaches the end of the sweep, and
so reads the sweep's length, fails.

Figures
-------

All figures are from ``make am-study`` at commit 86a0d80, on the schematic of class_e_pa, with
4 runs at once, one ngspice thread each. The sign-off sweep is the deck that signoff runs, so its
three rows are the am rows of ``signoff run`` at the same commit.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - range_db (at least 10)
     - ampm_deg (at most 10)
     - settling_db (at most 0.05)
     - depth of the last step, dB
     - steps in the range, of the sweep's
     - run time, s
   * - typical, sign-off sweep
     - 20.44
     - 25.6
     - 0.0029
     - 28.91
     - 21 of 31
     - 255
   * - slow_hot, sign-off sweep
     - 24.00
     - 29.4
     - 0.0022
     - 28.89
     - 25 of 31
     - 275
   * - fast_cold, sign-off sweep
     - 18.59
     - 26.2
     - 0.0018
     - 28.73
     - 19 of 31
     - 248
   * - typical, fine sweep
     - 20.91
     - 26.4
     - 0.0014
     - 29.23
     - 42 of 62
     - 491
   * - slow_hot, fine sweep
     - 24.89
     - 31.7
     - 0.0010
     - 29.22
     - 51 of 62
     - 439
   * - fast_cold, fine sweep
     - 19.55
     - 27.6
     - 0.0009
     - 29.02
     - 39 of 62
     - 407

On the sign-off sweep the range ends inside the sweep at every corner, with 6 to
12 steps below its last step, so range_db is the range that the stage holds on 1 dB steps.

The am rows on the sign-off sweep, on the schematic:

.. list-table::
   :header-rows: 1
   :widths: 22 22 22 34

   * - Row
     - Worst of the three corners
     - Limit
     - Verdict
   * - am_range
     - 18.59 dB at fast_cold
     - at least 10 dB
     - met at every corner
   * - am_settling
     - 0.002862 dB at typical
     - at most 0.05 dB
     - met at every corner
   * - ampm (stretch)
     - 29.45 degrees at slow_hot
     - at most 10 degrees
     - missed
   * - am_range_ended
     - 6 steps at slow_hot
     - at least 2 steps
     - met at every corner

.. figure:: figures/am_sweep.png

   Amplitude and phase of the fine sweep against vdd_main at the three corners; the dotted lines mark the
   bottom of each corner's AM range. Drawn by ``make am-study`` at commit 86a0d80.

What ends the range
-------------------

At V_main,max the stack works as designed: at typical int swings from 0.04
to 1.66 V, and M2's gate to source falls to
0.39 V in the off half-cycle, so M2 turns off and takes
1.75 V of drain to source. M2 turns off once int nears vg_top less its
threshold, and vg_top stays at 2.0 V while the supply falls. So once the drain's peak no longer reaches that
level, from 0.584 V down, M2's drain to source stays under
0.061 V: M2 no longer
turns off and is a series resistance in a single-switch class-E stage. That change bends the curve near the
top, which lies +0.25 dB off the fine sweep's line at typical, and it
turns the phase: by the supply at which M2 stays on, 5.5
dB below V_main,max, the phase has moved by 13.3 of the sign-off
sweep's 25.6 degrees.

Towards the bottom of the fine sweep the amplitude falls more slowly than a line. At the last step of the fine sweep,
0.033 V, it is 0.096 V against
0.047 V on the line, and the phase keeps turning
(-52.2 degrees from the top step's). The output does not go to zero with the
supply. The likely cause is the drive reaching the output through the switches' and the driver's capacitances,
which does not scale with vdd_main: M1's gate swings by the full 1.2 V at every supply. No run with vdd_main at
0 V was made to measure that floor alone. The range ends where the steps above the floor first lie more than
1 dB over the line of the steps above them:
at typical after 42 steps, at 0.104 V, with
the next step 1.017 dB off the line of the widened
interval;
at slow_hot after 51 steps, at 0.062 V, with
the next step 1.049 dB off the line of the widened
interval;
at fast_cold after 39 steps, at 0.124 V, with
the next step 1.037 dB off the line of the widened
interval.

So the range that the stage holds is 19.5 to 24.9 dB
on the fine sweep and 18.6 to 24.0 dB on
the sign-off sweep, whose steps are twice as coarse. The AM-PM of the stage comes first from the top switch, while
M2 stops turning off, and then from the floor at the bottom. Even the first 10 dB of amplitude, the least range that
am_range allows, turn the phase by more than 10 degrees:
15.4 at typical, 12.9 at slow_hot, 17.8 at fast_cold. A top gate bias that follows vdd_main, so that M2 keeps turning off, is the
first thing to try; it was not tried, and the stretch row stands unmet.
