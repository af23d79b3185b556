Metal2 stubs of a 0.3 µm switch
===============================

The kit's Magic generator for sg13_lv_nmos puts a Via1 and a Metal2 stub on
the gate contact and on both diffusion contacts. For the 0.3/0.13 µm input
switches those stubs come out 0.1 µm apart, under the 0.21 µm Metal2 space
(M2.b), and Magic's DRC flags the bare generated cell.

Fix: the switches are generated with viagate, viasrc and viadrn at 0, so the
device stops at Metal1, and the layout script wires each terminal on Metal1
away from the device before it changes layer. Only the gate contact on top
is drawn (botc 0), so the drain and source wires leave downwards unhindered.
