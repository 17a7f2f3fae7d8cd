* {{ name }}: written by aquastack from {{ source }}; do not edit
.subckt {{ name }} in_p in_n en g_p g_n vdd_drv vss
{% for half in ("p", "n") %}
{% set gate = stages[0] %}

* half {{ half }}: enable gate, low en holds g_{{ half }} low
XPA_{{ half }} nand_{{ half }} in_{{ half }} vdd_drv vdd_drv sg13_lv_pmos w={{ gate.pmos }}u l={{ length }}u ng={{ gate.fingers_p }}
XPB_{{ half }} nand_{{ half }} en vdd_drv vdd_drv sg13_lv_pmos w={{ gate.pmos }}u l={{ length }}u ng={{ gate.fingers_p }}
XNA_{{ half }} nand_{{ half }} in_{{ half }} stack_{{ half }} vss sg13_lv_nmos w={{ gate.nmos }}u l={{ length }}u ng={{ gate.fingers_n }}
XNB_{{ half }} stack_{{ half }} en vss vss sg13_lv_nmos w={{ gate.nmos }}u l={{ length }}u ng={{ gate.fingers_n }}
{% for stage in stages[1:] %}
{% set input = "nand_" ~ half if loop.first else "stage" ~ (loop.index - 1) ~ "_" ~ half %}
{% set output = "g_" ~ half if loop.last else "stage" ~ loop.index ~ "_" ~ half %}
XP{{ loop.index }}_{{ half }} {{ output }} {{ input }} vdd_drv vdd_drv sg13_lv_pmos w={{ stage.pmos }}u l={{ length }}u ng={{ stage.fingers_p }}
XN{{ loop.index }}_{{ half }} {{ output }} {{ input }} vss vss sg13_lv_nmos w={{ stage.nmos }}u l={{ length }}u ng={{ stage.fingers_n }}
{% endfor %}
{% endfor %}
.ends {{ name }}
