Noise and stability benches on the wrong operating point
========================================================

The `noise` and `stability` benches hold X, the PMOS gates and the CMFB node
at their auto-zero values for the window connection. They used 1 GOhm
resistors for that. Gate leakage at X then moved X by 25 mV at ss_cold, which
nearly halved the Gm current there (209 nA a side instead of 424 nA), and the
`noise` bench read 97.2 nV/rtHz (ss_cold, schematic). A run of the same
circuit with the holds described below gave 72.7 nV/rtHz. At ff_hot the
operating point of the `stability` bench only converged through ngspice's
transient fallback, which left a voltage across its break inductor, so the AC
loop gain was taken about a point that was no DC solution at all.

Fix: each hold is an inductor, which fixes its node exactly at DC and is open
in the AC sweep. In the `stability` bench a 1 GOhm resistor sits beside each
hold inductor to damp it, the inductors are 1e12 H so that they resonate below
1 Hz, and in auto-zero X is held only through 1 GOhm, because the auto-zero
loop itself sets it. LOP is held at VCM in auto-zero, where the cascodes carry
no current. Guesses of 0.15 V for X and the Gm drains (nodesets) let the
auto-zero operating point converge at ff, 0 C and 1.32 V, where it had not.
Both benches now converge through gmin stepping at every corner and at 0 and
85 C by 1.08 and 1.32 V, with no transient fallback, and the `stability` bench
at ff_hot gives the same margins with reltol = 1e-3 as with 1e-4 (schematic).
