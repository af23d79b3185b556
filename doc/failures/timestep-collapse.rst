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

The bridge was given one threshold at VDD/2, as a CMOS input has, and the
function bench at ff_hot then ran through 9.17 µs, where it had stopped. The
next whole run still stopped twice, at function tt (21.35 µs, with the
solver's trouble at the comparator's inverted clock ck_b, which fed the
transmission-gate XOR) and at gain ss_cold (12.74 µs).

The comparator's edge detector was then made a static NAND XOR, so that no
gate output is shorted to another through a half-open transmission gate. The
comparator still decides 3 mV in 37 ns at ss_cold and draws 0.41 µW at tt
(`comparator` bench), and the `sar` bench makes every decision right at all
three corners. The one threshold, the shunts, the wire loads and the
squared-up edge stay, since they do no harm and the wire loads are realistic.
The whole run after this change still stopped, now at function ff_hot, gain
ss_cold and ff_hot, offset ss_cold, two offset mismatch samples and recovery
tt, again just as a decision began. Repeated alone, the offset run stopped at
exactly the same time, so the stops are deterministic. A looser truncation
tolerance (trtol = 50) stopped at the same point, so it is the Newton
iteration that fails, not the step control.

Fix: the channel benches integrate with the trapezoidal rule. The recovery
run at tt then went through the point where gear had stopped, with fewer time
points. The block benches that had been checked with gear keep it in their
own decks. A 1.35 pF decoupling capacitor on VREF inside the IP also let the
stalled offset run at ss_cold through, and is a candidate for the design, but
it is not in it yet.
