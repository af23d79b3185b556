Recovery overshoot from charge that arrived after the sample
============================================================

After a 0 to +45 mV step 31 ns before SMP fell (h = 15.5), the codes from
the first loop sample read 15, 28, 30, 29 at tt (the recovery deck of that
time with its step moved to 9.5046 µs, schematic with the array extracted).
Against a final of 28.875 the 30 of the third sample is 1.125 LSB off, over
the specification's 1 LSB. The same deck read 16, 26, 30 and 15, 28, 30 at
ss and ff at 85 °C and 1.08 V, and ff_hot sat on the limit. The recovery
bench stepped at one phase only, 64 ns after SMP fell, where the overshoot
lands on the second sample, which is not judged. So the bench now steps at
h = 1.0, 9.5 and 15.5 and judges every step against a final of 16 settled
codes. On the design of that time it read 16, 28, 30, 29 for the h = 15.5
step at tt, 1.125 LSB (commit 889402d).

Cause
-----

The Gm parks on the edge where the SAR samples LOP/LON. The 52/14 µm NMOS
cascodes of the integrator carried a large channel charge, and after the
park they kept passing it into LOP/LON for some 100 ns. A share of the
last window's charge was therefore counted one period late. In steady state
that share is the same every period, but the period that carries the whole
error of a step delivers part of it to the next sample, and the code
overshoots by one.

The margin for this is small. At +45 mV the final code is 28.9 to 29.0, so
the loop's steady state keeps the integrator within half a code of it and
a code of 30 needs only about 0.06 LSB more. Over a step of about 14 LSB
that is 0.5 % of a period's charge.

We measure the late share with the ``late_charge`` bench: gm, loop filter,
bias and SAR array over one period with 10 LSB of error at X, and the
difference between what the SAR holds and what LOP - LON reaches before the
next window, less the same difference one period later. It read 8.6 % at tt
with the 52/14 µm cascodes.

Attempts
--------

1. Shorter single cascodes of the same W/L, with the VCN replica scaled
   alike. The late share fell to 2.4 % at 26/7 µm and 1.0 % at 13/3.5 µm
   (a scratch copy of the ``gm_loop`` deck with the same error period,
   tt). A step at h = 15.5 then read 29, 29 with 26/7 µm but 29, 30, 28
   with 13/3.5 µm at tt. The output resistance at LOP fell to 86.5 and
   68 MOhm at its worst crossed end, under the 100 MOhm of its row,
   because both the cascode's and the Gm NMOS's intrinsic gain rise only
   slowly with length in this kit (gm/gds of 32 at L = 4 µm and 50 at
   14 µm). A 11.25/5 µm Gm NMOS brought the 26/7 µm case to only 93.6 MOhm.
2. The cascode as a stacked pair on one gate, a short lower device under a
   much wider upper one (7.5/1.5 µm and 60/1 µm), and the SAR's sample
   moved about 17 ns after the park. The late share fell to 0.12 to 0.21 %,
   the output resistance rose to 696 MOhm, and the recovery bench read
   0.94, 0.81 and 0.94 LSB at tt, ss_cold and ff_hot, with no code of 30
   from the third sample on.
   A review found the upper device 30 to 65 mV short of 4 UT at LOP =
   VCM - 0.1 V at tt and ss: the lower device took 92 to 131 mV, and the
   headroom bench, which took LOP - SNP across the pair, did not see it.
   Without the moved sample the pair alone left 0.5 to 0.7 % of the charge
   late, most of it from the cascode source nodes in the first 20 ns.
3. The fix below.

Fix
---

The upper device of each pair is 15/1 µm, three times the lower one's W/L,
so the lower 7.5/1.5 µm device runs at 40 to 60 mV. The VCN replica (the
pair at a third of its width) now stands on a long device whose gate is VCN,
which sets SNP/SNN a few UT above AVSS at every corner in place of the Gm
NMOS's own VGS plus 45 mV. The Gm NMOS keeps 26 to 70 mV over its 4 UT, the
upper device at least 27.7 mV (ss at 85 °C and 1.32 V), and LOP sees at
least 186 MOhm at VCM and 149 MOhm at VCM ± 0.1 V (``headroom``, every
corner and crossing). The headroom bench now counts the pair by its upper
device and prints the output resistance at the ends of the swing.

The SAR array takes SMP through two weak inverters on 95 fF cmim units and a
square-up inverter, so its top plates keep tracking LOP/LON for 17 ns (tt),
26.7 ns (ss_cold) and 13.9 ns (ff_hot) after SMP falls, 11 to 32 ns over
the crossings. They reconnect as much later in window A, which loses no
charge, because the array and the integrator only share what they hold. The
MSB decision comes a half cycle and the comparator's own delay after SMP,
at least 74 ns.

The late share is now 0.08 to 0.16 % over the corners and crossings
(``late_charge``, schematic), held to 0.3 % by the rows
``sample_late_charge`` and ``sample_late_charge_crossed``. The integrator's
loss per period rose from 0.044 % to 0.20 % at tt and 0.29 % at its worst
crossed end (``gm_loop``, limit 0.5 %), and k at ss_cold fell from 0.93 to
0.86 (limit 0.8). The noise fell slightly (67.3 nV/rtHz at tt, was 68.9), and
the phase margins are unchanged.

The recovery bench reads 0.875, 0.8125 and 0.9375 LSB at tt, ss_cold and
ff_hot, and 0.875 at ss and ff at 85 °C and 1.08 V (clean-clone CI run of
dba932c). Each of these is a settled code of 28 against a final of 28.81 to
28.94. At ff_hot, where k is 1.13, the first full period still overshoots to
30 at the first or second sample, which the specification does not judge.
