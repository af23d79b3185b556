Wide single-finger PMOS
=======================

The kit's model gives a single sg13_lv_pmos finger wider than about 10 µm a
higher threshold. At the same current density a 30 µm finger needed 383 mV of
VSG, against 289 mV for three 10 µm fingers. That took about 74 mV from the
tail's headroom, left the tail near triode and moved the common mode by
-15 mV.

Fix: the wide PMOS devices of the Gm and the cascodes are drawn as 10 µm
fingers (ng = 3).
