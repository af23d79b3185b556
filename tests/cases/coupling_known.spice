* known couplings: MSB to CAC larger on side P, worst bit pair on side N
.subckt other BP4 AP
C1 BP4 AP 1p
.ends other

.subckt input_array INP INN XP XN BP4 BP3 BP2 BP1 BP0 BN4 BN3 BN2 BN1 BN0 TBP TBN
+ GA GB GI AVSS
X1 XP ap cap_cmim l=3.5u w=3.5u
Cw1 ap BP4 10f
Cw2 BN4 an 4e-15
Cw3 BP1 BP0 2e-15
Cw4 BP0 BP1
+ 3f
Cw5 BN3 BN2 7f
Cw6 XP AVSS 30f
Cw7 AVSS XN 21e-15
Cw8 XP ap 25f
Cw9 BP4 XN 0.5f
Cw10 TBP TBP 90f
X2 an GB INP AVSS sg13_lv_nmos w=0.3u l=0.13u
X3 ap GA INP AVSS sg13_lv_nmos w=0.3u l=0.13u
.ends input_array
