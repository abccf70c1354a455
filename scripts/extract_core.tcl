# ----------------------------------------------------------------------------
# extract_core.tcl  Magic C-only extraction of one drawn cell
# ----------------------------------------------------------------------------

set cell   $::env(EXTRACT_CELL)
set gds    $::env(EXTRACT_GDS)
set folder $::env(EXTRACT_DIR)

crashbackups stop
drc off

# Read

gds readonly true
gds read $gds
if {[cellname list exists $cell] == 0} {
    puts "Error: no cell $cell in $gds"
    quit -noprompt
}
load $cell
select top cell
expand

# Extract

extract path $folder
extract do local
extract do capacitance
extract do aliases
extract no resistance
extract all

# Flat netlist, every coupling capacitor kept

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o [file join $folder $cell.magic.spice]

puts "EXTRACT DONE"
quit -noprompt
