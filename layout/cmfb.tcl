# ----------------------------------------------------------------------------
# cmfb.tcl : common-mode feedback layout
# ----------------------------------------------------------------------------
# One row: the four rhigh resistors, the two difference pairs, the bias
# PMOS and the six ELT loads. Each PMOS has its gate contact on one side and
# sends its drain and source to the other, so the pairs' gates (OUTP, OUTN,
# VCM) and the tails run in the top channel and the loads' nets in the
# bottom one. The diode ELTs send drain and gate down on one strap. VCTRL,
# diode-connected on XMPV and a drain on XMNMC, is the one net with a bus in
# both channels.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here elt.tcl]
source [file join $here row.tcl]
source [file join $here parts.tcl]
source [file join $here block.tcl]
set folder [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : [file join $root build layout]}]

load cmfb_drawn
lassign [block::build cmfb [file join $root ip cmfb.spice] {
    XRA1   {R1 up   R2 down}
    XRA2   {R1 up   R2 down}
    XRB1   {R1 up   R2 down}
    XRB2   {R1 up   R2 down}
    XMPA1  {G up    D down S down B up}
    XMPA2  {G up    D down S down B up}
    XMPB1  {G up    D down S down B up}
    XMPB2  {G up    D down S down B up}
    XMPTA  {G down  D up   S up   B up}
    XMPTB  {G down  D up   S up   B up}
    XMPD   {G down  D down S up   B up}
    XMPV   {G down  D down S up   B up}
    XMNSC  {D down  G down S down}
    XMNS   {D down  G down S down}
    XMNRC  {D down  G down S down}
    XMNR   {D down  G down S down}
    XMNMC  {D up    G down S up}
    XMNM   {D up    G down S down}
} VSS] ring labels
block::finish cmfb_drawn cmfb $labels $folder
