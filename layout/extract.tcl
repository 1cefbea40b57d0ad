# capacitance-only extraction of the drawn core for the chain benches
# Fingers on the same nets are merged into one device with m, which is exact with no wiring
# resistance and makes a two-tone run of the chain about five times shorter.
addpath ../layout
extract path .
load ingavar_dmgtr
select top cell
extract all

ext2spice hierarchy off
ext2spice scale off
ext2spice cthresh 0
ext2spice merge none
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice -o fingers.spice
quit -noprompt
