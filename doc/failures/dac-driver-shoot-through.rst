DAC driver shoot-through
========================

The first bottom-plate driver had six transistors a plate, with the gate of
the VREF switch driven by an inverter of the AVSS switch gate and trusted to
switch at a low threshold. On a falling bit at ss_cold the AVSS switch gate
was already at 0.4 V while the VREF switch gate was still at 1.15 V, so both
switches conducted and VREF was shorted to AVSS through them. A CMOS inverter
flips above the NMOS threshold, so a threshold alone can never give
break-before-make here.

Fix: the AVSS switch gate is a NOR of the bit and the VREF switch gate, and
the VREF switch gate rises through a weak pull-up. In the schematic the AVSS
gate is at most 0.17 V when the VREF gate turns off, and the VREF gate at most
0.14 V when the AVSS gate turns on (a development run of the driver alone at
all three corners, on the schematic, not kept in the project). The
`dac_settle` bench and its row `dac_settling` cover the driver.
