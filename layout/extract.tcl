# Flat netlist of the drawn input array for LVS
gds read input_array.gds
load input_array
select top cell
# GDS keeps labels but not ports
port makeall

extract no all
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o input_array.lvs.spice
quit -noprompt
