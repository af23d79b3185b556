Integrator output resistance at ff_hot
======================================

With a 10/2 µm Gm NMOS and a 10/2 µm NMOS cascode, LOP saw only 70 MOhm at
ff_hot, against the 100 MOhm that keeps the integrator's loss within its
budget. A longer PMOS cascode (40/2 µm) was tried as well, but its lower VSG
left the PMOS input device only 61 mV of VSD at ss_cold, under 4 UT.

Fix: a 4/4 µm Gm NMOS with a 20/8 µm NMOS cascode, and a PMOS cascode of
20/1 µm like the device that makes its gate voltage. The `headroom` bench gives
162 MOhm at ff_hot.

These were the sizes of that fix. The Gm and the cascodes have been resized since
for headroom at 1.08 V and 85 °C and for noise, and the channel notes give
their present sizes.
