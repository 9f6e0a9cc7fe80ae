# ----------------------------------------------------------------------------
# chop_fb.tcl : feedback chopper layout
# ----------------------------------------------------------------------------
# Four ELT-PS switches in one row, the outputs drawn inside and the Cfb side
# on the source rings, so no net needs a bus in both channels.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here elt.tcl]
source [file join $here row.tcl]
set folder [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : [file join $root build layout]}]

load chop_fb
row::build chop_fb [file join $root ip chop_fb.spice] {
    top     {OUTP OUTN}
    bottom  {FP FN PH1 PH2}
    down    {XM1 XM2 XM3 XM4}
    body    VSS
}
row::write chop_fb $folder
