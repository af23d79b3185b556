Common mode walking away after reset
====================================

The first split tail switched one tail gate between VTREP (auto-zero and
hold) and the CMFB node (windows). Each period the gate traded its charge with
the CMFB node, several times more than the 2 µm refresh capacitor moves back,
so the LOP/LON common mode drifted for tens of periods after reset and reached
-54 mV at 25 µs at tt, still moving. The common-mode kick of the `gm_loop`
bench showed it.

Fix: two tail devices with fixed gates, one at VTREP and one on the CMFB node,
switched at their drains. The common mode now settles within a few periods,
about 8 mV from VCM at tt (`gm_loop`, `cm_return_mv`).
