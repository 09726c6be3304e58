# babreg block extraction for simulation

set block $env(BLOCK)
cd build/layout/$block
load $block
select top cell

# extract capacitance only, flat, one device per finger
extract do local
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice merge none
ext2spice -o ${block}_magic.spice
quit -noprompt
