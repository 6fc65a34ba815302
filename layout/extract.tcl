# Finger-merged extraction of the core for the benches: build/layout/core_merged.spice

set folder build/layout/extract
file mkdir $folder
drc off
gds read build/layout/core.gds
load core
cellname rename core core_drawn
select top cell
flatten core
load core
cd $folder
extract do local
extract no resistance
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o ../core_merged.spice core
quit -noprompt
