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
{% include "board.spice.j2" %}

.control
* the loss split reads the cmim units' resistor currents and each switch's gate resistance
save all {{ saves }}
tran {{ step }} {{ stop }} 0 {{ step }}
set wr_singlescale
set wr_vecnames
wrdata {{ full }} {{ full_vectors }}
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
