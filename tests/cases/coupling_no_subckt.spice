* the array's subcircuit is missing
.subckt other XP XN AVSS
C1 XP AVSS 30f
C2 XN AVSS 30f
.ends other
