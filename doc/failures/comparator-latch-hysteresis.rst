Comparator hysteresis from its SR latch
=======================================

The first comparator fed a NAND SR latch straight from the StrongARM outputs.
The latch's state loaded one output about 7 % more than the other through a
transistor's channel, which gave several millivolts of hysteresis, and the
first -3 mV decision after a +3 mV one came out wrong at tt.

Fix: each StrongARM output drives an equal inverter, and the inverters drive a
NOR latch, so both outputs see the same load whatever the state. The
`comparator` bench decides ±3 mV in alternating signs at every corner.
