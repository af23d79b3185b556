Control buffers latched onto their own inputs
=============================================

Each control of the Gm (AZ, OCA, OCB, SMP) and of the loop filter (RST) went
through two inverters, and the second inverter's output was named like the
port in lower case (`az` for `AZ`). ngspice does not distinguish case in node
names, so that output was the port itself. Each pair of inverters was a latch
on its own input, which the sequencer had to overdrive at every edge. In the
`gm_loop` bench, whose controls come through 1 kOhm, the latch snapped over
halfway through the SMP and OCA edge and the transient stopped with "timestep
too small" (named node vcm) at 16.44 µs (`gm_loop`, tt, schematic).

Fix: the buffered controls are named `az_buf`, `oca_buf`, `ocb_buf`,
`smp_buf` and `rst_buf`. No other leaf names an inner node like one of its
ports.
