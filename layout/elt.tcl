# ----------------------------------------------------------------------------
# elt.tcl : enclosed-layout NMOS drawn in Magic
# ----------------------------------------------------------------------------
# elt::draw paints one ELT into the edit cell from the geometry of the
# schematic's '* elt a=.. l=.. c=.. form=..' comment: a square inner drain of
# side a, a ring gate of length l around it, corner cuts c at 45 degrees, and
# an outer source ring. The gate leaves the ring across the bottom of the
# source ring and ends on a poly contact below the device.
#
# Magic extracts the ring as one sg13_lv_nmos only when the inner diffusion is
# painted after the gate under it is erased; any other order leaves the inner
# square as gate and Magic reports 'Device has multiple lengths'. The gate
# crosses the source ring instead of leaving through a notch in it, because
# both decks refuse a notch (Gat.d where the poly abuts the notch's sides,
# Gat.c and Act.c where it does not). The crossing is a gate from source to
# source, which Magic folds into the ring device.
#
# Returns a dict of metal1 landing points, in um from the cell origin:
#   drain   inner via1 centre         source  via1 centre on the ring
#   gate    via1 centre by the poly contact
#   box     {x1 y1 x2 y2} of all drawn layers
#   ring    outer diffusion ring width, um

namespace eval elt {
    # ----------------------------------------------------------------------------
    # Rules of SG13G2, um
    # ----------------------------------------------------------------------------
    variable grid        0.005
    variable cont        0.16      ;# Cnt.a
    variable cont_gate   0.11      ;# Cnt.f
    variable act_cont    0.07      ;# Cnt.c
    variable poly_cont   0.07      ;# Cnt.d
    variable pc_act      0.14      ;# Cnt.e
    variable m1_end      0.05      ;# M1.c1
    variable m1_space    0.18      ;# M1.b
    variable via         0.20      ;# V1.a with M2.c, as Magic draws it
    variable via_end     0.05      ;# V1.c1, M2.c1
    variable strip       0.30      ;# gate exit, one poly contact wide
    variable s_over_l    6.5       ;# project floor of s/L
    variable dry         0         ;# compute the terminals, paint nothing
}

proc elt::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

# Outward snap, so that a rule distance never rounds below its minimum.
proc elt::snap_up {value} {
    variable grid
    return [expr {ceil($value / $grid - 1e-6) * $grid}]
}

proc elt::rect {type x1 y1 x2 y2} {
    variable dry
    if {$dry} return
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $type
}

proc elt::clear {type x1 y1 x2 y2} {
    variable dry
    if {$dry} return
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    erase $type
}

proc elt::poly45 {type points} {
    variable dry
    if {$dry} return
    set args {}
    foreach value $points { lappend args [snap $value]um }
    polygon $type {*}$args
}

# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------
# Outer ring width. Pseudo-symmetric rings are solved for an outer area equal
# to the inner one, less the part under the gate exit. Inner-drain rings are the
# narrowest that hold a contact beside the gate.
proc elt::ring_width {a l c form} {
    variable cont ; variable cont_gate ; variable act_cont ; variable strip
    set contacted [expr {$cont_gate + $cont + $act_cont}]
    if {$form eq "inner"} { return [snap_up $contacted] }
    set inner [expr {$a * $a - 2.0 * $c * $c}]
    set p [expr {$a + 2.0 * $l}]
    set k [expr {$c > 0 ? [snap [expr {$c + $l * (2.0 - sqrt(2.0))}]] : 0.0}]
    # (p + 2e)^2 - (p^2 - 2k^2) - strip e = inner
    set b [expr {4.0 * $p - $strip}]
    set e [expr {(-$b + sqrt($b * $b - 16.0 * (2.0 * $k * $k - $inner))) / 8.0}]
    if {$e < $contacted} {
        error "elt: pseudo-symmetric ring [format %.3f $e] um is below the contacted $contacted um; widen a"
    }
    return [snap_up $e]
}

proc elt::check {a l c form} {
    variable s_over_l ; variable cont ; variable cont_gate ; variable m1_end
    foreach {name value} [list a $a l $l c $c] {
        if {![string is double -strict $value]} { error "elt: $name must be a number, got '$value'" }
    }
    if {$form ni {inner ps}} { error "elt: form must be inner or ps, got '$form'" }
    if {$a <= 0 || $l <= 0 || $c < 0} { error "elt: sizes must be positive: a=$a l=$l c=$c" }
    if {$a / $l < $s_over_l - 1e-9} { error "elt: s/L [format %.2f [expr {$a / $l}]] is below $s_over_l" }
    if {$a < 2 * ($cont_gate + $c) + $cont + 2 * $m1_end} { error "elt: inner side a=$a holds no contact" }
    foreach value [list $a $l $c] {
        if {abs([snap $value] - $value) > 1e-9} { error "elt: $value um is off the 5 nm grid" }
    }
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
# elt::draw a l c form x y ?side? paints the device centred on (x, y). The
# source via sits on the ring's left side, or its right side with side right.
proc elt::draw {a l c form x y {side left}} {
    variable cont ; variable cont_gate ; variable act_cont ; variable poly_cont
    variable pc_act ; variable m1_end ; variable m1_space ; variable via ; variable via_end ; variable strip
    check $a $l $c $form
    set x [snap $x] ; set y [snap $y]
    set h [expr {$a / 2.0}]                 ;# inner half side
    set g [expr {$h + $l}]                  ;# gate outer half side
    set e [ring_width $a $l $c $form]
    set r [expr {$g + $e}]                  ;# diffusion outer half side
    set w [expr {$strip / 2.0}]

    # outer diffusion
    rect ndiff [expr {$x - $r}] [expr {$y - $r}] [expr {$x + $r}] [expr {$y + $r}]

    # gate, then the inner drain painted over the erased gate
    if {$c > 0} {
        # Corner bands of the gate between the inner and outer cuts. Where the
        # outer cut passes inside the inner square's corner, that corner is
        # source again and the band is clipped to a quadrilateral.
        set k [snap [expr {$c + $l * (2.0 - sqrt(2.0))}]]
        set s [expr {2.0 * $l + $c - $k}]
        poly45 poly [octagon $x $y $g $k]
        clear nmos [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        rect ndiff [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        if {$s >= $c} {
            set band [list $h [expr {$h - $c}] $h $h [expr {$h - $c}] $h]
        } else {
            set band [list $h [expr {$h - $c}] $h [expr {$h - $c + $s}] [expr {$h - $c + $s}] $h [expr {$h - $c}] $h]
        }
        foreach {sx sy} {1 1 -1 1 -1 -1 1 -1} {
            set points {}
            foreach {u v} $band { lappend points [expr {$x + $sx * $u}] [expr {$y + $sy * $v}] }
            poly45 nmos $points
        }
    } else {
        rect poly [expr {$x - $g}] [expr {$y - $g}] [expr {$x + $g}] [expr {$y + $g}]
        clear nmos [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        rect ndiff [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }

    # contact rings first, so that the gate contact clears their metal
    set r1 [expr {$g + $cont_gate}]
    set r2 [expr {$r1 + $cont}]
    set o [expr {$r2 + $m1_end}]
    set gap [expr {$w + $cont_gate}]

    # gate exit across the source ring, poly contact below it
    set pc_top [expr {min($y - $r - $pc_act, $y - $o - $m1_space)}]
    set pc_bot [expr {$pc_top - $cont}]
    rect poly [expr {$x - $w}] [expr {$pc_bot - $poly_cont}] [expr {$x + $w}] [expr {$y - $g}]
    rect pc [expr {$x - $cont / 2}] $pc_bot [expr {$x + $cont / 2}] $pc_top
    set gate_via_y [expr {$pc_bot - $via_end - $via / 2}]
    rect m1 [expr {$x - $w}] [expr {$gate_via_y - $via / 2 - $via_end}] [expr {$x + $w}] $pc_top
    rect via1 [expr {$x - $via / 2}] [expr {$gate_via_y - $via / 2}] [expr {$x + $via / 2}] [expr {$gate_via_y + $via / 2}]

    # inner contact, metal and drain via
    set d [expr {$h - $cont_gate - $c}]
    rect ndc [expr {$x - $d}] [expr {$y - $d}] [expr {$x + $d}] [expr {$y + $d}]
    rect m1 [expr {$x - $d - $m1_end}] [expr {$y - $d - $m1_end}] [expr {$x + $d + $m1_end}] [expr {$y + $d + $m1_end}]
    rect via1 [expr {$x - $via / 2}] [expr {$y - $via / 2}] [expr {$x + $via / 2}] [expr {$y + $via / 2}]

    # outer contact ring, open under the gate exit; metal reaches out past it
    rect ndc [expr {$x - $r2}] [expr {$y + $r1}] [expr {$x + $r2}] [expr {$y + $r2}]
    rect ndc [expr {$x - $r2}] [expr {$y - $r2}] [expr {$x - $r1}] [expr {$y + $r2}]
    rect ndc [expr {$x + $r1}] [expr {$y - $r2}] [expr {$x + $r2}] [expr {$y + $r2}]
    rect ndc [expr {$x - $r2}] [expr {$y - $r2}] [expr {$x - $gap}] [expr {$y - $r1}]
    rect ndc [expr {$x + $gap}] [expr {$y - $r2}] [expr {$x + $r2}] [expr {$y - $r1}]
    rect m1 [expr {$x - $o}] [expr {$y + $r1}] [expr {$x + $o}] [expr {$y + $o}]
    rect m1 [expr {$x - $o}] [expr {$y - $o}] [expr {$x - $r1}] [expr {$y + $o}]
    rect m1 [expr {$x + $r1}] [expr {$y - $o}] [expr {$x + $o}] [expr {$y + $o}]
    rect m1 [expr {$x - $o}] [expr {$y - $o}] [expr {$x - $gap + $m1_end}] [expr {$y - $r1}]
    rect m1 [expr {$x + $gap - $m1_end}] [expr {$y - $o}] [expr {$x + $o}] [expr {$y - $r1}]

    # source via on a metal pad outside the ring
    set sign [expr {$side eq "right" ? 1 : -1}]
    set pad_in [expr {$x + $sign * $r1}]
    set sx [expr {$x + $sign * ($o + $via / 2)}]
    set pad_out [expr {$sx + $sign * ($via / 2 + $via_end)}]
    set pad [expr {$via / 2 + $via_end}]
    rect m1 [expr {min($pad_in, $pad_out)}] [expr {$y - $pad}] [expr {max($pad_in, $pad_out)}] [expr {$y + $pad}]
    rect via1 [expr {$sx - $via / 2}] [expr {$y - $via / 2}] [expr {$sx + $via / 2}] [expr {$y + $via / 2}]

    set left [expr {min($x - $o, $x - $r, $sign < 0 ? $pad_out : $x)}]
    set right [expr {max($x + $o, $x + $r, $sign > 0 ? $pad_out : $x)}]
    set bottom [expr {$gate_via_y - $via / 2 - $via_end}]
    return [dict create drain [list $x $y] source [list [snap $sx] $y] \
                gate [list $x [snap $gate_via_y]] \
                box [list [snap $left] [snap $bottom] [snap $right] [snap [expr {$y + $o}]]] \
                ring $e]
}

# Corners of a square of half side g centred on (x, y) with 45 degree cuts
# of k, counter-clockwise from the right edge.
proc elt::octagon {x y g k} {
    set points {}
    foreach {px py} [list $g [expr {$g - $k}] [expr {$g - $k}] $g [expr {$k - $g}] $g -$g [expr {$g - $k}] \
                         -$g [expr {$k - $g}] [expr {$k - $g}] -$g [expr {$g - $k}] -$g $g [expr {$k - $g}]] {
        lappend points [expr {$x + $px}] [expr {$y + $py}]
    }
    return $points
}

# Geometry of a '* elt ...' comment line: {a l c form}.
proc elt::parse {line} {
    if {![regexp {^\*\s*elt\s+(.*)$} [string trim $line] -> body]} {
        error "elt: not an elt comment: $line"
    }
    set fields [dict create c 0]
    foreach token $body {
        if {![regexp {^([a-z]+)=(\S+)$} $token -> key value]} break
        dict set fields $key $value
    }
    foreach key {a l form} {
        if {![dict exists $fields $key]} { error "elt: garbled elt comment: $line" }
    }
    if {[dict exists $fields b] && [dict get $fields b] != [dict get $fields a]} {
        error "elt: rectangular inner diffusion is not drawn: $line"
    }
    return [list [dict get $fields a] [dict get $fields l] [dict get $fields c] [dict get $fields form]]
}
