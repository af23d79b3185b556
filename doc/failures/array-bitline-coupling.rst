Bit lines seen by the top-plate straps
======================================

The first drawn array ran the seven bit lines of each column as Metal4 tracks
under the bottom plates. Every TopMetal1 strap that joins the top plates of a
column crosses the 0.6 µm gap between two bottom plates, and through that gap
it sees every track of the column once a row, whatever the number of units
of the bit. The extraction gave each bit net about 0.75 fF to its X on top of
the 0.43 fF per unit that every unit has. That is 3.6 % of the LSB. A first version of the
`ratio` bench of the input_array configuration, which stepped both sides the
same way, read a ratio error of 0.577 % at tt (extracted layout) against the
0.2 % budget.

Fix: the tracks moved down to Metal3 and every gap between unit rows got a
1.5 µm Metal4 strip on AVSS, tied to the dummy ring at both ends. The X to bit
capacitance is then proportional to the unit count, and the `ratio` bench as
it now stands (the sides stepped apart) read 0.093 % at tt. The rest came from the ends of the columns, where a unit has a
strap on one side only, and all twelve end positions of a side held CAC
units. With two DAC bit pairs and one CT pair moved to the ends the `ratio`
bench reads 0.016 % at tt, 0.015 % at ss_cold and 0.015 % at ff_hot
(extracted layout).
