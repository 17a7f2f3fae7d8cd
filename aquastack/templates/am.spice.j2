* am testbench of {{ cell }}: idle start, vdd_main ramp, enable, then vdd_main stepped down in {{ steps | length }} steps
* written by aquastack from {{ source }}; do not edit

* defaults for a run by hand; signoff's corner comes after and wins
.param vdd=1.2 rload=50 cpad=80e-15 lbond=1e-9 rbond=0.1 lsupply=1e-9 rsupply=0.1
.param k={{ k }} vmain={{ vmain }} vgtop={{ vg_top }}
.param ten={{ enable }}

xdut vdd_main vdd_drv vg_top vss en in_p in_n out_p out_n {{ cell }}

* vdd_main from 0 to V_main,max while en is low, then a staircase down: each step is reached by a ramp of
* {{ ramp_cycles }} periods and held for {{ hold_cycles }} ({{ first_cycles }} after the enable for the top step)
vmain main_pkg 0 pwl(0 0 {{ ramp[0] }} 0 {{ ramp[1] }} {vmain}
{% for step in steps %}
+{% if not loop.first %} {{ step.start }} {vmain*{{ step.ratio }}}{% endif %} {{ step.end }} {vmain*{{ step.ratio }}}
{% endfor %}
+ )
{% include "board.spice.j2" %}

.control
tran {{ step }} {{ stop }} 0 {{ step }}
set wr_singlescale
set wr_vecnames
wrdata {{ file }} {{ vectors }}
quit
.endc
.end
