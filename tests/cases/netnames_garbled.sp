* an element line without nodes
.subckt buffer IN OUT
xn sg13_lv_nmos w=0.3u l=0.13u
.ends buffer
