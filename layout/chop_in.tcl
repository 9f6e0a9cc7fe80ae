# ----------------------------------------------------------------------------
# chop_in.tcl : input chopper layout
# ----------------------------------------------------------------------------
# Seven ELT-PS switches in one row. The electrode side is drawn inside the
# phase switches; the hold clamps keep VCM inside and XM7 keeps AP inside,
# so AP is the one net with a bus in both channels.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here elt.tcl]
source [file join $here row.tcl]
set folder [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : [file join $root build layout]}]

load chop_in
row::build chop_in [file join $root ip chop_in.spice] {
    top     {INP INN VCM AP}
    bottom  {AP AN PG1 PG2 HOLD}
    inner   {XM5 XM6}
    down    {XM1 XM2 XM3 XM4 XM5 XM6 XM7}
    body    VSS
}
row::write chop_in $folder
