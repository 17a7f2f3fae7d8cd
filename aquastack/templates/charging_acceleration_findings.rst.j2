{% set a = chosen.conventional %}
{% set b = chosen.uncoupled %}
{% set c = chosen.coupled %}
{% macro share(result) %}{{ "%.0f" | format(100 * result.typical.peaks.m1_vds / result.typical.peaks.drain) }} %{% endmacro %}
What the coupling buys or costs
-------------------------------

{% if a.score > c.score and a.score > b.score %}
On our process the conventional stack leads. At slow_hot (a) keeps {{ "%.2f" | format(a.score) }} dB of margin at
{{ "%.3f" | format(a.vdd) }} V, the best uncoupled inductor {{ "%.2f" | format(b.score) }} dB at {{ "%.3f" | format(b.vdd) }} V and the best coupled winding
{{ "%.2f" | format(c.score) }} dB at {{ "%.3f" | format(c.vdd) }} V.
{% else %}
At slow_hot (a) keeps {{ "%.2f" | format(a.score) }} dB of margin at {{ "%.3f" | format(a.vdd) }} V, the best uncoupled inductor
{{ "%.2f" | format(b.score) }} dB at {{ "%.3f" | format(b.vdd) }} V and the best coupled winding {{ "%.2f" | format(c.score) }} dB at {{ "%.3f" | format(c.vdd) }} V.
{% endif %}
Three things decide it.

{% set share_a = a.typical.peaks.m1_vds / a.typical.peaks.drain %}
{% set share_c = c.typical.peaks.m1_vds / c.typical.peaks.drain %}
The first is how the drain peak is shared. With nothing at int, int follows the drain through the switches'
own capacitance, and M1 takes {{ share(a) }} of the drain peak at typical. With the coupled winding M1 takes
{{ share(c) }} of it at typical{% if share_c > share_a %}: the winding pulls int up with the drain while M1 is off and moves peak onto M1{% endif %}.
Its supply is held at both ends of the k span, and it ends {{ "%.0f" | format(1000 * (a.vdd - c.vdd)) }} mV {{ "under" if c.vdd < a.vdd else "over" }} (a)'s.

The second is the inductor loss. The choke carries the drain's AC current as well as the DC, and the windings
of (a) lose {{ "%.1f" | format(1e3 * a.typical.inductor_loss_w) }} mW at typical, against {{ "%.1f" | format(10 ** (a.typical.pout_dbm / 10)) }} mW of output. The coupled winding
and its choke lose {{ "%.1f" | format(1e3 * c.typical.inductor_loss_w) }} mW at typical at a lower supply. The winding's bridges must carry
its rms current within the description's current rule, and widening them and landing them on more cuts lowers
the winding's resistance (Q {{ "%.2f" | format(c.winding_q) }} for the chosen one), which raises the current it carries
({{ "%.1f" | format(1e3 * c.winding_current) }} mA rms) and the coupling's pull on int.

The third is start-up.
{% for topology, result in chosen.items() %}
{% set steady = extra[(topology, "steady")] %}
{% if steady.status == "finished" %}
{{ labels[topology] }} is held at {{ "%.3f" | format(result.vdd) }} V with its start-up windows and could take {{ "%.3f" | format(steady.vdd) }} V with
only its steady-state peak held.
{% endif %}
{% endfor %}
A soft start inside the block is worth the difference at most, as the table below shows.

The reference's gain is measured against (b), with its uncoupled inductor sized for its own process. Here the
winding's coupled share also feeds the drain, and the choke's smallest drawable diameter leaves little room
for it{% if detuned or followed %}: {{ detuned + followed }} of the {{ coupled_ran }} coupled windings that ran needed a choke under the PCell's
smallest diameter for the {{ "%.2f" | format(feed * 1e9) }} nH feed, so they run on the smallest choke, whose feed with the winding's share
is higher. {{ followed }} of them had the class-E stage carried along its branch to that feed, and {{ detuned }} kept the stage as tuned
for {{ "%.2f" | format(feed * 1e9) }} nH, because the branch needs more series filter than the limit{% endif %}.

Decision
--------

{% if beats_today %}
(c) at its best point, {{ c.name }}, scores {{ "%.2f" | format(c.score) }} dB at slow_hot against {{ "%.2f" | format(today.score) }} dB for the
description as it stood, with stress held at {{ "%.2f" | format(target) }} V.
{% else %}
(c) at its best point, {{ c.name }}, scores {{ "%.2f" | format(c.score) }} dB at slow_hot against {{ "%.2f" | format(today.score) }} dB for the
description as it stood at {{ "%.3f" | format(vdd) }} V{% if today.bridge_reason %}, whose winding's bridges do not meet the current rule
({{ today.bridge_reason }}){% endif %}.
{% endif %}
{% if behind %}
(c) stays behind (a) by {{ "%.2f" | format(a.score - c.score) }} dB of slow_hot margin, which the README states as a finding.
{% endif %}
The specification asks for the transformer, so the description takes a coupled winding all the same.
{% if held.name == c.name %}
It takes (c)'s best point.
{% else %}
It takes {{ held.name }} ({{ "%.2f" | format(held.score) }} dB here), not {{ c.name }}: ``make sizing`` solves the class-E stage and the supply
again on its own bench, and its shares' formula holds {{ c.name }} far under the supply that this bench allows,
while {{ held.name }} keeps its supply there (design review R14-9).
{% endif %}
The winding is {{ shape }}, {{ "%g" | format(held.winding_width * 1e6) }} um wide, with Metal5 bridges of
{{ "%.1f" | format(held.bridge_width * 1e6) }} um landed on {{ held.bridge_cuts }} TopVia1 cuts at each end, under the
{{ "%g" | format(held.choke_width * 1e6) }} um choke. Its figures as sized are in ``doc/sizing.rst``.
