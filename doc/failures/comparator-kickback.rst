Comparator kickback at ff_hot
=============================

At a 0.60 V input common mode the first input pair (0.6/0.5 µm) went deep
into triode while the latch regenerated. Its gate-drain capacitance pushed up
to 2.4 mV of differential charge back onto the floating top plates and
reversed 3 mV decisions at ff_hot.

Fix: a weaker tail (0.15/0.5 µm) and a smaller pair (0.3/0.3 µm). The `sar`
bench makes every decision right at all three corners and returns at most
0.18 fC of differential charge to LOP/LON on reconnection.
