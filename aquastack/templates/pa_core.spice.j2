* {{ name }}: written by aquastack from {{ source }}; do not edit
.subckt {{ name }} vdd_main vdd_drv vg_top vss en in_p in_n out_p out_n d_p int_p d_n int_n
Xdriver in_p in_n en g_p g_n vdd_drv vss {{ driver }}
{% for half in ("p", "n") %}

* half {{ half }}: stacked pair, class-E shunt and series filter
Xpair_{{ half }} d_{{ half }} int_{{ half }} g_{{ half }} vg_top vss {{ pair }}
XCshunt_{{ half }} d_{{ half }} vss cap_cmim w={{ shunt }}u l={{ shunt }}u
XCseries_{{ half }} d_{{ half }} out_{{ half }} cap_cmim w={{ series }}u l={{ series }}u
{% endfor %}
{% for group in decoupling %}

* decoupling of {{ group.supply }}, half of it behind the damping resistor
{% for unit in range(group.units) %}
XCdecouple_{{ group.supply }}_{{ unit }} {{ group.supply }} vss cap_cmim w={{ group.side }}u l={{ group.side }}u
{% endfor %}
{% for unit in range(group.units) %}
XCdamped_{{ group.supply }}_{{ unit }} {{ group.supply }} damped_{{ group.supply }} cap_cmim w={{ group.side }}u l={{ group.side }}u
{% endfor %}
XRdamping_{{ group.supply }} damped_{{ group.supply }} vss vss rsil w={{ damping.width }}u l={{ damping.length }}u b=0
{% endfor %}
.ends {{ name }}
