* switch probe: sg13_lv_nmos and sg13_lv_pmos, {{ fingers }} fingers of {{ finger_width }} m, {{ corner }} corner
{{ corner_lines }}

* on-resistance, every drain on the swept source
vdrain dn 0 dc 0
edrain dp 0 dn 0 -1
{% for device in on_devices %}
vgate_{{ device.name }} g_{{ device.name }} 0 dc {{ device.gate }}
vsense_{{ device.name }} {{ "dn" if device.kind == "nmos" else "dp" }} d_{{ device.name }} dc 0
x{{ device.name }} d_{{ device.name }} g_{{ device.name }} 0 0 sg13_lv_{{ device.kind }} {{ geometry }}
{% endfor %}

* charge ramps, one source per terminal that moves
vtop g_top 0 dc {{ vg_top }}
{% for ramp in ramps %}
vramp_{{ ramp.name }} r_{{ ramp.name }} 0 pwl(0 0 {{ start }} 0 {{ start + ramp_time }} {{ ramp.level }} {{ stop }} {{ ramp.level }})
x{{ ramp.name }} {{ ramp.pins }} sg13_lv_{{ ramp.kind }} {{ geometry }}
{% endfor %}

.control
set num_threads=1
{{ osdi_lines }}
set wr_singlescale
set wr_vecnames
dc vdrain 0 {{ vds }} {{ vds / 10 }}
wrdata on.txt v(dn){% for device in on_devices %} i(vsense_{{ device.name }}){% endfor %}

tran {{ step }} {{ stop }} 0 {{ step }}
wrdata ramp.txt{% for ramp in ramps %} v(r_{{ ramp.name }}) i(vramp_{{ ramp.name }}){% endfor %}

quit
.endc
.end
