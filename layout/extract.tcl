# Parallel fingers are merged into one device with m, as the schematic has them, because a filter
# bench with every finger as its own device took about twice as long. The kit's model scales the
# mismatch of a device with m, so the merged netlist keeps the spread of the fingers.
# Run from build/layout, where make layout leaves CELL.mag, with the cell's name in the environment.
set cell $env(CELL)
load $cell
select top cell
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o ${cell}_magic.spice
file delete $cell.ext
quit -noprompt
