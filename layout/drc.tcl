# ----------------------------------------------------------------------------
# drc.tcl : Magic's full rule deck on one drawn cell
# ----------------------------------------------------------------------------
# Run in the output folder with CELL set. Prints each rule with its count and
# a closing 'magic drc: N errors' line, which the make target reads.

set cell $env(CELL)
if {![file exists $cell.mag]} { error "drc: $cell.mag is missing" }
load $cell
drc style drc(full)
select top cell
drc check
drc catchup
set total 0
foreach {why boxes} [drc listall why] {
    puts [format "%6d  %s" [llength $boxes] $why]
    incr total [llength $boxes]
}
puts "magic drc: $total errors"
