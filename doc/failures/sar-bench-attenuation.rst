SAR bench inputs off centre
===========================

The `sar` bench places each input midway between two decision levels, and
the levels follow the attenuation of the top plates. Its inputs were centred
for 2 % (an LSB of 6.125 mV). With the channel's 8 fF of top-plate routing
added to the bench, the LSB reads 5.968 mV at tt (schematic), the input of
+88.8 mV sat 0.09 LSB from a level, and one of the 25 decisions came out
wrong at tt.

Fix: the inputs are centred for the measured LSB (-68.6, -3, +3, +38.8 and
+86.5 mV), which keeps the same codes and bottom-plate pattern. The bench
then makes every decision right at tt and ss_cold (schematic).
