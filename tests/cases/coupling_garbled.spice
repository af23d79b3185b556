* a capacitor value that is no number
.subckt input_array INP INN XP XN BP4 BP3 BP2 BP1 BP0 BN4 BN3 BN2 BN1 BN0 TBP TBN GA GB GI AVSS
X1 XP ap cap_cmim l=3.5u w=3.5u
X2 XN an cap_cmim l=3.5u w=3.5u
Cw1 ap BP4 1.2x5f
Cw2 XP AVSS 30f
.ends input_array
