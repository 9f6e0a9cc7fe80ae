# ----------------------------------------------------------------------------
# block.tcl : a row of mixed devices with bus channels
# ----------------------------------------------------------------------------
# One row of ELTs, kit PMOS and kit rhigh resistors, read with their sizes
# from the schematic, between two channels of Metal3 buses, one bus a net
# and channel. Every terminal reaches its net's bus on a vertical Metal2
# strap, up or down as the cell's plan says; a net with buses in both
# channels is joined by a Metal2 link at the right end. Straps of different
# nets closer than M2.b are refused before anything is written. The cell is
# drawn with the generators' instances, flattened, and then labelled, so
# that no generator label names a net. A substrate ring encloses the cell
# and is joined to the VSS bus.

namespace eval block {
    variable space     1.20      ;# between device boxes
    variable m2_space  0.21      ;# M2.b
    variable bridge    0.30      ;# metal2 joining a PMOS terminal to its gate contact
}

# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------
# Devices of one subcircuit: {ports {...} devices {name {kind nodes sizes}}}.
# kind is elt (sizes a l c form), pmos (w l) or rhigh (w l). Wire-load
# estimates (C named CW) are skipped; anything else stops the run.
proc block::schematic {path cell} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set inside 0 ; set ports {} ; set devices [dict create] ; set comment ""
    foreach line $lines {
        set text [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $text -> name rest]} {
            if {$name eq $cell} { set inside 1 ; set ports $rest }
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase {^\.ends} $text]} break
        if {[regexp {^\*\s*elt\s} $text]} { set comment $text ; continue }
        if {$text eq "" || [string index $text 0] eq "*"} continue
        set fields [regexp -all -inline {\S+} $text]
        set name [lindex $fields 0]
        set sizes [dict create]
        foreach field [lrange $fields 4 end] {
            if {[regexp {^([a-z]+)=([0-9.]+)u?$} $field -> key value]} { dict set sizes $key $value }
        }
        set kind [string toupper [string index $name 0]]
        if {$kind eq "X" && [lindex $fields 5] eq "sg13_lv_nmos"} {
            if {$comment eq ""} { error "block: $name has no elt comment in $path" }
            dict set devices $name [list elt [lrange $fields 1 4] [elt::parse $comment]]
        } elseif {$kind eq "X" && [lindex $fields 5] eq "sg13_lv_pmos"} {
            dict set devices $name [list pmos [lrange $fields 1 4] [list [dict get $sizes w] [dict get $sizes l]]]
        } elseif {$kind eq "X" && [lindex $fields 4] eq "rhigh"} {
            dict set devices $name [list rhigh [lrange $fields 1 3] [list [dict get $sizes w] [dict get $sizes l]]]
        } elseif {!($kind eq "C" && [string match -nocase CW* $name])} {
            error "block: '$name' in $path is no ELT, sg13_lv_pmos or rhigh"
        }
        set comment ""
    }
    if {!$inside} { error "block: no subcircuit $cell in $path" }
    return [dict create ports $ports devices $devices]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Each draw procedure places one device with its lower left corner at
# (x, 0), so that every device lies within 20 um of the substrate ring
# below (LU.b), and returns {box straps body}, a strap being {net x y way}.
# way is up or down; plan holds the way of each terminal.
proc block::way {name plan terminal} {
    if {![dict exists $plan $terminal]} { error "block: $name has no way for terminal $terminal" }
    set way [dict get $plan $terminal]
    if {$way ni {up down}} { error "block: $name terminal $terminal goes '$way', not up or down" }
    return $way
}

proc block::draw_elt {name nodes sizes plan x} {
    lassign $nodes d g s b
    lassign $sizes a l c form
    set side [expr {[dict exists $plan side] ? [dict get $plan side] : "left"}]
    set elt::dry 1
    lassign [dict get [elt::draw $a $l $c $form 0 0 $side] box] left bottom
    set elt::dry 0
    set terminals [elt::draw $a $l $c $form [expr {$x - $left}] [expr {-$bottom}] $side]
    # The inner drain's strap would cross the gate via below it unless both
    # are one net.
    set drain [way $name $plan D] ; set gate [way $name $plan G]
    if {$drain eq "down" && $g ne $d} { error "block: $name drain cannot go down past its gate via" }
    if {$gate eq "up" && $g ne $d} { error "block: $name gate cannot go up past its drain via" }
    set straps [list [list $d {*}[dict get $terminals drain] $drain] \
                     [list $g {*}[dict get $terminals gate] $gate] \
                     [list $s {*}[dict get $terminals source] [way $name $plan S]]]
    return [list [dict get $terminals box] $straps $b]
}

proc block::draw_pmos {name nodes sizes plan x} {
    variable bridge
    lassign $nodes d g s b
    lassign $sizes w l
    set side [expr {[way $name $plan G] eq "up" ? "top" : "bottom"}]
    set device [parts::pmos $name $w $l $x 0 $side]
    set pins [dict get $device pins]
    lassign [dict get $pins G] gx gy
    set straps [list [list $g $gx $gy [way $name $plan G]]]
    foreach terminal {D S} net [list $d $s] {
        lassign [dict get $pins $terminal] px py
        set way [way $name $plan $terminal]
        if {$way eq [way $name $plan G]} {
            if {$net ne $g} { error "block: $name $terminal ($net) cannot pass its gate contact ($g)" }
            # diode: one metal2 shape from the stripe to the gate contact
            set h [expr {$bridge / 2}]
            elt::rect m2 [expr {min($px, $gx) - $h}] [expr {$gy - $h}] [expr {max($px, $gx) + $h}] [expr {$gy + $h}]
        }
        lappend straps [list $net $px $py $way]
    }
    set body [way $name $plan B]
    lappend straps [list $b {*}[parts::body [dict get $device ring] [expr {$body eq "up" ? "top" : "bottom"}]] $body]
    return [list [dict get $device box] $straps ""]
}

# The resistor's third terminal is the substrate, tied by the cell's ring.
proc block::draw_rhigh {name nodes sizes plan x} {
    lassign $nodes r1 r2 b
    lassign $sizes w l
    if {[way $name $plan R1] ne "up" || [way $name $plan R2] ne "down"} {
        error "block: $name is straight; R1 goes up and R2 down"
    }
    set device [parts::rhigh $name $w $l $x 0]
    set pins [dict get $device pins]
    set straps [list [list $r1 {*}[dict get $pins R1] up] [list $r2 {*}[dict get $pins R2] down]]
    return [list [dict get $device box] $straps $b]
}

# ----------------------------------------------------------------------------
# Strap check
# ----------------------------------------------------------------------------
# Vertical metal2 {net x y1 y2} of different nets must keep M2.b between
# them wherever their spans overlap.
proc block::check_straps {wires} {
    variable m2_space
    set reach [expr {$row::bus + $m2_space - 1e-6}]
    set count [llength $wires]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $wires $i] net x y1 y2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $wires $j] other u v1 v2
            if {$net eq $other || abs($x - $u) >= $reach} continue
            if {min($y2, $v2) + $reach > max($y1, $v1)} {
                error "block: straps of $net at x=$x and $other at x=$u are closer than M2.b"
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------
# order: {name plan ...}, left to right; each plan gives every terminal's
# way (D G S B, or R1 R2 B) and, for an ELT, the source via's side.
# Returns {ring labels}, labels being {net x1 y1 x2 y2 index} on Metal3,
# to be placed after flattening.
proc block::build {cell schematic order body} {
    variable space
    set pitch $row::pitch ; set bus $row::bus ; set channel $row::channel
    set margin $row::margin ; set tap $row::tap
    set circuit [schematic $schematic $cell]
    set devices [dict get $circuit devices]
    set ports [dict get $circuit ports]
    if {[lsort [dict keys $order]] ne [lsort [dict keys $devices]]} {
        error "block: the plan names [lsort [dict keys $order]], the schematic [lsort [dict keys $devices]]"
    }

    # place and draw
    set x 0.0 ; set straps {}
    set left Inf ; set right -Inf ; set low Inf ; set high -Inf
    dict for {name plan} $order {
        lassign [dict get $devices $name] kind nodes sizes
        lassign [draw_$kind $name $nodes $sizes $plan $x] box found bulk
        if {$bulk ne "" && $bulk ne $body} { error "block: $name has its body on $bulk, not $body" }
        lassign $box x1 y1 x2 y2
        set left [expr {min($left, $x1)}] ; set right [expr {max($right, $x2)}]
        set low [expr {min($low, $y1)}] ; set high [expr {max($high, $y2)}]
        lappend straps {*}$found
        set x [expr {$x2 + $space}]
    }

    # tracks, nets in order of first use
    set tracks [dict create]
    foreach channel_side {up down} {
        set y [expr {$channel_side eq "up" ? $high + $channel : $low - $channel}]
        set step [expr {$channel_side eq "up" ? $pitch : -$pitch}]
        foreach strap $straps {
            lassign $strap net sx sy way
            if {$way eq $channel_side && ![dict exists $tracks $way,$net]} {
                dict set tracks $way,$net $y
                set y [expr {$y + $step}]
            }
        }
        set edge($channel_side) [expr {$y - $step + ($channel_side eq "up" ? 1 : -1) * $bus / 2}]
    }

    # straps and links, checked before painting
    set wires {}
    foreach strap $straps {
        lassign $strap net sx sy way
        set track [dict get $tracks $way,$net]
        lappend wires [list $net $sx [expr {min($sy, $track)}] [expr {max($sy, $track)}]]
    }
    set x [expr {$right + $space}]
    set links {}
    dict for {key track} $tracks {
        lassign [split $key ,] way net
        if {$way eq "up" && [dict exists $tracks down,$net]} {
            set bottom [dict get $tracks down,$net]
            lappend wires [list $net $x $bottom $track]
            lappend links [list $x $bottom $track]
            set x [expr {$x + $pitch}]
        }
    }
    check_straps $wires
    foreach strap $straps {
        lassign $strap net sx sy way
        set track [dict get $tracks $way,$net]
        row::strap $sx $sy $track
        row::via2 $sx $track
    }
    foreach link $links {
        lassign $link lx y1 y2
        row::strap $lx $y1 $y2
        row::via2 $lx $y1
        row::via2 $lx $y2
        set right [expr {$lx + $bus / 2}]
    }

    # buses
    set start [expr {$left - $bus}]
    set end [expr {$right + $bus / 2}]
    set w [expr {$bus / 2}]
    dict for {key track} $tracks {
        elt::rect m3 $start [expr {$track - $w}] $end [expr {$track + $w}]
    }

    # substrate ring, joined to the body bus at its left end
    set x1 [expr {$start - $margin - $tap}]
    set x2 [expr {$end + $margin + $tap}]
    set y1 [expr {$edge(down) - $margin - $tap}]
    set y2 [expr {$edge(up) + $margin + $tap}]
    row::ring $x1 $y1 $x2 $y2
    set joined 0
    foreach way {down up} {
        if {$joined || ![dict exists $tracks $way,$body]} continue
        set track [dict get $tracks $way,$body]
        set ring_x [expr {$x1 + $tap / 2}]
        elt::rect m2 [expr {$ring_x - $w}] [expr {$track - $w}] [expr {$start + $bus}] [expr {$track + $w}]
        elt::rect via1 [expr {$ring_x - 0.1}] [expr {$track - 0.1}] [expr {$ring_x + 0.1}] [expr {$track + 0.1}]
        row::via2 [expr {$start + $w}] $track
        set joined 1
    }
    if {!$joined} { error "block: no bus of $body to join the substrate ring" }

    # labels, one a port, on its first bus. Inner nets stay unlabelled:
    # Magic writes every label as text on the same GDS layer, and reading
    # the GDS back makes each one a port.
    set labels {}
    set labelled {}
    dict for {key track} $tracks {
        set net [lindex [split $key ,] 1]
        set index [lsearch -exact $ports $net]
        if {$index < 0 || $net in $labelled} continue
        lappend labels [list $net $start [expr {$track - $w}] [expr {$start + $bus}] [expr {$track + $w}] [expr {$index + 1}]]
        lappend labelled $net
    }
    foreach port $ports {
        if {$port ni $labelled} { error "block: port $port of $cell has no bus" }
    }
    return [list [list $x1 $y1 $x2 $y2] $labels]
}

# Flattens the drawn cell into CELL without the generators' labels, labels
# the ports on their buses, and writes CELL.mag and CELL.gds.
proc block::finish {drawn cell labels folder} {
    load $drawn
    select top cell
    flatten -nolabels $cell
    load $cell
    foreach label $labels {
        lassign $label net x1 y1 x2 y2 index
        row::pin $net m3 $x1 $y1 $x2 $y2 $index
    }
    row::write $cell $folder
}
