* {{ name }}: written by aquastack from {{ source }}; do not edit
.subckt {{ name }} d int g vg_top vss
* bottom well on vg_top, top well on its own source (int)
Xbottom int g vss vg_top vss {{ bottom }}
Xtop d vg_top int int vss {{ top }}
.ends {{ name }}
