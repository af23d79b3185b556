PMOS stack starved at 1.08 V and 85 C
=====================================

The PMOS half of the integrator stack (Gm tail, Gm PMOS, output chopper and
PMOS cascode) sits between VDDA and LOP. With LOP at VCM + 0.1 V and VDDA at
1.08 V it has 0.48 V, and each of the three devices needs 4 UT, which is
123 mV at 85 C. The bias diodes set the split: the tail gets VDDA - VBP less
the Gm PMOS VSG, the Gm PMOS gets VBP - VCP (its cascode matches it), and the
cascode gets the rest. Both diodes ran at a high current density, so the tail
had 237 mV and the Gm PMOS 190 mV at 1.08 V and 85 C, and the cascode was left
with 49 mV (operating point of the `headroom` bench at tt, 1.08 V and 85 C,
schematic). No locked corner combines the low supply with the high
temperature, so the rows passed while the `headroom` bench gave a VDS margin
of -74.9 mV there at tt (schematic).

Both differences are close to proportional to absolute temperature (the tail
had 7.6 UT at every corner), so the split only had to be made smaller, not
different in kind. Fix: a wider VBP diode (1.2/5 µm) and a shorter VCP diode
(0.3/7 µm). At 1.08 V and 85 C the tail now has 156 mV, the Gm PMOS 161 mV
and the cascode 159 mV with LOP at VCM + 0.1 V (operating point of the
`headroom` bench at tt, schematic). The headroom and `gm_loop` rows are now
also held at 0 and 85 C by 1.08 and 1.32 V at every corner. The smallest VDS
margin there is 16.6 mV, in the Gm PMOS (`headroom`, ff_hot at 0 C and
1.08 V, schematic).

The same change took the Gm to a larger current for the noise stretch, which
lowered the output resistance at LOP (the NMOS side sets it, through the
drain-induced barrier lowering of the Gm NMOS and its cascode). The NMOS
cascode grew to 52/14 µm. Its gates then took so long to charge from the
100 nA VCN branch that VCN was still 170 mV short of its final value when the
start-up reset ended (`gm_loop`, ss_cold, schematic), so the VCN branch now
runs at 300 nA with a cascode replica near the cascode's own current density.
The lowest output resistance at LOP is 109.7 MOhm (`headroom`, ss_cold at
85 C and 1.32 V, schematic).
