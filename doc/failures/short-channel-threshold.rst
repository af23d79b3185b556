Reverse short-channel effect in the low-voltage NMOS
====================================================

In this kit an NMOS at L = 0.5 µm carries about 25 times the current of one at
L = 0.13 µm at VGS = 0.4 V and ss_cold, because the threshold falls as the
channel gets longer. Minimum-length switches and input pairs were far weaker
than a first estimate at the 0.35 to 0.65 V levels of the SAR top plates.

Fix: the comparator's input pair and the SAR sample switches use L = 0.3 µm,
and the sample switches are transmission gates.
