Channel transients stopping at a comparator decision
====================================================

Runs of the whole channel stopped with "timestep too small" about 10 to 17 ns
after a CLK edge of the conversion, always just as the comparator's eval began
to rise and its decision reached COMP. On the schematic this hit the function
bench at tt (7.23 µs), the recovery bench at tt (11.73 µs) and, in the first
whole runs, function at ss_cold and ff_hot, gain at ss_cold and ff_hot, and
offset at tt and ss_cold. It was not a decision on a small input: the top
plates were 45 mV apart in one of them.

COMP reaches the sequencer through an XSPICE adc_bridge, which had two
thresholds (0.3 and 0.7 VDD) with an unknown band between them, and the
failures came where COMP was about to cross that band. We have not traced the
mechanism inside the bridge further. Shunts of 1 TOhm on
every node (rshunt), 0.5 fF wire loads on the comparator's inner nodes, a
2 ns step limit and a squared-up delayed edge in the comparator each moved the
failure to another decision but did not remove it.

Fix: the bridge has one threshold at VDD/2, as a CMOS input has. The function
bench at ff_hot then ran through 9.17 µs, where it had stopped. One run still
stopped the same way afterwards (offset at ss_cold with mismatch sample 6, a
run that the configuration does not ask for), so the cause is not wholly
removed. The shunts, wire loads and the squared-up edge stay, since they do no
harm and the wire loads are realistic.
