SAR bottom-plate switches conducting together
=============================================

Each bottom plate of the SAR array moves between VREF and AVSS through two
NMOS switches. Their gates came from two inverters in series, the AVSS switch
on the first and the VREF switch on the second, so at every edge of an SB
control both switches conducted for one gate delay and shorted VREF to AVSS
through them. This is the fault of the first DAC driver (see the note on DAC
driver shoot-through), in the SAR array.

The reduced quantiser deck showed it. Its runs stopped with "timestep too
small", always naming node vref, either 0.4 ns into an SB edge or as the
comparator fired right after one. With the comparator's new delay line the
stops fell at ss_cold with trap (12.65 µs) and at ff_hot with gear
(14.63 µs).

Fix: the AVSS switch gate is a NOR of the SB control and the VREF switch gate,
and the VREF switch gate rises through a weak pull-up, as in the DAC driver.
The eight drivers grow from 48 to 80 transistors. The reduced deck then runs its
24.5 µs to the end in five of its six runs:

=========  ===============  ===============  ===============
method     tt               ss_cold          ff_hot
=========  ===============  ===============  ===============
trap       to the end       to the end       to the end
gear       stops 4.83 µs    to the end       to the end
=========  ===============  ===============  ===============

The stop that remains falls 19.5 ns after a CKC edge, as the comparator
fires, and again names vref. Its cause is not found yet.

The `sar` bench with the new drivers (schematic):

=============================  ========  ========  ========
figure                         tt        ss_cold   ff_hot
=============================  ========  ========  ========
wrong decisions                0         0         0
kickback (fC)                  0.134     0.082     0.172
LSB (mV)                       5.968     5.973     5.964
=============================  ========  ========  ========
