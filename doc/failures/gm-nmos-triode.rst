Gm NMOS in triode after auto-zero
=================================

The first Gm used 20/1 µm NMOS devices. In this kit a long NMOS has a low
threshold, and a 20/1 device needs only 25 mV of VGS for 300 nA at ff_hot. In
auto-zero its VDS equals its VGS, so it sat in triode there and carried about
50 % more current in the windows, where its drain is higher.

Fix: 4/4 µm NMOS devices, which keep X between 0.14 and 0.26 V over the
corners, and a cascode gate VCN from a stacked replica of the Gm NMOS and its
cascode, which puts the drain in the windows within a few millivolts of its
auto-zero level. The `headroom` bench checks every VDS of the stack.

These were the sizes of that fix. The Gm and the cascodes have been resized since
for headroom at 1.08 V and 85 °C and for noise, and the channel notes give
their present sizes.
