# ----------------------------------------------------------------------------
# extract.tcl : netlist of one drawn cell for LVS
# ----------------------------------------------------------------------------
# Run in the output folder with CELL set. Writes CELL.ext and CELL.spice
# there, devices only (no parasitic capacitance), for netgen.

set cell $env(CELL)
if {![file exists $cell.mag]} { error "extract: $cell.mag is missing" }
load $cell
select top cell
extract no all
extract all
ext2spice lvs
ext2spice -o $cell.spice
puts "extract: wrote $cell.spice"
