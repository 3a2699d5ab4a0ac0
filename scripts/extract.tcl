# Magic: flat extraction of build/layout/$env(CELL).gds with coupling capacitance, for
# scripts/merge_fingers.tcl; run from build/layout/CELL
crashbackups stop
drc off
gds read $env(CELL).gds
load $env(CELL)
select top cell
expand
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $env(CELL).extracted.spice
quit -noprompt
