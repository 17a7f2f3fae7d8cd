* power testbench of {{ cell }}: idle start, vdd_main ramp, enable, 2.4 GHz differential drive{{ ", static-drive start" if start == "static" else "" }}
* written by aquastack from {{ source }}; do not edit

* defaults for a run by hand; signoff's corner and the rows' own values come after and win
.param vdd=1.2 rload=50 cpad=80e-15 lbond=1e-9 rbond=0.1 lsupply=1e-9 rsupply=0.1
.param k={{ k }} vmain={{ vmain }} vgtop={{ vg_top }} windows={{ windows }}
.param ten={{ enable }} ramped=1
.param vfrom={vmain*(1 - ramped)}
.csparam windows={windows}

xdut vdd_main vdd_drv vg_top vss en in_p in_n out_p out_n {{ cell }}

* supplies and ground through the package's bond wires
{% if start == "static" %}
vmain main_pkg 0 dc {vmain}
{% else %}
vmain main_pkg 0 pwl(0 {vfrom} {{ ramp[0] }} {vfrom} {{ ramp[1] }} {vmain})
{% endif %}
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
vin_n in_n vss pulse(0 {vdd} {{ half_period }} {{ edge }} {{ edge }} {{ pulse_width }} {{ period }})
ven en vss pwl(0 0 {ten} 0 {ten + {{ edge }}} {vdd})
{% endif %}

* transformers, dots on la
{% for name, pair in transformers %}
k{{ name }} l.xdut.{{ pair[0] }}.lw l.xdut.{{ pair[1] }}.lw {k}
{% endfor %}

.control
tran {{ step }} {{ stop }} 0 {{ step }}
set wr_singlescale
set wr_vecnames
wrdata {{ full }} {{ vectors }}
{% if window_runs %}
* The windows start from the idle state with vdd_main settled, and run only at the corners and in the first
* mismatch sample, so the samples and k rows cost one transient each.
if $seed <= 1
{% for window in window_runs %}
  if windows > {{ loop.index0 }}
    alterparam ramped=0
    alterparam ten={{ window.enable }}
    reset
    tran {{ step }} {{ window.stop }} 0 {{ step }}
    wrdata {{ window.file }} {{ vectors }}
  end
{% endfor %}
end
{% endif %}
quit
.endc
.end
