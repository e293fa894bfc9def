# Flat extraction of the drawn core, devices finger by finger with every
# wiring capacitance, for tools/merge_fingers.py

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build layout extract]
file delete -force $folder
file mkdir $folder
cd $folder

drc off
gds read [file join $root build layout core.gds]
load core
select top cell
flatten core_flat
load core_flat
select top cell

extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o core_flat.spice
quit -noprompt
