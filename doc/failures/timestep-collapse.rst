Channel transients stopping at a comparator decision
====================================================

The whole-channel transients of the first landing stopped with "Timestep too
small" in eight of the 25 channel runs of one CI run: gain at tt and ff_hot,
offset at ff_hot, offset mismatch sample 1, recovery at ss_cold and ff_hot,
common_mode at tt and the DAC fault's function run. Six said "cause
unrecorded" and two named node vref, all at steps near 1e-20 s and all 2 to
25 ns after a CLK edge of a SAR decision. Three faults in the design and the
bench, and the node shunts of the options, lay behind them.

The sequencer ran ahead of the analog step
------------------------------------------

The sequencer runs in ngspice through ``d_cosim``, which cannot take back a
time step. When the Verilog model answers a CLK edge and the analog step has
already gone further than the model's output delay (``delay``, 1 ns by
default), ``d_cosim`` cuts the step back with a temporary breakpoint. That
happened at most decision edges, and some of the cut steps never recovered:
these were the stops with no node named.

Fix: the sequencer's outputs now follow their CLK edge by 3 ns, which is the
clock-to-output delay of a kit flip-flop (``sg13g2_dfrbp_1``, 0.45 to 0.6 ns
at the slow 1.08 V corner with a light load) and its buffers onto the long
control lines, with margin. Every channel transient limits its step to 2 ns,
below that delay, so ``d_cosim`` never cuts a step. The runs that had stopped
at offset ff_hot (and its mismatch sample 1), recovery ss_cold, common_mode tt
and gain tt all ran to their ends with this change alone, on the old
comparator and SAR array.

The SAR array shorted VREF to AVSS at every switch
--------------------------------------------------

Each SAR bottom plate moves between VREF and AVSS through two NMOS switches,
whose gates came from two inverters in series. Both switches conducted for a
gate delay at every SB edge, which pulled a current spike out of VREF through
its 500 Ohm source. A reduced deck of the SAR array and comparator alone
(``benches/quantiser.sp``: every control from a PWL source with 1 ns edges
through 1 kOhm, LOP/LON moving as in the loop, 24 conversions, no XSPICE
device) reproduced the stops and always named vref. The SAR array now uses
the break-before-make drivers of the DAC driver (note
``sar-plate-overlap.rst``).

The comparator's delay line had bare fast nodes
-----------------------------------------------

The comparator fired from a starved inverter that ramped an 18 fF cmim unit
for 20 ns, squared by a long-channel inverter and two minimum inverters on
nodes of 0.5 fF. A high-gain stage on an almost bare node turned the slow
ramp into a fast edge just before the StrongARM fired. Four long-channel
inverters in its place removed the ramp but kicked their own outputs up to
0.57 V beyond the rails through their large gates at every CKC edge, and a
mismatch run still stopped at the first decision after reset. The delay line
is now four inverters each on a cmim unit of about 24 fF, whose nodes stay
within 0.06 V of the rails, and every node of the comparator carries the wire
load of its floorplan (note ``comparator-delay-line.rst``).

Shunts on every node
--------------------

The channel options carried ``rshunt=1e12`` from earlier attempts, which
puts 1 TOhm from every node to ground. With the three fixes above, a whole
run still stopped twice: recovery at tt at 19.68 µs ("cause unrecorded") and
common_mode at ss_cold at 22.81 µs ("trouble with node inp"), both as the
comparator fired about 20 ns after a CKC edge. Rerun alone from the same
decks, both stopped at exactly the same time. Without the shunts, and with
nothing else changed, both ran to their ends (recovery at tt, common_mode at
ss_cold, schematic with the extracted array). With gear, shunts or none,
both ran to their ends too. The reduced deck had shown the same: without the shunts two of
its stopped runs went through. The channel benches have no shunts now. The
stability bench keeps them in its own deck, because its open-loop operating
point fails without them.

Integration method
------------------

The reduced deck with both fixes runs to its end with trap at all three
corners, and with gear at ss_cold and ff_hot. With gear at tt it still stops
at 4.83 µs, 19.5 ns after a CKC edge as the comparator fires, naming vref.
On the channel itself gear took 23 % more Newton iterations than trap for the
same first 20 µs of the function bench at tt with the 2 ns step limit (136983
against 111614, schematic with the extracted array). So the channel
benches integrate with trap, and the block benches that were checked with
gear keep it in their own decks. The whole-run figures of every channel bench
at every corner are in the README, from the run named there.

A change of ``xtrtol`` from the XSPICE value 1 back to ngspice's analog
default 7, with a 2.5 ns step limit, saved 14 % of the CPU time of the
function bench at tt but moved its start-up figure from 0.5 to 1.5 LSB, so
the tolerance stays at 1. Step limits of 2.9 ns and 3.9 ns (with the
sequencer delay at 3 and 4 ns) took only 4.5 % and 7 % fewer iterations
than 2 ns over the first 20 µs of that bench, so the limit stays at 2 ns.

Things that did not help
------------------------

Shunts of 1 TOhm on every node, 0.5 fF wire loads on the comparator, a
squared-up delayed edge, a static NAND XOR, one threshold in the COMP bridge,
maxord 2, reltol 1e-3, itl4 100 and trtol 50 each moved the stops to other
decisions. A 1 pF capacitor on VREF in the reduced deck moved them too. Once
a step has been cut to about 1e-20 s, ngspice names the node with the most
capacitance (inp with its 1 pF, vref), which is a victim, not the cause.
