* input_driver: non-overlapping gates of the input chopper and reference switches

.subckt input_driver CHA_N CHB_N ISO_N GA GB GI VDDA AVSS

* non-overlapping gates
* ISO falls while CHA rises on the same edge (and CHA/CHB, CHB/ISO likewise),
* so each gate is a NOR of its own inverted control, which the sequencer
* supplies, and the two other gates.
* A gate can only rise once both others are below the NOR threshold, which
* keeps an input from being shorted to AVSS or to the other input.
XGAP1 GA1 CHA_N VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ three-high stack: slow turn-on on purpose
XGAP2 GA2 GB GA1 VDDA sg13_lv_pmos w=0.3u l=0.13u $ three-high stack: slow turn-on on purpose
XGAP3 GA GI GA2 VDDA sg13_lv_pmos w=0.3u l=0.13u $ three-high stack: slow turn-on on purpose
XGAN1 GA CHA_N AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ turns a switch off in a few 100 ps
XGAN2 GA GB AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ turns a switch off in a few 100 ps
XGAN3 GA GI AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ turns a switch off in a few 100 ps

XGBP1 GB1 CHB_N VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ three-high stack: slow turn-on on purpose
XGBP2 GB2 GA GB1 VDDA sg13_lv_pmos w=0.3u l=0.13u $ three-high stack: slow turn-on on purpose
XGBP3 GB GI GB2 VDDA sg13_lv_pmos w=0.3u l=0.13u $ three-high stack: slow turn-on on purpose
XGBN1 GB CHB_N AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ turns a switch off in a few 100 ps
XGBN2 GB GA AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ turns a switch off in a few 100 ps
XGBN3 GB GI AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ turns a switch off in a few 100 ps

XGIP1 GI1 ISO_N VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ three-high stack: slow turn-on on purpose
XGIP2 GI2 GA GI1 VDDA sg13_lv_pmos w=0.3u l=0.13u $ three-high stack: slow turn-on on purpose
XGIP3 GI GB GI2 VDDA sg13_lv_pmos w=0.3u l=0.13u $ three-high stack: slow turn-on on purpose
XGIN1 GI ISO_N AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ turns a switch off in a few 100 ps
XGIN2 GI GA AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ turns a switch off in a few 100 ps
XGIN3 GI GB AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ turns a switch off in a few 100 ps

.ends input_driver
