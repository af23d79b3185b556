Slow bias start-up
==================

With 0.5 pF decoupling capacitors on the bias lines, the 100 nA branches took
over 3 µs to settle after the supply ramp. The auto-zero was then still
following a moving bias, and the loop gain read 0.63 at ss_cold.

Fix: 0.2 pF decoupling capacitors, and the start-up reset of 4 periods after
RST_N rises, which the `function` bench runs from a supply ramp. The
`gm_loop` bench prints how far VTREP still is from its final value 3.5 µs
after the ramp (about 0.1 mV).
