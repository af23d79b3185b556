* input_array: input chopper, CAC, CDAC and CT of both sides

.subckt input_array INP INN XP XN BP4 BP3 BP2 BP1 BP0 BN4 BN3 BN2 BN1 BN0 TBP
+ TBN CHA CHB ISO VDDA AVSS

* capacitor groups
* Each group is one instance with m until the array is drawn, so the units of
* a group share one mismatch draw.
XCACP XP AP cap_cmim w=3.5u l=3.5u m=60 $ CAC, 60 units of 3.5 um (about 18 fF)
XDP4 XP BP4 cap_cmim w=3.5u l=3.5u m=16 $ 16 units, one instance until drawn
XDP3 XP BP3 cap_cmim w=3.5u l=3.5u m=8 $ 8 units, one instance until drawn
XDP2 XP BP2 cap_cmim w=3.5u l=3.5u m=4 $ 4 units, one instance until drawn
XDP1 XP BP1 cap_cmim w=3.5u l=3.5u m=2 $ 2 units, one instance until drawn
XDP0 XP BP0 cap_cmim w=3.5u l=3.5u m=1 $ 1 unit
XCTP XP TBP cap_cmim w=3.5u l=3.5u m=16 $ 16 units, one instance until drawn

XCACN XN AN cap_cmim w=3.5u l=3.5u m=60 $ CAC, 60 units of 3.5 um (about 18 fF)
XDN4 XN BN4 cap_cmim w=3.5u l=3.5u m=16 $ 16 units, one instance until drawn
XDN3 XN BN3 cap_cmim w=3.5u l=3.5u m=8 $ 8 units, one instance until drawn
XDN2 XN BN2 cap_cmim w=3.5u l=3.5u m=4 $ 4 units, one instance until drawn
XDN1 XN BN1 cap_cmim w=3.5u l=3.5u m=2 $ 2 units, one instance until drawn
XDN0 XN BN0 cap_cmim w=3.5u l=3.5u m=1 $ 1 unit
XCTN XN TBN cap_cmim w=3.5u l=3.5u m=16 $ 16 units, one instance until drawn

* input chopper and reference switches
* Every switch sits on the CAC input plate (AP, AN), never on X, so its
* junction and overlap capacitance cannot enter the CAC to CDAC ratio.
XSAP INP GA AP AVSS sg13_lv_nmos w=0.3u l=0.13u $ 0.3 um: about 2.5 kOhm at ss_cold, 0.1 fC channel
XSBP INN GB AP AVSS sg13_lv_nmos w=0.3u l=0.13u $ as XSAP, keeps the chopper symmetric
XSIP AP GI AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ plate to AVSS in about 1 ns, matches the chopper
XSAN INN GA AN AVSS sg13_lv_nmos w=0.3u l=0.13u $ as XSAP, keeps the chopper symmetric
XSBN INP GB AN AVSS sg13_lv_nmos w=0.3u l=0.13u $ as XSAP, keeps the chopper symmetric
XSIN AN GI AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ plate to AVSS in about 1 ns, matches the chopper

* input buffers
XBAP CHAB CHA VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ twice the NMOS for even edges
XBAN CHAB CHA AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, drives two NOR inputs
XBBP CHBB CHB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ twice the NMOS for even edges
XBBN CHBB CHB AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, drives two NOR inputs
XBIP ISOB ISO VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ twice the NMOS for even edges
XBIN ISOB ISO AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, drives two NOR inputs

* non-overlapping gate drivers
* ISO falls while CHA rises on the same edge (and CHA/CHB, CHB/ISO likewise),
* so each gate is a NOR of its own inverted control and the two other gates.
* A gate can only rise once both others are below the NOR threshold, which
* keeps an input from being shorted to AVSS or to the other input.
XGAP1 GA1 CHAB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ three-high stack: slow turn-on on purpose
XGAP2 GA2 GB GA1 VDDA sg13_lv_pmos w=0.3u l=0.13u $ three-high stack: slow turn-on on purpose
XGAP3 GA GI GA2 VDDA sg13_lv_pmos w=0.3u l=0.13u $ three-high stack: slow turn-on on purpose
XGAN1 GA CHAB AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ turns a switch off in a few 100 ps
XGAN2 GA GB AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ turns a switch off in a few 100 ps
XGAN3 GA GI AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ turns a switch off in a few 100 ps

XGBP1 GB1 CHBB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ three-high stack: slow turn-on on purpose
XGBP2 GB2 GA GB1 VDDA sg13_lv_pmos w=0.3u l=0.13u $ three-high stack: slow turn-on on purpose
XGBP3 GB GI GB2 VDDA sg13_lv_pmos w=0.3u l=0.13u $ three-high stack: slow turn-on on purpose
XGBN1 GB CHBB AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ turns a switch off in a few 100 ps
XGBN2 GB GA AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ turns a switch off in a few 100 ps
XGBN3 GB GI AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ turns a switch off in a few 100 ps

XGIP1 GI1 ISOB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u $ three-high stack: slow turn-on on purpose
XGIP2 GI2 GA GI1 VDDA sg13_lv_pmos w=0.3u l=0.13u $ three-high stack: slow turn-on on purpose
XGIP3 GI GB GI2 VDDA sg13_lv_pmos w=0.3u l=0.13u $ three-high stack: slow turn-on on purpose
XGIN1 GI ISOB AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ turns a switch off in a few 100 ps
XGIN2 GI GA AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ turns a switch off in a few 100 ps
XGIN3 GI GB AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ turns a switch off in a few 100 ps

.ends input_array
