* sizing bench: differential 2-stacked class-E of kit switches and ideal passives, {{ "k = %g" % k if k is not none else "uncoupled" }}, {{ corner }} corner
{{ corner_lines }}
{% if choke_lead %}
* With the choke's leads in series, a start-up window at fast_cold stopped at its first steps with a time
* step too small, depending on the order of the lines; 1 Tohm from every node to ground carries it through.
.option rshunt=1e12
{% endif %}

{% if supply_package %}
* supplies and ground through the package's bond wires
vmain vdd_main_pkg 0 dc {{ vdd_main }}
lmain vdd_main_pkg main_bond {{ lsupply }}
rmain main_bond vdd_main {{ rsupply }}
vtop vg_top_pkg 0 dc {{ vg_top }}
ltop vg_top_pkg top_bond {{ lsupply }}
rtop top_bond vg_top {{ rsupply }}
lvss vss vss_bond {{ lsupply }}
rvss vss_bond 0 {{ rsupply }}
{% else %}
vmain vdd_main 0 dc {{ vdd_main }}
vtop vg_top 0 dc {{ vg_top }}
vvss vss 0 dc 0
{% endif %}
{% for name, capacitance in decoupling %}
* decoupling on {{ name }}, half of it damped
cdecouple_{{ name }} {{ name }} vss {{ capacitance / 2 }}
cdamped_{{ name }} {{ name }} damped_{{ name }} {{ capacitance / 2 }}
rdamped_{{ name }} damped_{{ name }} vss {{ damping }}
{% endfor %}
* mid carries no DC by symmetry; the resistor only gives it a DC path
rmid mid vss 1e9
{% for half in halves %}

* half {{ half.name }}
{% if half.points %}
vdrive_{{ half.name }} g_{{ half.name }} vss pwl({% for time, value in half.points %}{{ "%.6g" % time }} {{ value }}{{ " " if not loop.last }}{% endfor %})
{% else %}
vdrive_{{ half.name }} g_{{ half.name }} vss pulse(0 {{ vdd_drv }} {{ half.delay }} {{ edge }} {{ edge }} {{ pulse_width }} {{ period }})
{% endif %}
xm1_{{ half.name }} int_{{ half.name }} g_{{ half.name }} vss vss sg13_lv_nmos w={{ bottom_width }} l={{ length }} ng={{ bottom_fingers }}
xm2_{{ half.name }} d_{{ half.name }} vg_top int_{{ half.name }} int_{{ half.name }} sg13_lv_nmos w={{ top_width }} l={{ length }} ng={{ top_fingers }}
lchoke_{{ half.name }} d_{{ half.name }} choke_{{ half.name }} {{ choke }}
{% set tail = "lead_" ~ half.name if choke_lead else "vdd_main" %}
{% if choke_resistance_dc is not none %}
* DC resistance in series, the skin effect's extra above a twentieth of the carrier
rchoke_{{ half.name }} choke_{{ half.name }} skin_choke_{{ half.name }} {{ choke_resistance_dc }}
rskin_choke_{{ half.name }} skin_choke_{{ half.name }} {{ tail }} {{ choke_resistance - choke_resistance_dc }}
lskin_choke_{{ half.name }} skin_choke_{{ half.name }} {{ tail }} {{ skin_choke }}
{% else %}
rchoke_{{ half.name }} choke_{{ half.name }} {{ tail }} {{ choke_resistance }}
{% endif %}
{% if choke_lead %}
* the choke's leads, in series at the supply end and outside the K line
llead_{{ half.name }} {{ tail }} vdd_main {{ choke_lead }}
{% endif %}
lint_{{ half.name }} int_{{ half.name }} wint_{{ half.name }} {{ int }}
{% if int_resistance_dc is not none %}
rint_{{ half.name }} wint_{{ half.name }} skin_int_{{ half.name }} {{ int_resistance_dc }}
rskin_int_{{ half.name }} skin_int_{{ half.name }} mid {{ int_resistance - int_resistance_dc }}
lskin_int_{{ half.name }} skin_int_{{ half.name }} mid {{ skin_int }}
{% else %}
rint_{{ half.name }} wint_{{ half.name }} mid {{ int_resistance }}
{% endif %}
{% if int_short and half.name == "p" %}
* planted short across this half's intermediary winding
rshort_{{ half.name }} int_{{ half.name }} mid 1m
{% endif %}
cshunt_{{ half.name }} d_{{ half.name }} vss {{ shunt * cap_factor }}
cseries_{{ half.name }} d_{{ half.name }} pad_{{ half.name }} {{ series * cap_factor }}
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
wrdata waves.txt v(vdd_main) i(vmain) v(mid) v(vss) v(vg_top){% for half in halves %} v(out_{{ half.name }}) i(lbond_{{ half.name }}) v(g_{{ half.name }}){% endfor %}{% for half in halves %} v(d_{{ half.name }}) v(int_{{ half.name }}) i(lchoke_{{ half.name }}) i(lint_{{ half.name }}){% endfor %}

quit
.endc
.end
