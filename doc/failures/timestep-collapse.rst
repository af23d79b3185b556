Channel transients stopping at a comparator decision
====================================================

Runs of the whole channel stopped with "timestep too small" about 10 to 16 ns
after a CLK edge of the conversion, always just as the comparator's eval
began to rise. On the schematic this hit the function bench at tt (7.23 µs),
the recovery bench at tt (11.73 µs) and, in the first whole run, function at
ss_cold, gain at ss_cold and ff_hot, and offset at tt. It was not a decision
on a small input: the top plates were 45 mV apart in one of them.

The comparator's edge detector is a transmission-gate XOR of CKC and its
delayed copy, and the delayed copy came from a long-channel inverter driven by
the slow ramp of the starved delay. A slow edge on the XOR's select lines holds
both transmission gates half on against each other, and gear integration could
not find a step through that point. 1 TOhm shunts on every node (rshunt),
0.5 fF wire loads on the comparator's inner nodes and a 2 ns step limit each
moved the failure to another decision but did not remove it. A static NAND
XOR failed the initial operating point instead.

Fix: two minimum inverters square up the delayed copy before it reaches the
XOR. The offset bench at tt then ran through both places where it had
stopped. The delay grows by about two gate delays, and the comparator still
decides 3 mV in 37 ns at ss_cold (`comparator` bench). The shunts and wire
loads stay, since they do no harm and the wire loads are realistic.
