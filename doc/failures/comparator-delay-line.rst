Comparator delay line
=====================

The comparator fires about 20 ns after each CKC edge from a local delayed
copy of its clock. The first delay line was one starved inverter charging a
cap_cmim unit (18 fF) through a 30 µm NMOS and an 8 µm PMOS, so its output
ramped at about 0.03 V/ns for 20 ns. A long-channel inverter and two minimum
inverters, each on a node of 0.5 fF, squared that ramp into a fast edge for
the XOR. The stage that takes the slow ramp has a very high gain on an almost
bare output node, and the stops of the channel transients ("timestep too
small") fell in the nanoseconds around that edge and the eval edge that
follows it. The delay also spread widely over the corners: the `comparator`
bench read 17.2 ns from CKC to OUT at tt and 37.1 ns at ss_cold (schematic).

Fix: the delay line is four inverters with long channels (NMOS 0.15/6 µm,
PMOS 0.15/1.6 µm), each loaded by the gates of the next, followed by two
minimum inverters. Every node of the line slews in a few nanoseconds, so no
stage turns a slow ramp into a fast edge. Every node of the comparator now
carries the wire load of a floorplan with the delay line in a column beside
the StrongARM, at about 0.17 fF per µm of Metal1, written beside each load
(1 to 3 fF where it was 0.5 fF). The series nodes of the NAND and NOR stacks
are shared diffusion and get no wire.

Figures of that comparator on the schematic:

===========================  ========  ========  ========
figure                       tt        ss_cold   ff_hot
===========================  ========  ========  ========
CKC to OUT, 3 mV (ns)        21.5      39.9      19.5
power (µW)                   0.53      0.39      0.84
SAR decision errors          0         0         0
kickback (fC)                0.13      0.08      0.17
===========================  ========  ========  ========

The first two rows come from the `comparator` bench and the last two from the
`sar` bench, at each corner.

The long gates kicked their own outputs
---------------------------------------

A whole channel run with that delay line still stopped once, in offset
mismatch sample 2 at 4.614 µs ("cause unrecorded"), 21 ns after the first
CKC edge after reset. The same deck run alone to 5 µs stopped at the same
time, and its saved nodes showed why: the gate of each 6 µm NMOS holds
several fF, most of it to the channel and so to the stage's own output,
which had only the next stage's gates and 1 to 2 fF of wire. Every CKC edge
kicked delay1 to 1.47 V and down to -0.57 V (with gear, which damps no
physical overshoot), and the later stages to about -0.19 V, forward-biasing
the drain junctions at every decision.

Fix: each stage has a 2 µm NMOS and a 0.53 µm PMOS and drives a cmim unit of
4 µm square (about 24 fF), which sets the delay and holds the node. The same
deck then ran through, with the delay-line nodes between -0.06 and 1.23 V
and the StrongARM nodes within 0.08 V of the rails. The `comparator` bench
reads 16.7, 37.6 and 12.3 ns from CKC to OUT at tt, ss_cold and ff_hot
(limit 45 ns at ss_cold) and 0.75, 0.61 and 1.06 µW (schematic). The four
units cost about 0.2 µW more than the long gates did.

What the change does not mend
-----------------------------

The reduced deck ``benches/quantiser.sp`` holds the SAR array and the
comparator alone, with every control from a PWL source (1 ns edges through
1 kOhm) and LOP/LON moving as the integrator moves them, for 24 conversions
(24.5 µs, a 2 ns step limit, reltol=1e-4). Run with the same corner header as
the block benches, it stops as the channel does, and always names node vref:

=======================  ===============  ===============  ===============
comparator, method       tt               ss_cold          ff_hot
=======================  ===============  ===============  ===============
before, trap             to the end       to the end       stops 11.82 µs
before, gear             to the end       to the end       stops 9.64 µs
new, trap                to the end       stops 12.65 µs   to the end
new, gear                to the end       to the end       stops 14.63 µs
=======================  ===============  ===============  ===============

The stops fall 0.4 ns into a bottom-plate edge (gear at ff_hot) or 7 to 27 ns
after a CKC edge, as the StrongARM fires. They stay when the array's
cap_cmim units are replaced by plain capacitors and when 1 pF is put on
vref, which only moves them. So the delay line is not their only cause. The
SAR array's bottom-plate switches, which conducted together at every edge,
were another (see the note on SAR bottom-plate switches conducting together).
