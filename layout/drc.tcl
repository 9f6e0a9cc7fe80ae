# ----------------------------------------------------------------------------
# drc.tcl : Magic's full rule deck on one drawn cell
# ----------------------------------------------------------------------------
# Run in the output folder with CELL set. Prints each rule with its count,
# each marker as 'marker RULE x1 y1 x2 y2' in um, and a closing
# 'magic drc: N errors' line, which riegel.drc reads.

set cell $env(CELL)
if {![file exists $cell.mag]} { error "drc: $cell.mag is missing" }
load $cell
drc style drc(full)
select top cell
drc check
drc catchup
set total 0
set markers {}
foreach {why boxes} [drc listall why] {
    puts [format "%6d  %s" [llength $boxes] $why]
    incr total [llength $boxes]
    # rule name in brackets at the end of Magic's text
    if {![regexp {\(([^()]+)\)\s*$} $why -> rule]} { set rule $why }
    set rule [string map {" " _} $rule]
    foreach box $boxes { lappend markers "marker $rule $box" }
}
foreach line $markers { puts $line }
puts "magic drc: $total errors"
