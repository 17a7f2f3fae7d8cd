{# The board around the block, shared by the benches: supplies but vmain's source, package, loads, drive,
   enable and the transformers' K lines #}
lmain main_pkg main_bond {lsupply}
rmain main_bond vdd_main {rsupply}
vdrv drv_pkg 0 dc {vdd}
ldrv drv_pkg drv_bond {lsupply}
rdrv drv_bond vdd_drv {rsupply}
vtop top_pkg 0 dc {vgtop}
ltop top_pkg top_bond {lsupply}
rtop top_bond vg_top {rsupply}
lvss vss vss_bond {lsupply}
rvss vss_bond 0 {rsupply}

* outputs: pad, bond wire, load
{% for half in ("p", "n") %}
cpad_{{ half }} out_{{ half }} 0 {cpad}
lbond_{{ half }} out_{{ half }} bond_{{ half }} {lbond}
rbond_{{ half }} bond_{{ half }} load_{{ half }} {rbond}
rload_{{ half }} load_{{ half }} 0 {rload}
{% endfor %}

* drive and enable in the vdd_drv domain, against the chip's ground
{% if start == "static" %}
* in_p high until its first falling edge, half a period less an edge in
vin_p in_p vss pulse({vdd} 0 {{ pulse_width }} {{ edge }} {{ edge }} {{ pulse_width }} {{ period }})
vin_n in_n vss pulse(0 {vdd} {{ pulse_width }} {{ edge }} {{ edge }} {{ pulse_width }} {{ period }})
ven en vss dc {vdd}
{% else %}
vin_p in_p vss pulse(0 {vdd} 0 {{ edge }} {{ edge }} {{ pulse_width }} {{ period }})
* in_n the complement of in_p, from the same times, so that their edges meet exactly: computed from two
* delays, in_p's fall and in_n's rise drift a rounding apart and stop a long run with a time step too small
vin_n in_n vss pulse({vdd} 0 0 {{ edge }} {{ edge }} {{ pulse_width }} {{ period }})
ven en vss pwl(0 0 {ten} 0 {ten + {{ edge }}} {vdd})
{% endif %}

* the isolated switches' bodies and sources where the drive starts, so that the operating point can't leave
* a body volts away from its source
{% for nodeset in nodesets %}
.nodeset v({{ nodeset.node }})={{ nodeset.value }}
{% endfor %}

* transformers, dots on la
{% for name, pair in transformers %}
k{{ name }} l.xdut.{{ pair[0] }}.lw l.xdut.{{ pair[1] }}.lw {k}
{% endfor %}
