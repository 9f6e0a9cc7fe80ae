# ----------------------------------------------------------------------------
# parts.tcl : kit generator devices with their landing points
# ----------------------------------------------------------------------------
# Each procedure places one device from the kit's Magic generators with a
# guard ring, its instance box's lower left corner at (x, y), and returns
# a dict of landing points in um from the cell origin:
#   box     {x1 y1 x2 y2} of the instance, wells included
#   ring    {x1 y1 x2 y2} centre line of the guard ring, if it has one
#   pins    terminal name -> {x y} on the generator's own via1 and metal2
#
# Terminal points are read from the generator's port labels with goto, so
# they follow the generator rather than a copy of its geometry. A guard ring
# has no via of its own; parts::body paints one.

namespace eval parts {
    variable via   0.20      ;# via1 as Magic draws it
    variable pad   0.30      ;# metal1 around a body via, V1.c1 on every side
    variable out   0.05      ;# body via centre outside the ring's centre line
    variable trial -1000     ;# um, trial placement point
    variable gate_pad {0.43 0.21}  ;# metal1 on a gate contact, um, 0.09 um2 for M1.d
    variable short 0.5       ;# um, gate length below which via columns are halved
}

# A trial placement far from the cell gives the offset of the instance box
# from the placement point; the device is then placed again where it
# belongs. Magic refuses a second copy of a cell on the first, so the trial
# is never made where a device of the same sizes already lies.
proc parts::place {generator name params x y} {
    variable trial
    box ${trial}um ${trial}um ${trial}um ${trial}um
    magic::gencell $generator $name {*}$params
    lassign [select_instance $name] x1 y1
    delete
    set px [elt::snap [expr {$x - ($x1 - $trial)}]] ; set py [elt::snap [expr {$y - ($y1 - $trial)}]]
    box ${px}um ${py}um ${px}um ${py}um
    magic::gencell $generator $name {*}$params
    set bounds [select_instance $name]
    set child [instance list celldef]
    select clear
    return [list $bounds $child]
}

# Magic only prints a message when no instance has the name.
proc parts::select_instance {name} {
    select clear
    select cell $name
    if {[instance list self] ne $name} { error "parts: no instance $name was placed" }
    return [box values]
}

proc parts::pin {name label} {
    goto $name/$label
    lassign [box values] x y
    return [list [elt::snap $x] [elt::snap $y]]
}

# Guard ring centre line from the B label, which sits at the middle of the
# ring's bottom side, and the generator's fixed box of that centre line.
proc parts::ring {name child} {
    lassign [pin $name B] bx by
    lassign [cellname property $child FIXED_BBOX] f1 g1 f2 g2
    set half [expr {($f2 - $f1) / 2.0}]
    return [list [elt::snap [expr {$bx - $half}]] $by [elt::snap [expr {$bx + $half}]] [elt::snap [expr {$by + $g2 - $g1}]]]
}

# sg13_lv_pmos with gate contacts at both ends but vias on none. The gate's
# via goes on the end named by gate (top or bottom); the drain and source
# straps pass the other end's contact, whose metal1 they do not touch. A
# generator via there would leave 0.15 um of metal2 beside their path,
# under M2.b, and a device with one gate contact breaks pSD.i at the other.
proc parts::pmos {name w l x y gate} {
    variable via ; variable gate_pad ; variable short
    if {$gate ni {top bottom}} { error "parts: gate side must be top or bottom, got '$gate'" }
    # Below l = 0.5 um the gate via's metal2 comes within M2.b of the ends
    # of the drain and source via columns; columns of half the finger's
    # length, centred, keep them apart.
    set cover [expr {$l < $short ? 50 : 100}]
    set params [list w $w l $l nf 1 guard 1 topc 1 botc 1 viagate 0 viasrc $cover viadrn $cover]
    lassign [place sg13g2::sg13_lv_pmos $name $params $x $y] bounds child
    set pins [dict create]
    foreach label {D S G} { dict set pins $label [pin $name $label] }
    set ring [ring $name $child]
    # the G label is on the top contact; the bottom one mirrors it
    lassign [dict get $pins G] gx gy
    if {$gate eq "bottom"} {
        set gy [elt::snap [expr {[lindex $ring 1] + [lindex $ring 3] - $gy}]]
        dict set pins G [list $gx $gy]
    }
    # Metal1 on both gate contacts, 5 nm past the via across the contact
    # (V1.c) and long enough along it for M1.d, which the contact's own
    # metal misses at l = 0.13 um.
    lassign $gate_pad along across
    set other_y [elt::snap [expr {[lindex $ring 1] + [lindex $ring 3] - $gy}]]
    foreach py [list $gy $other_y] {
        elt::rect m1 [expr {$gx - $along / 2}] [expr {$py - $across / 2}] [expr {$gx + $along / 2}] [expr {$py + $across / 2}]
    }
    set v [expr {$via / 2}]
    elt::rect via1 [expr {$gx - $v}] [expr {$gy - $v}] [expr {$gx + $v}] [expr {$gy + $v}]
    return [dict create box $bounds ring $ring pins $pins]
}

# rhigh or rppd, straight, with no contact bar (CntB.h1) and no guard ring.
# The generator's ring lies 0.27 um from the resistor's pSD, where the kit's
# deck asks 0.31 um to a pSD that is not the resistor's own (Rhi.b needs
# the resistor's pSD and nSD identical); the cell's substrate ring ties the
# substrate instead. R1 is the top end.
proc parts::resistor {model name w l x y} {
    if {$model ni {rhigh rppd}} { error "parts: $model is no rhigh or rppd" }
    set params [list w $w l $l nx 1 guard 0 snake 0 bar 0]
    lassign [place sg13g2::$model $name $params $x $y] bounds child
    set pins [dict create]
    foreach label {R1 R2} { dict set pins $label [pin $name $label] }
    return [dict create box $bounds pins $pins]
}

# Via on the left side of a guard ring, at its top or bottom corner, on a
# metal1 pad that reaches past the ring's narrow metal.
proc parts::body {ring corner} {
    variable via ; variable pad ; variable out
    lassign $ring x1 y1 x2 y2
    set x [expr {$x1 - $out}]
    set y [expr {$corner eq "top" ? $y2 : $y1}]
    set h [expr {$pad / 2}] ; set v [expr {$via / 2}]
    elt::rect m1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    elt::rect via1 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
    return [list [elt::snap $x] [elt::snap $y]]
}
