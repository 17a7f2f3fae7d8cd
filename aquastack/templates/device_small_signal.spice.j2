* switch small-signal probe: sg13_lv_nmos, {{ fingers }} fingers of {{ finger_width }} m, {{ corner }} corner
{{ corner_lines }}

vtop g_top 0 dc {{ vg_top }}
vbottom g_bottom 0 dc {{ vdd_drv }}
{% for sweep in sweeps %}

* {{ sweep.name }}
{% for bias in sweep.biases %}
vac_{{ sweep.name }}_{{ loop.index0 }} n_{{ sweep.name }}_{{ loop.index0 }} 0 dc {{ bias }} ac 1
x{{ sweep.name }}_{{ loop.index0 }} {{ sweep.pins | replace("@", "n_" ~ sweep.name ~ "_" ~ loop.index0) }} sg13_lv_nmos {{ geometry }}
{% endfor %}
{% endfor %}

.control
set num_threads=1
{{ osdi_lines }}
ac lin 3 {{ frequency }} {{ 2 * frequency }}
{% for sweep in sweeps %}
{% for bias in sweep.biases %}
let g_{{ sweep.name }}_{{ loop.index0 }} = real(-i(vac_{{ sweep.name }}_{{ loop.index0 }}))
let c_{{ sweep.name }}_{{ loop.index0 }} = imag(-i(vac_{{ sweep.name }}_{{ loop.index0 }})) / (2 * pi * real(frequency))
{% endfor %}
{% endfor %}
set wr_singlescale
set wr_vecnames
wrdata small_signal.txt{% for sweep in sweeps %}{% for bias in sweep.biases %} g_{{ sweep.name }}_{{ loop.index0 }} c_{{ sweep.name }}_{{ loop.index0 }}{% endfor %}{% endfor %}

quit
.endc
.end
