* input_array: input chopper, CAC, CDAC and CT of both sides

* Four array units, each its own instance so that every unit takes its own
* mismatch draw, as the drawn units do
.subckt cmim_quad TOP BOTTOM
XU1 TOP BOTTOM cap_cmim w=3.5u l=3.5u $ array unit, 3.5 um (about 18 fF, 0.29 % mismatch)
XU2 TOP BOTTOM cap_cmim w=3.5u l=3.5u $ array unit
XU3 TOP BOTTOM cap_cmim w=3.5u l=3.5u $ array unit
XU4 TOP BOTTOM cap_cmim w=3.5u l=3.5u $ array unit
.ends cmim_quad

* One side: CAC of 60 units, the binary DAC of 16+8+4+2+1 units and CT of 16
.subckt cmim_side X A B4 B3 B2 B1 B0 TB
XCAC1 X A cmim_quad $ CAC, 60 units
XCAC2 X A cmim_quad
XCAC3 X A cmim_quad
XCAC4 X A cmim_quad
XCAC5 X A cmim_quad
XCAC6 X A cmim_quad
XCAC7 X A cmim_quad
XCAC8 X A cmim_quad
XCAC9 X A cmim_quad
XCAC10 X A cmim_quad
XCAC11 X A cmim_quad
XCAC12 X A cmim_quad
XCAC13 X A cmim_quad
XCAC14 X A cmim_quad
XCAC15 X A cmim_quad
XD4A X B4 cmim_quad $ DAC MSB, 16 units
XD4B X B4 cmim_quad
XD4C X B4 cmim_quad
XD4D X B4 cmim_quad
XD3A X B3 cmim_quad $ 8 units
XD3B X B3 cmim_quad
XD2 X B2 cmim_quad $ 4 units
XD1A X B1 cap_cmim w=3.5u l=3.5u $ 2 units
XD1B X B1 cap_cmim w=3.5u l=3.5u $ array unit
XD0 X B0 cap_cmim w=3.5u l=3.5u $ LSB, 1 unit
XCTA X TB cmim_quad $ CT, 16 units
XCTB X TB cmim_quad
XCTC X TB cmim_quad
XCTD X TB cmim_quad
.ends cmim_side

.subckt input_array INP INN XP XN BP4 BP3 BP2 BP1 BP0 BN4 BN3 BN2 BN1 BN0 TBP
+ TBN GA GB GI AVSS

* capacitor arrays
XSIDEP XP AP BP4 BP3 BP2 BP1 BP0 TBP cmim_side
XSIDEN XN AN BN4 BN3 BN2 BN1 BN0 TBN cmim_side

* input chopper and reference switches
* Every switch sits on the CAC input plate (AP, AN), never on X, so its
* junction and overlap capacitance cannot enter the CAC to CDAC ratio.
XSAP INP GA AP AVSS sg13_lv_nmos w=0.3u l=0.13u $ 0.3 um: about 2.5 kOhm at ss_cold, 0.1 fC channel
XSBP INN GB AP AVSS sg13_lv_nmos w=0.3u l=0.13u $ as XSAP, keeps the chopper symmetric
XSIP AP GI AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ plate to AVSS in about 1 ns, matches the chopper
XSAN INN GA AN AVSS sg13_lv_nmos w=0.3u l=0.13u $ as XSAP, keeps the chopper symmetric
XSBN INP GB AN AVSS sg13_lv_nmos w=0.3u l=0.13u $ as XSAP, keeps the chopper symmetric
XSIN AN GI AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ plate to AVSS in about 1 ns, matches the chopper

.ends input_array
