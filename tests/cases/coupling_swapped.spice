* known couplings: MSB to CAC larger on side N, worst bit pair on side P, XN above XP
.subckt input_array INP INN XP XN BP4 BP3 BP2 BP1 BP0 BN4 BN3 BN2 BN1 BN0 TBP TBN GA GB GI AVSS
X1 XN an cap_cmim l=3.5u w=3.5u
X2 XP ap cap_cmim l=3.5u w=3.5u
Cw1 AP BP4 3f
Cw2 an BN4 12f
Cw3 BP3 BP4 9f
Cw4 BN0 BN1 2f
Cw5 AVSS XP 20f
Cw6 XN AVSS 50f
.ends input_array
