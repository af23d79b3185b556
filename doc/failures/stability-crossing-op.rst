Stability operating point at ff, 1.32 V and 0 °C
================================================

The crossed-corner record of 2026-12-20 (``make crossings`` on commit
beb54f1) shows that the stability bench could not find its operating point
at ff with 1.32 V and 0 °C. gmin and source stepping failed, and then the
transient operating point failed too, so neither margin was measured there.
The bench guessed 0.15 V for X and the Gm drains. Started from 0.10 V or
0.20 V, the same deck converged to one operating point and gave the same
margins (92.5 and 88.36 degrees).

Fix: the guess is 0.2 V. The margins at tt, ss_cold and ff_hot are unchanged
(94.47, 92.0 and 95.42 degrees for the auto-zero loop, 88.49, 88.51 and
88.32 for the common-mode loop). Every one of the 12 supply and temperature
crossings and both passive crossings now converge, with at least 90.76 and
88.24 degrees (``signoff sim`` of the stability bench, schematic).
