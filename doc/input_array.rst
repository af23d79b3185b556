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

Two positions do not fit the pairs. The LSB has one unit a side, so it sits
next to the centre, and a CAC unit takes its mirror position. Each side has
one spare position (108 places for 107 units), which is joined to the dummy
ring. The map below shows the array as drawn, top row first (``P`` and ``N``
the side, then ``A`` for CAC, ``4`` to ``0`` for the DAC bits and ``T`` for
CT, ``..`` a dummy or spare):

.. code-block:: text

   .. .. .. .. .. .. .. .. .. .. .. .. .. ..
   .. PA NT .. PA P3 N4 N3 P4 PA NA NA PT ..
   .. PA NA NA PA PA NA NA PA PA NA NA PA ..
   .. PT NA N4 P4 PA NA NA PA P4 N4 NT PA ..
   .. PA NA NA PA P4 N4 N4 P4 PA NA NA PA ..
   .. P3 N3 NT PT PA NA NA PA PT NT N3 P3 ..
   .. PA NA NA P4 PA NA NA PA PA N4 NA PA ..
   .. P4 N4 NA PA PT NT NT PT PA NA N4 P4 ..
   .. PT NT NA P3 PA NA NA PA PA N3 NT PT ..
   .. PA NA N2 P2 P1 N0 N1 PA P2 N2 NA PA ..
   .. PA NA N2 P2 P0 N1 NA P1 P2 N2 NA PA ..
   .. PT NT N3 PA PA NA NA PA P3 NA NT PT ..
   .. P4 N4 NA PA PT NT NT PT PA NA N4 P4 ..
   .. PA NA N4 PA PA NA NA PA P4 NA NA PA ..
   .. P3 N3 NT PT PA NA NA PA PT NT N3 P3 ..
   .. PA NA NA PA P4 N4 N4 P4 PA NA NA PA ..
   .. PA NT N4 P4 PA NA NA PA P4 N4 NA PT ..
   .. PA NA NA PA PA NA NA PA PA NA NA PA ..
   .. PT NA NA .. P4 N3 N4 P3 PA NA NT PA ..
   .. .. .. .. .. .. .. .. .. .. .. .. .. ..

The ends of the columns carry a share of DAC and CT units as well as CAC
units. A unit at a column end has a top-plate strap on one side only, and
with only CAC units there the ratio read 0.09 % low (see the failure note on
bit-line coupling).

Routing
-------

The top plates of a column are joined by a TopMetal1 strap. At the column's
end a TopVia2 takes X up to TopMetal2, which crosses the dummy row to the X
bus of the side: XP above the array and XN below it.

Under every column run seven Metal3 tracks, one for each bottom-plate net of
its side (CAC plate, four to zero, CT), all in the same order in every column
of both sides. Each unit reaches its own track through a Via3, a short Metal4
pad and a Via4 to its Metal5 bottom plate. The tracks of side P end on seven
Metal4 buses under the bottom dummy row, those of side N under the top dummy
row, so the two sides see the same routing turned upside down. The buses
leave the array on the left, where the bit-line ports are labelled and the
CAC plate buses (AP, AN) turn towards the switches.

Every gap between two unit rows has a 1.5 µm Metal4 strip on AVSS. It keeps
the TopMetal1 straps, which cross each gap, from seeing the tracks below.
The dummy ring's plates are joined on Metal5 and TopMetal1 and tied together
by a TopVia1 strip left of the ring, which also brings AVSS down to the
switches.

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
60/31.

==================================================  ==========  ==========  ==========
figure (run)                                        tt          ss_cold     ff_hot
==================================================  ==========  ==========  ==========
ratio error, worst side (``ratio``)                 0.016 %     0.015 %     0.015 %
side P against side N (``ratio``)                   0.0055 %    0.0069 %    0.0048 %
==================================================  ==========  ==========  ==========

These rows come from ``signoff run signoff/input_array.toml``, which also
passed DRC and LVS and gave 10294 µm² of area and 2152 fF of wiring in all.
XP carries 115 fF of wiring and XN 104 fF. Most of the difference is to
AVSS (36 fF against 24 fF), because the two outer columns of side P face the
dummy ring. That capacitance sits at X and does not enter the ratio.

Inside the channel configuration, the ``charge`` bench at tt reads a ratio
error of 0.042 % with the extracted array (0.00014 % on the schematic), X
settles to 0.1 % in 127 ns (95 ns on the schematic), and the input-referred
injection is 4.7 µV (2.0 µV on the schematic).

Rebuilding
----------

``make core`` runs the script in Magic with the kit's Magic setup, writes
``build/core/input_array.gds``, extracts it flat with Magic, and compares it
with ``ip/input_array.sp`` in netgen with the kit's setup. Before the
comparison the dummies (both plates on AVSS) are dropped from the layout
netlist and the inline ``$`` comments from a copy of the schematic, because
netgen keeps the first and misreads the second. The capacitance comes from
``signoff extract``, so it is the netlist that the benches simulate. Magic's
own capacitance extraction with the kit's tech file adds a 98 fF wiring
capacitor across every 21 fF ``cap_cmim`` unit and is not used. Finally the
picture is drawn with KLayout.

``make core-layout`` stops after the GDS, which the planted layout fault
uses.
