.. Written by python3 -m aquastack.am_study (make am-study) from its runs in build/am_study; do not edit.

AM sweep of the main supply
===========================

The am bench (``build/benches/am.spice``, which signoff runs as the bench ``am``) starts like the power bench:
the same package model, K lines and idle start, with vdd_main ramped to V_main,max and ``en`` rising ten
carrier periods in. vdd_main is then stepped down in one transient. The top step is held for {{ first }}
periods after the enable. Each further step is reached by a ramp of {{ ramp }} periods and held for
{{ hold }}. The staircase's corners lie a quarter period off the drive's edges. ``in_n`` is written as the
complement of ``in_p``, from the same times, because two pulse sources that meet at an edge from different
delays drift a rounding apart and stopped the 62-step sweep at 477 ns with a time step too small.

``python3 -m aquastack.measure am`` takes each step's last two groups of {{ group }} periods. The fundamental of
``v(load_p) - v(load_n)`` over those two groups gives the step's amplitude, and its phase against the
fundamental of ``v(in_p) - v(in_n)`` over the same periods gives the step's phase. The change between the two
groups is the step's settling. The AM range is the widest interval of steps from the top whose every amplitude
lies within {{ limits.FIT_DB | round(1) }} dB of the least-squares line of amplitude against supply over that
interval. range_db is 20 log10 of the amplitude ratio of its ends, and ampm_deg is the spread of the unwrapped
phase over the same steps. settling_db is the worst step's settling. The measurement fails, naming the step,
on a step missing from the waveform, on two steps more than {{ limits.STEP_DB | round(1) }} dB of supply
apart, on a step shorter than two groups, on a last step less than {{ limits.DEPTH_DB | round(0) | int }} dB of
amplitude below the top step's, and on a step of the range that has not settled to {{ limits.SETTLED_DB }} dB.

The sign-off sweep has {{ signoff_steps }} steps of {{ "%.4f" | format(signoff_step_db) }} dB of supply
(a ratio of 0.8913 each, rounded up so that no step exceeds 1 dB), from 1.05 V to
{{ "%.4f" | format(results.typical.signoff.steps[-1].supply) }} V. The study adds a fine sweep of
{{ fine_steps }} steps of {{ "%.4f" | format(fine_step_db) }} dB to
{{ "%.4f" | format(results.typical.fine.steps[-1].supply) }} V, the first step 30 dB or more below V_main,max.
The bench prints past_range_steps, the steps of the sweep below the range's last step, and the own row
am_range_ended holds it to at least 2 at every corner, so that a range which reaches the end of the sweep, and
so reads the sweep's length, fails.

Figures
-------

All figures are from ``make am-study`` at commit {{ made.commit }}, on the schematic of class_e_pa, with
{{ made.jobs }} runs at once, one ngspice thread each. The sign-off sweep is the deck that signoff runs, so its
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
{% for corner in corners %}
{% set run = results[corner].signoff %}
   * - {{ corner }}, sign-off sweep
     - {{ "%.2f" | format(run.figures.range_db) }}
     - {{ "%.1f" | format(run.figures.ampm_deg) }}
     - {{ "%.4f" | format(run.figures.settling_db) }}
     - {{ "%.2f" | format(run.figures.depth_db) }}
     - {{ run.figures.range_steps | int }} of {{ run.steps | length }}
     - {{ run.seconds | round | int }}
{% endfor %}
{% for corner in corners %}
{% set run = results[corner].fine %}
   * - {{ corner }}, fine sweep
     - {{ "%.2f" | format(run.figures.range_db) }}
     - {{ "%.1f" | format(run.figures.ampm_deg) }}
     - {{ "%.4f" | format(run.figures.settling_db) }}
     - {{ "%.2f" | format(run.figures.depth_db) }}
     - {{ run.figures.range_steps | int }} of {{ run.steps | length }}
     - {{ run.seconds | round | int }}
{% endfor %}

{% if signoff_past | min >= 2 %}
On the sign-off sweep the range ends inside the sweep at every corner, with {{ signoff_past | min | int }} to
{{ signoff_past | max | int }} steps below its last step, so range_db is the range that the stage holds on 1 dB steps.
{% else %}
On the sign-off sweep the range reaches to within {{ signoff_past | min | int }} steps of the sweep's end at some
corner, so there range_db is set by how far the sweep goes and not by the stage, and am_range_ended fails.
{% endif %}

The am rows on the sign-off sweep, on the schematic:

.. list-table::
   :header-rows: 1
   :widths: 22 22 22 34

   * - Row
     - Worst of the three corners
     - Limit
     - Verdict
{% for row in verdicts %}
   * - {{ row.name }}{{ " (stretch)" if row.stretch }}
     - {{ "%.4g" | format(row.worst) }} {{ row.unit }} at {{ row.corner }}
     - {{ "at least" if row.sense == "min" else "at most" }} {{ row.bound }} {{ row.unit }}
     - {{ "met at every corner" if row.met else "missed" }}
{% endfor %}

.. figure:: figures/{{ figure }}

   Amplitude and phase of the fine sweep against vdd_main at the three corners; the dotted lines mark the
   bottom of each corner's AM range. Drawn by ``make am-study`` at commit {{ made.commit }}.

What ends the range
-------------------

{% set typical = summaries.typical %}
At V_main,max the stack works as designed: at typical int swings from {{ "%.2f" | format(typical.top.int_min) }}
to {{ "%.2f" | format(typical.top.int_max) }} V, and M2's gate to source falls to
{{ "%.2f" | format(typical.top.top_vgs_min) }} V in the off half-cycle, so M2 turns off and takes
{{ "%.2f" | format(typical.top.top_vds_max) }} V of drain to source. M2 turns off once int nears vg_top less its
threshold, and vg_top stays at 2.0 V while the supply falls. So once the drain's peak no longer reaches that
level, from {{ "%.3f" | format(typical.always_on.supply) }} V down, M2's drain to source stays under
{{ "%.3f" | format(typical.always_on.top_vds_max) }} V: M2 no longer
turns off and is a series resistance in a single-switch class-E stage. That change bends the curve near the
top, which lies {{ "%+.2f" | format(typical.top.off_line_db) }} dB off the fine sweep's line at typical, and it
turns the phase: by the supply at which M2 stays on, {{ "%.1f" | format(typical.always_on_db) }}
dB below V_main,max, the phase has moved by {{ "%.1f" | format(typical.always_on.phase | abs) }} of the sign-off
sweep's {{ "%.1f" | format(results.typical.signoff.figures.ampm_deg) }} degrees.

Towards the bottom of the fine sweep the amplitude falls more slowly than a line. At the last step of the fine sweep,
{{ "%.3f" | format(typical.last.supply) }} V, it is {{ "%.3f" | format(typical.last.amplitude) }} V against
{{ "%.3f" | format(typical.last_line) }} V on the line, and the phase keeps turning
({{ "%.1f" | format(typical.last.phase) }} degrees from the top step's). The output does not go to zero with the
supply. The likely cause is the drive reaching the output through the switches' and the driver's capacitances,
which does not scale with vdd_main: M1's gate swings by the full 1.2 V at every supply. No run with vdd_main at
0 V was made to measure that floor alone. The range ends where the steps above the floor first lie more than
1 dB over the line of the steps above them:
{% for corner in corners %}
{% set one = summaries[corner] %}
at {{ corner }} after {{ one.inside | length }} steps, at {{ "%.3f" | format(one.inside[-1].supply) }} V, with
the next step {{ "%.3f" | format(results[corner].fine.widened_db) }} dB off the line of the widened
interval{{ "." if loop.last else ";" }}
{% endfor %}

So the range that the stage holds is {{ "%.1f" | format(fine_ranges | min) }} to {{ "%.1f" | format(fine_ranges | max) }} dB
on the fine sweep and {{ "%.1f" | format(signoff_ranges | min) }} to {{ "%.1f" | format(signoff_ranges | max) }} dB on
the sign-off sweep, whose steps are twice as coarse. The AM-PM of the stage comes first from the top switch, while
M2 stops turning off, and then from the floor at the bottom. Even the first 10 dB of amplitude, the least range that
am_range allows, turn the phase by more than 10 degrees:
{% for corner in corners %}{{ "%.1f" | format(summaries[corner].ten_db.phase | abs) }} at {{ corner }}{{ ", " if not loop.last else "." }}{% endfor %}
 A top gate bias that follows vdd_main, so that M2 keeps turning off, is the
first thing to try; it was not tried, and the stretch row stands unmet.
