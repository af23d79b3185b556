Recovery judged one loop sample early
=====================================

The recovery figure is the worst code from the third loop sample after the
0 to +45 mV step. A record of the channel benches is taken where SMP falls,
and its CODE is the conversion of the sample one period earlier, because the
sequencer only completes a code half a period after its sample. The first
record that sees the new input therefore still holds the code of the last
sample before the step. The measurement counted that record as the first
sample after the step, so it judged from the second loop sample.

A whole run showed it: at ff_hot the codes after the step were 28, 30, 29,
29 and on (schematic, input array extracted), the 30 of the second sample
read 1.125 LSB against the final 28.875, and the row failed, where the third
sample and every one after it are within 0.875 LSB.

Fix: the codes after the step start one record after the first record with
the new input. A test with a second sample far off (31 against a final 29)
checks that the second sample is not judged and the third is.
