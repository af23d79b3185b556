Input array layout
==================

The input array holds the capacitors of both sides of the channel's input,
CAC (60 units), the binary DAC (16+8+4+2+1 units) and CT (16 units), with
the six input chopper and reference switches beside them. Every unit is its
own ``cap_cmim`` of 3.5 µm square, drawn by the kit's Magic generator, and
the switches come from the kit's ``sg13_lv_nmos`` generator. The script
``layout/input_array.tcl`` places and wires everything, so the layout can be
rebuilt and changed like any other source file.

.. image:: input_array.png
   :width: 60 %

The picture shows the layout as ``make core`` writes it (TopMetal2 hatched
at top and bottom, the switches on the left).

Floorplan
---------

The 214 units sit on a 12 by 18 grid at a 5.3 µm pitch, inside a ring of
dummy units with both plates on AVSS. Each grid column belongs to one side.
Side P takes columns 0, 3, 4, 7, 8 and 11, side N the others, so the columns
of each side are mirrored about the array's centre line. Within a side the
units of every group are placed in pairs that are point-symmetric about the
array's centre, which cancels a linear gradient in both directions. Side N is
side P with each column swapped for its neighbour and turned upside down, so
every P unit has an N unit of the same group beside it.

A column of dummies stands between columns 5 and 6, the two middle columns,
which both belong to side N. The top-plate strap of a column couples to the
straps and top plates beside it. Columns 0 and 11 (side P) face the dummy
ring, so without the middle column XP would carry about 12 fF more to AVSS
than XN. With it, two columns of each side face AVSS top plates. The middle
column sits on the centre line, so the point symmetry of every group holds.

Two positions do not fit the pairs. The LSB has one unit a side, so it sits
next to the centre, and a CAC unit takes its mirror position. Each side has
one spare position (108 places for 107 units), which is joined to the dummy
ring. The map below shows the array as drawn, top row first (``P`` and ``N``
the side, then ``A`` for CAC, ``4`` to ``0`` for the DAC bits and ``T`` for
CT, ``..`` a dummy or spare, the middle column included):

.. code-block:: text

   .. .. .. .. .. .. .. .. .. .. .. .. .. .. ..
   .. PA NT .. PA P3 N4 .. N3 P4 PA NA NA PT ..
   .. PA NA NA PA PA NA .. NA PA PA NA NA PA ..
   .. PT NA N4 P4 PA NA .. NA PA P4 N4 NT PA ..
   .. PA NA NA PA P4 N4 .. N4 P4 PA NA NA PA ..
   .. P3 N3 NT PT PA NA .. NA PA PT NT N3 P3 ..
   .. PA NA NA P4 PA NA .. NA PA PA N4 NA PA ..
   .. P4 N4 NA PA PT NT .. NT PT PA NA N4 P4 ..
   .. PT NT NA P3 PA NA .. NA PA PA N3 NT PT ..
   .. PA NA N2 P2 P1 N0 .. N1 PA P2 N2 NA PA ..
   .. PA NA N2 P2 P0 N1 .. NA P1 P2 N2 NA PA ..
   .. PT NT N3 PA PA NA .. NA PA P3 NA NT PT ..
   .. P4 N4 NA PA PT NT .. NT PT PA NA N4 P4 ..
   .. PA NA N4 PA PA NA .. NA PA P4 NA NA PA ..
   .. P3 N3 NT PT PA NA .. NA PA PT NT N3 P3 ..
   .. PA NA NA PA P4 N4 .. N4 P4 PA NA NA PA ..
   .. PA NT N4 P4 PA NA .. NA PA P4 N4 NA PT ..
   .. PA NA NA PA PA NA .. NA PA PA NA NA PA ..
   .. PT NA NA .. P4 N3 .. N4 P3 PA NA NT PA ..
   .. .. .. .. .. .. .. .. .. .. .. .. .. .. ..

The ends of the columns carry a share of DAC and CT units as well as CAC
units. A unit at a column end has a top-plate strap on one side only, and
with only CAC units there the ratio read 0.09 % low (see the failure note on
bit-line coupling).

Routing
-------

The top plates of a column are joined by a TopMetal1 strap. At the column's
end a TopVia2 takes X up to TopMetal2, which crosses the dummy row to the X
bus of the side: XP above the array and XN below it.

A column carries a track only for the groups whose units it holds: four
tracks in the outer columns, five or six in the others. The tracks run from
the bus of their side to the farthest unit of their group in that column and
stop there, so the tracks of bits 0 and 1 are half a column long and lie in
two and four columns only. Within a column the CAC plate track lies at one
edge and the MSB track at the other, with CT, bits 0 to 2 and bit 3 in that
order between them, spread over ±2.1 µm under the bottom plates. The gap next
to the MSB track is 1.6 times the others. The MSB edge alternates from column
to column, so across every gap between columns an MSB track faces an MSB
track of its own side (or the middle dummy column, or the ring) and a CAC
track faces a CAC track. Neighbouring tracks in a column alternate between
Metal3 and Metal2, and the parity changes from one column to the next, so the
edge tracks of neighbouring columns are on different layers too. The tracks
are 0.2 µm wide.

Each unit reaches its own track through a Via3, a short Metal4 pad and a Via4
to its Metal5 bottom plate, and a Metal2 track adds a Via2 and a Metal3 patch
below the pad. The vias below the pad sit on the side of the track's bus.

A Metal4 sheet on AVSS covers the whole array between the tracks and the
bottom plates, with a hole of 0.25 µm around each pad, and is tied to the
dummy ring at both ends of every gap between unit rows. It keeps every track
from coupling to the plates of the units that it passes under, and keeps the
TopMetal1 straps, which cross every gap between unit rows, from seeing the
tracks below.

The tracks of side P end on seven Metal4 buses under the bottom dummy row,
those of side N under the top dummy row. From the units outward the buses
are CAC plate, bit 0, bit 3, bit 1, MSB, bit 2 and CT, 0.2 µm wide. This puts
a short bus beside each bus that spans the whole array and keeps the MSB bus
away from the CAC plate bus. The CT bus lies outermost, nearest the other
side's TopMetal2 X bus, because CT holds still while the loop runs. Each bus
ends at the last track of its group. The buses leave the array on the left,
where the bit-line ports are labelled and the CAC plate buses (AP, AN) turn
towards the switches.

The dummy ring's plates and the middle dummy column are joined on Metal5 and
TopMetal1, and the ring is tied together by a TopVia1 strip left of the ring,
which also brings AVSS down to the switches.

The switches sit in a block halfway up the left side, side P below its
centre line and side N mirrored above it, with the gates of each pair facing
each other on one Metal1 line (GA, GB, GI). A substrate tap on AVSS sits next
to them.

Ports
-----

Every port is labelled on metal in the top cell, in the order of
``ip/input_array.sp``.

========================  ===========  =============================================
port                      layer        place
========================  ===========  =============================================
INP, INN                  Metal3       vertical lines left of the switches
XP, XN                    TopMetal2    buses above and below the array
BP4 to BP0, TBP           Metal4       west ends of the side P buses (bottom left)
BN4 to BN0, TBN           Metal4       west ends of the side N buses (top left)
GA, GB, GI                Metal1       gate lines of the switch pairs
AVSS                      Metal2       lower AVSS bus of the switches
========================  ===========  =============================================

Results
-------

All figures come from the extracted layout. The ``ratio`` bench steps the CAC
plates of both sides apart through the 10 kOhm source resistance, then every
DAC bit, and compares the X step per volt of the two. The ideal ratio is
60/31. The ``coupling`` bench reads the wiring capacitors of the extracted
netlist, which is the same at every corner.

The rows below come from ``signoff run signoff/input_array.toml`` on the
layout as drawn now, which ended SIGNOFF PASS (DRC, LVS, extraction, the
rows and both planted faults) with 10890 µm² of area.

==================================================  ==========  ==========  ==========
figure (bench)                                      tt          ss_cold     ff_hot
==================================================  ==========  ==========  ==========
ratio error, worst side (``ratio``)                 0.027 %     0.025 %     0.028 %
worst ratio error over 6 mismatch samples           0.128 %
worst pair of DAC and CT nets (``coupling``)        12.1 fF (BN2 and TBN)
MSB to the CAC plate of its side (``coupling``)     15.3 fF
XP to AVSS, XN to AVSS (``coupling``)               40.02 fF, 40.03 fF
==================================================  ==========  ==========  ==========

The same bench on the earlier routing, seven tracks under every column, read
101 fF for the worst pair (BN0 and TBN), 117 fF from the MSB to the CAC
plate and 35.8 fF against 23.8 fF at X, and its ``signoff run`` gave a ratio
error of 0.016 %, 0.015 % and 0.015 % at the three corners and 0.076 % over
the mismatch samples. The ratio has not returned to 0.016 % (see the failure
note on bit-line coupling), and the mismatch samples draw each unit at a new
place in the extracted netlist, so those figures are not comparable one for
one.

Inside the channel configuration the bottom plates settle faster. These are
``signoff sim signoff/channel.toml dac_settle`` runs on the extracted array
(the other blocks as schematics), before and after the new routing:

============================  ==========  ==========
corner                        before      after
============================  ==========  ==========
tt                            18.74 ns    16.15 ns
ss_cold                       26.83 ns    22.98 ns
ff_hot                        16.54 ns    14.18 ns
ss, 1.08 V, 85 °C             29.23 ns    25.06 ns
ss, 1.32 V, 0 °C              17.68 ns    15.47 ns
ff, 1.08 V, 85 °C             21.03 ns    17.78 ns
ff, 1.32 V, 0 °C              14.29 ns    12.31 ns
============================  ==========  ==========

The ``charge`` bench at tt reads a ratio error of 0.043 % (0.042 % before),
X settles to 0.1 % in 128.9 ns (127.4 ns before), the injection is 4.8 µV
(4.6 µV before), and the share of the input charge that the integrator sees
in a window is 0.9943 (0.9935 before), as ``blockfigures::window_gain``
reads it from the bench's samples. X settling does not improve, because
it is set by the source resistance and the input side, and the CAC plates
now carry about 226 fF to AVSS (115 fF before), mostly to the Metal4 sheet.

Rebuilding
----------

``make core`` runs the script in Magic with the kit's Magic setup, writes
``build/core/input_array.gds``, extracts it flat with Magic, and compares it
with ``ip/input_array.sp`` in netgen with the kit's setup. It fails when netgen
reports property errors (a unit of the wrong size), which netgen prints after
"Circuits match uniquely". Before the
comparison the dummies (both plates on AVSS) are dropped from the layout
netlist and the inline ``$`` comments from a copy of the schematic, because
netgen keeps the first and misreads the second. The capacitance comes from
``signoff extract``, so it is the netlist that the benches simulate. Magic's
own capacitance extraction with the kit's tech file adds a 98 fF wiring
capacitor across every 21 fF ``cap_cmim`` unit and is not used. Finally the
picture is drawn with KLayout.

``make core-layout`` stops after the GDS, which the planted layout fault
uses.
