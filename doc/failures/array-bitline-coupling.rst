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

Bit lines beside each other
---------------------------

With the Metal4 strips in place, every column still carried all seven
tracks, 0.3 µm wide at a 0.6 µm pitch, over the whole height of the array,
in the same order in every column. Each pair of neighbouring tracks therefore
ran side by side for about 1.1 mm, and each track passed under the bottom
plates of every other group in its column. The extraction of that layout
(``signoff extract``) gave about 100 fF between every pair of neighbouring
bottom-plate nets (BN0 to BN1 101 fF, BN0 to TBN 101 fF), 117 fF from the
MSB to the CAC plate of its side, and 16 fF from the LSB plate to AVSS
against its 21 fF unit. The LSB driver, sized for one unit, saw about ten
units of load. With that layout extracted, ``signoff sim
signoff/channel.toml dac_settle`` read 26.8 ns at ss_cold and 29.2 ns at ss,
1.08 V and 85 °C against the 30 ns of its row, and the ``charge`` bench at tt
read 127 ns of X settling.

Fix: each column now carries tracks only for the groups whose units it
holds, and each track stops at the farthest unit of its group. The CAC plate
and MSB tracks sit at opposite edges of the column, neighbouring tracks
alternate between Metal3 and Metal2, a Metal4 sheet on AVSS replaces the
strips and covers the whole array under the plates, and the side buses are
ordered so that a short bus lies beside each long one. The input array
document describes the routing. From the extracted layout, the ``coupling``
bench of the input_array configuration now reads 12.1 fF for the worst pair
of DAC and CT nets (BN2 and TBN) and 15.3 fF from the MSB to the CAC plate.
Its rows hold these at 25 fF, which the old routing fails by a factor of
four.

The new routing shifted the array's ratio. The ``ratio`` bench at tt read
0.016 % before and 0.027 % after (extracted layout, ``signoff sim
signoff/input_array.toml ratio --corner tt``). The coupling of each DAC bit
and of the CAC plate to X is still close to proportional to the unit count
(0.420 fF per DAC unit against 0.423 fF per CAC unit on side P), but the old
full-length tracks of bits 1 and 2 had picked up about 0.03 fF each from X,
which happened to offset the DAC units placed at the column ends. Running
every track the full column length again only brought the ratio to 0.022 %,
and removing the Metal4 sheet left it at 0.027 %. The residue is far inside
the 0.2 % budget, and it has not been traced further.
