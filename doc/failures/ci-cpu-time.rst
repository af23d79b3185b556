CPU time of the channel transient and of the whole CI run
=========================================================

A CI machine may have only two cores, and CI stops at 120 minutes, so the
whole ``.ci/run`` must finish on two cores with room for the rows still to
come. The channel transients dominate it: every channel bench simulates the
whole channel (about 340 sg13_lv devices in the first landings, the extracted
array and the sequencer through ``d_cosim``), and ngspice evaluates every
device at every Newton iteration. Device evaluation takes about 88 % of the
time, so the CPU time follows the number of devices times the number of
Newton iterations. Neither KLU nor a looser tolerance is a way out: KLU gave
nothing, and with reltol 1e-3 or ``xtrtol=7`` the codes wandered and the
start-up figure moved from 0.5 to 1.5 LSB.

Where the time goes
-------------------

We profiled a copy of the function deck at tt over its first 14 µs
(schematic leaves, extracted array, the sequencer through ``d_cosim``) and
wrote every accepted time point. In a loop period after the reset the
transient took 1666 accepted points, and they sat in clusters: about 50 to
60 points within 2 ns after each sequencer edge that switches something, and
as many again about 12 ns after each of the five comparator edges, with steps
of 10 to 50 ps (546 points a period). Half cycles in which nothing switches
took the 2 ns step limit throughout (16 points in 31 ns). A run with every
node saved showed what fills a cluster: the gate signals of one edge did not
switch together but one after another, each one a gate delay after the last.
At OCB's edge, for example, ``ocbb``, ``ocb_buf``, ``winb``, ``win`` and
``dump`` crossed mid-supply at 1.72, 1.79, 1.88, 1.95 and 1.98 ns after the
line's ramp began, and the transient followed each of them with steps of
about 10 ps. The comparator's edge chain (two clock buffers, four delay
stages, two squaring inverters, three NAND gates and the eval inverter) did
the same at every decision.

An edge costs about the same number of points however fast it is, so slower
edges do not help, and fewer edges in a row do.

What was tried
--------------

Every trial is the 14 µs copy of the function deck at tt. Newton iterations
and time points do not depend on the load of the machine; CPU seconds do (up
to a fifth), so they are given only where the trial ran alone.

==========================================  =======  ==========  ==============  =======
change                                      devices  iterations  points (accep-  CPU-s
                                                                 ted/rejected)   alone
==========================================  =======  ==========  ==============  =======
channel as landed (commit 426a2c4)           342      66086       17037 / 3592    297
sequencer bridges with 0.3 ns edges          342      66782       17205 / 3692
sequencer bridges with 2 ns edges            342      68122       17174 / 3829
3 fF on every control node of gm             342      66831       17334 / 3698
``xtrtol=7`` (rejected, see above)           342      48290        6342 /  551
the sequencer supplies both polarities of    302      62953       16550 / 3391    210
every control and the Gm's window and dump
decode; one inverter a line in every leaf
as above, and the comparator's edge          292      57842       15505 / 2938
detector one OAI22 gate with two delay
stages in place of four
as above, with a step limit of 2.9 ns        292      53977       13718 / 2894
==========================================  =======  ==========  ==============  =======

A trial with the kit's cap_cmim model edited in a copy to drop its 55 mOhm
series resistor (so its femtosecond time constant cannot ring under trap)
changed nothing: 63052 iterations against 62953. The gate loads are not what
makes the clusters either.

The complementary controls remove the first inverter or decode gate of every
control line: 40 devices (the input driver's three input inverters, the
input buffer of each of the seven DAC and eight SAR plate drivers, and the
Gm's window and dump decode), and one to three gate delays from every edge.
The comparator's new edge detector removes ten devices and two gates from
both its precharge and its firing path. Together they cut a steady period
from 1666 to about 1470 points. The step limit of 2.9 ns stays below the
sequencer's 3 ns output delay: ``d_cosim`` runs the Verilog model only when a
step is accepted, and cuts the step only when the step after an input event
is longer than that delay.

Simulated time
--------------

Every channel bench starts from a supply ramp and the sequencer's reset of
four periods, and its first three codes are masked. Those seven periods are
the design's own and set the start-up state that the benches measure, and the
reset periods cost about a third of a converting period, so they stay. The
function bench now ends after its last code (41.1 µs in place of 42 µs); the
others already ended within 0.1 µs of theirs. The README lists each bench's
simulated time.

The whole function bench
------------------------

The 14 µs trial holds four cheap reset periods, so the whole function bench
at tt was run again for the channel as landed (commit 426a2c4, 42 µs, 2 ns
step limit) and for commit b4fcc78 (41.1 µs, 2.9 ns), side by side on cores
6 and 7 of this machine while a two-core CI run used cores 0 and 1:

==================  ==========  ===============  ==========  ================
commit              iterations  points (accep-   CPU-s       CPU-s a
                                ted/rejected)                simulated µs
==================  ==========  ===============  ==========  ================
426a2c4             267363      63726 / 16165    1160        27.6
b4fcc78             214904      50655 / 12718     828        20.1
==================  ==========  ===============  ==========  ================

Run again side by side with nothing else on the machine, the two took 1074
and 742 CPU-s: 25.6 and 18.1 CPU-s a simulated µs, 29 % less.

So the converting periods gained less than the trial: 18 % fewer iterations
a microsecond, 12 % less time an iteration, 27 % less CPU a microsecond. The
new array's extraction, whose AVSS sheet adds wiring capacitance, is in the
second run and not the first.

CPU time depends strongly on the load of this machine. The same deck of
b4fcc78 at tt took 764 CPU-s (18.6 a µs) pinned to one core beside a
two-core CI run, 828 CPU-s beside three runs, 779 CPU-s inside a two-core CI
run on its own two cores, and 1341 CPU-s in a CI run with about eleven
ngspice processes on eight cores. The 14.8 CPU-s a µs of earlier records was
not reproduced on this machine: the channel as landed takes 27.6 beside
three runs, and 297 CPU-s alone for the first 14 µs (21 a µs).

Two cores
---------

A clean clone of b4fcc78 ran ``.ci/run`` restricted to cores 0 and 1
(``taskset -c 0,1``, empty HOME), with the rest of the machine idle apart
from the two runs above. In 35 minutes it had built everything, passed the
unit tests and the logic, finished the function bench at tt, ss_cold and
ff_hot (779, 777 and 1181 CPU-s) and started the gain bench; it was stopped
there, because at that rate the channel transients alone (810 µs, about 20
function runs) need about 130 minutes on two cores. The 100 minutes that the next rows need are
not met: the channel transient must still lose about half of its cost.

What is left
------------

The comparator's firing (its delay line, the StrongARM's regeneration and
the SR latch) still makes about 40 % of a period's time points, five times
a period. The SR latch and its output inverter follow every decision with
three more gates, and the input chopper's and the plate drivers'
break-before-make chains are the last gates that switch one after another
on an edge. The sequencer cannot make those non-overlaps itself: its edges
are 62.5 ns apart, which would cost the blanks that X settles in.

The whole ``.ci/run`` of b4fcc78 on a clean clone, on all eight cores and
alone on the machine, ended SIGNOFF PASS for both configurations in 52 min
33 s of wall time and 362 CPU-minutes of user time. With about eleven
simulations at a time on eight cores, each took up to twice its CPU time
alone, as above.
