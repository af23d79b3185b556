* a buffer whose inner node is named like its port in another case
.subckt buffer IN OUT IN_N VDD VSS
xn out IN_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ drives OUT itself
xp out IN_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xw inner VSS cparasitic c=2f
c1 Vss OUT 1f
.ends buffer
