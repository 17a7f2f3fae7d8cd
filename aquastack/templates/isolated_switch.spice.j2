* {{ name }}: written by aquastack from {{ source }}; do not edit
.subckt {{ name }} d g s w sub
XM1 d g s b sg13_lv_nmos w={{ width }}u l={{ length }}u ng={{ fingers }}
XR1 b s sub rhigh w={{ resistor_width }}u l={{ resistor_length }}u b=0
XD1 b w sub isolbox l={{ isolbox_l }}u w={{ isolbox_w }}u
.ends {{ name }}
