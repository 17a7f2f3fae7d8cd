* coupling check: differential 2-stacked class-E of kit switches and ideal passives, {{ "k = %g" % k if k is not none else "uncoupled" }}, {{ corner }} corner
{{ corner_lines }}

vmain vdd_main 0 dc {{ vdd_main }}
vtop vg_top 0 dc {{ vg_top }}
* mid carries no DC by symmetry; the resistor only gives it a DC path
rmid mid 0 1e9
{% for half in halves %}

* half {{ half.name }}
vdrive_{{ half.name }} g_{{ half.name }} 0 pulse(0 {{ vdd_drv }} {{ half.delay }} {{ edge }} {{ edge }} {{ pulse_width }} {{ period }})
xm1_{{ half.name }} int_{{ half.name }} g_{{ half.name }} 0 0 sg13_lv_nmos w={{ bottom_width }} l={{ length }} ng={{ bottom_fingers }}
xm2_{{ half.name }} d_{{ half.name }} vg_top int_{{ half.name }} int_{{ half.name }} sg13_lv_nmos w={{ top_width }} l={{ length }} ng={{ top_fingers }}
lchoke_{{ half.name }} d_{{ half.name }} choke_{{ half.name }} {{ choke }}
rchoke_{{ half.name }} choke_{{ half.name }} vdd_main {{ choke_resistance }}
lint_{{ half.name }} int_{{ half.name }} wint_{{ half.name }} {{ int }}
rint_{{ half.name }} wint_{{ half.name }} mid {{ int_resistance }}
cshunt_{{ half.name }} d_{{ half.name }} 0 {{ shunt }}
cseries_{{ half.name }} d_{{ half.name }} pad_{{ half.name }} {{ series }}
cpad_{{ half.name }} pad_{{ half.name }} 0 {{ cpad }}
lbond_{{ half.name }} pad_{{ half.name }} bond_{{ half.name }} {{ lbond }}
rbond_{{ half.name }} bond_{{ half.name }} out_{{ half.name }} {{ rbond }}
rload_{{ half.name }} out_{{ half.name }} 0 {{ rload }}
{% if k is not none %}
* dots on d and int, so the mutual aids when both windings swing up together
kwinding_{{ half.name }} lchoke_{{ half.name }} lint_{{ half.name }} {{ k }}
{% endif %}
{% endfor %}

.control
set num_threads=1
{{ osdi_lines }}
tran {{ step }} {{ stop }} 0 {{ step }}
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd_main) i(vmain) v(mid){% for half in halves %} v(out_{{ half.name }}) i(lbond_{{ half.name }}){% endfor %}{% for half in halves %} v(d_{{ half.name }}) v(int_{{ half.name }}) i(lchoke_{{ half.name }}) i(lint_{{ half.name }}){% endfor %}

quit
.endc
.end
