# ----------------------------------------------------------------------------
# pex.tcl : netlist with wiring capacitance of one drawn cell
# ----------------------------------------------------------------------------
# Run in the folder given by LAYOUT_PEX with CELL set. Reads GDS, the file
# that is shipped, and writes CELL.ext and CELL.spice there: devices and
# wiring capacitance, no resistance, flat. The settings are those of
# signoff's own extraction, so that both hold the same capacitance. Do not
# start with 'extract no all': chop_in then came out with 4,037 fF of wiring
# where these settings give 42 fF. riegel.drawn then sizes the ELTs.

set cell $env(CELL)
set gds $env(GDS)
if {![file exists $gds]} { error "pex: $gds is missing" }
gds read $gds
if {[cellname list exists $cell] eq 0} { error "pex: $gds holds no cell $cell" }
load $cell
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
ext2spice -o $cell.spice
puts "pex: wrote $cell.spice"
