# ----------------------------------------------------------------------------
# extract.tcl : netlist of one drawn cell for LVS
# ----------------------------------------------------------------------------
# Run in the output folder with CELL set. Reads CELL.gds, the file that is
# shipped, and writes CELL.ext and CELL.spice there, devices only (no
# parasitic capacitance), for netgen.

set cell $env(CELL)
if {![file exists $cell.gds]} { error "extract: $cell.gds is missing" }
gds read $cell.gds
load $cell
select top cell
extract no all
extract all
ext2spice lvs
ext2spice -o $cell.spice
puts "extract: wrote $cell.spice"
