X settling through the source resistance
========================================

The plan expected X to settle within the half-cycle blank after each input-
side transition (62.5 ns), with a time constant of about 14 ns. The `charge`
bench shows 90 to 101 ns to 0.1 % on the schematic, because the electrode's 10
kOhm and the 1 pF at the pin see the whole series path of CAC and X, about 1.5
pF, and 0.1 % takes about seven time constants. The switches add little.

The integrator therefore sees the last percent of the step at the start of
each window. In the `charge` bench at tt (schematic) the window-averaged
balance spans 23.96 codes between +40 mV and -40 mV instead of 24, a gain loss
of about 0.17 %. It is the same in both windows and in both signs, so it adds
no offset. We keep the blank at half a cycle, since the loss is small against
the 3 % gain limit, and the `gain` bench includes it.
