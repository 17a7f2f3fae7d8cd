* {{ name }}: written by aquastack from {{ source }}; do not edit
.subckt {{ name }} vdd_main vdd_drv vg_top vss en in_p in_n out_p out_n
Xcore vdd_main vdd_drv vg_top vss en in_p in_n out_p out_n {{ core_nets }} {{ core }}

* windings of the two transformers; their coupling is written by each testbench
{% for winding in windings %}
{{ winding.name }} {{ winding.la }} {{ winding.lb }} vss inductor2 w={{ winding.w_um }}u{% if winding.s_um is not none %} s={{ winding.s_um }}u{% endif %} d={{ winding.d_um }}u nr_r={{ winding.nr_r }} layer={{ winding.layer }}{% if winding.bridges %} bridges={{ winding.bridges }} lbridge={{ winding.lbridge_um }}u{% endif %}{% if winding.wbridge_um is not none %} wbridge={{ winding.wbridge_um }}u{% endif %}{% if winding.nvias is not none %} nvias={{ winding.nvias }}{% endif %}{% if winding.lead %} crowd={{ winding.lead.crowd }} crowd1={{ winding.lead.crowd1 }} crowd2={{ winding.lead.crowd2 }} leadlayer={{ winding.lead.leadlayer }} leadsq={{ winding.lead.leadsq }} crosssq={{ winding.lead.crosssq }} rarrays={{ winding.lead.rarrays }} llead={{ '%.6g' | format(winding.lead.llead) }}{% endif %}

{% endfor %}
.ends {{ name }}
