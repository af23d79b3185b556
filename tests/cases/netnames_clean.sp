* a buffer with its inner node named apart from its ports
.subckt buffer IN OUT IN_N VDD VSS
xn OUT IN_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xp OUT IN_N VDD VDD sg13_lv_pmos w=0.6u
+ l=0.13u
xi in_buf IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends buffer
