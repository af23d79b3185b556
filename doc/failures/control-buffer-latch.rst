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

The same slip came back when the sequencer began to supply the Gm's window
decode: the inverter of WIN_N drove a node named `win`, which is the WIN line
itself, so the sequencer's WIN output and the inverter drove one net and the
replica tail switch sat on the line. A block deck of gm with both lines at
1 ns edges drew 46 µA from the line at every WIN edge, against about 5 µA with
the node renamed, and up to 112 µA with the two lines 0.5 ns apart. The
channel's codes did not move, because the bench's bridge is an ideal source,
but a chip's line driver would have fought the inverter. The node is now
`win_buf`, and `tests/netnames.test` fails when any leaf names an inner node
like one of its ports in another case (`scripts/netnames.tcl`).
