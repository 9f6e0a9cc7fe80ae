# ----------------------------------------------------------------------------
# block.tcl : a row of mixed devices with bus channels
# ----------------------------------------------------------------------------
# One row of ELTs, kit PMOS and kit rhigh and rppd resistors, read with their
# sizes from the schematic, between two channels of Metal3 buses, one bus a
# net and channel. Every terminal reaches its net's bus on a vertical Metal2
# strap, up or down as the cell's plan says; a net with buses in both
# channels is joined by a Metal2 link at the right end. Each bus runs from
# its first strap to its last. Straps of different nets closer than M2.b are
# refused before anything is written. The cell is drawn with the generators'
# instances, flattened, and then labelled, so that no generator label names
# a net. A substrate ring encloses the cell and is joined to the VSS bus.
#
# A PMOS may be drawn as equal parallel units (plan keys NAME.1 .. NAME.N),
# so that two devices can be interleaved. A plan key that names no device
# draws a dummy of the size of the device or unit it names, every terminal
# on one net. A resistor longer than the row is tall is drawn as an odd
# number of equal segments in series, joined end to end by Metal2 jumpers,
# so that R1 stays at the top and R2 at the bottom; 'flip' turns it over.
# Adjacent resistors whose ends share a net may be joined the same way by
# giving that terminal the way 'jump'.

namespace eval block {
    variable space     1.20      ;# between device boxes
    variable res_space 1.00      ;# between the segments of one resistor, pSD kept apart
    variable segment   30.0      ;# longest resistor segment, um
    variable m2_space  0.21      ;# M2.b
    variable bridge    0.30      ;# metal2 joining a PMOS terminal to its gate contact
    variable strip_gap 0.60      ;# device boxes to the substrate strip
    variable bus_min   0.20      ;# um between a bus's first and last via, 0.15 um2 of Metal3
    variable resistors {}        ;# {model x1 y1 x2 y2} of each resistor drawn
}

# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------
# Devices of one subcircuit: {ports {...} devices {name {kind nodes sizes}}}.
# kind is elt (sizes a l c form), pmos (w l), rhigh or rppd (w l). Wire-load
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
        } elseif {$kind eq "X" && [lindex $fields 4] in {rhigh rppd}} {
            dict set devices $name [list [lindex $fields 4] [lrange $fields 1 3] [list [dict get $sizes w] [dict get $sizes l]]]
        } elseif {!($kind eq "C" && [string match -nocase CW* $name])} {
            error "block: '$name' in $path is no ELT, sg13_lv_pmos, rhigh or rppd"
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
    return [list [dict get $terminals box] $straps $b {}]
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
    return [list [dict get $device box] $straps "" {}]
}

# The number of equal segments of a resistor: the fewest, and odd, that are
# at most block::segment long and on the 5 nm grid. The length is made a
# double, because Tcl divides a whole number of um as an integer.
proc block::segments {name l} {
    variable segment
    set units [expr {round($l / $elt::grid)}]
    for {set n 1} {$n <= 99} {incr n 2} {
        if {$units % $n == 0 && double($l) / $n <= $segment + 1e-9} { return $n }
    }
    error "block: $name: no odd number of equal segments of at most $segment um makes $l um"
}

# The resistor's third terminal is the substrate, tied by the cell's ring.
# Segment i joins chain node i to node i + 1, R1 being node 0 and R2 the
# last; every other segment is turned over so that they join end to end.
proc block::draw_res {model name nodes sizes plan x} {
    variable res_space
    lassign $nodes r1 r2 b
    lassign $sizes w l
    set flip [expr {[dict exists $plan flip] && [dict get $plan flip]}]
    set n [expr {[dict exists $plan segments] ? [dict get $plan segments] : [segments $name $l]}]
    set length [elt::snap [expr {double($l) / $n}]]
    if {abs($length * $n - $l) > 1e-6} { error "block: $name: $n segments of $l um are off the 5 nm grid" }
    set chain [list $r1]
    for {set k 1} {$k < $n} {incr k} { lappend chain "$name/$k" }
    lappend chain $r2
    set straps {} ; set jumps {}
    set left Inf ; set low Inf ; set right -Inf ; set high -Inf
    for {set i 0} {$i < $n} {incr i} {
        set device [parts::resistor $model [expr {$n > 1 ? "${name}_$i" : $name}] $w $length $x 0]
        lassign [dict get $device box] x1 y1 x2 y2
        lappend block::resistors [list $model $x1 $y1 $x2 $y2]
        set left [expr {min($left, $x1)}] ; set right [expr {max($right, $x2)}]
        set low [expr {min($low, $y1)}] ; set high [expr {max($high, $y2)}]
        set x [expr {$x2 + $res_space}]
        set pins [dict get $device pins]
        set normal [expr {($i % 2 == 0) != $flip}]
        set ends [list [list [lindex $chain $i] [expr {$i == 0 ? "R1" : ""}]] \
                       [list [lindex $chain [expr {$i + 1}]] [expr {$i == $n - 1 ? "R2" : ""}]]]
        if {!$normal} { set ends [lreverse $ends] }
        foreach end $ends pin {R1 R2} side {up down} {
            lassign $end net terminal
            lassign [dict get $pins $pin] px py
            if {$terminal eq ""} {
                lappend jumps [list $net $px $py]
                continue
            }
            if {![dict exists $plan $terminal]} { error "block: $name has no way for terminal $terminal" }
            set way [dict get $plan $terminal]
            if {$way eq "jump"} {
                lappend jumps [list $net $px $py]
            } elseif {$way ne $side} {
                error "block: $name $terminal ($net) lies at the [expr {$side eq "up" ? "top" : "bottom"}] end of its [expr {$n > 1 ? "$n segments" : "body"}], so it goes $side or jumps"
            } else {
                lappend straps [list $net $px $py $side]
            }
        }
    }
    return [list [list $left $low $right $high] $straps $b $jumps]
}

proc block::draw_rhigh {name nodes sizes plan x} {
    return [draw_res rhigh $name $nodes $sizes $plan $x]
}

proc block::draw_rppd {name nodes sizes plan x} {
    return [draw_res rppd $name $nodes $sizes $plan $x]
}

# Metal2 from each jump end to the other end of its net, which must lie
# level with it on the neighbouring device.
proc block::draw_jumps {jumps boxes} {
    variable bridge
    set ends [dict create]
    foreach jump $jumps {
        lassign $jump net x y
        dict lappend ends $net [list $x $y]
    }
    dict for {net points} $ends {
        if {[llength $points] != 2} { error "block: jump net $net has [llength $points] ends, not 2" }
        lassign [lsort -real -index 0 $points] first second
        lassign $first xa ya ; lassign $second xb yb
        if {abs($ya - $yb) > 1e-6} { error "block: the ends of $net at x=$xa and x=$xb are not level" }
        foreach box $boxes {
            lassign $box x1 y1 x2 y2
            if {$x1 > $xa + 1e-6 && $x2 < $xb - 1e-6} { error "block: a device lies between the ends of $net" }
        }
        set h [expr {$bridge / 2}]
        elt::rect m2 [expr {$xa - $h}] [expr {$ya - $h}] [expr {$xb + $h}] [expr {$ya + $h}]
    }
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
# The plan's entries as {key kind nodes sizes plan}: whole devices, PMOS
# units of w/N, and dummies with every terminal on one net.
proc block::instances {devices order} {
    set items {} ; set units [dict create]
    dict for {key plan} $order {
        if {[dict exists $devices $key]} {
            lappend items [list $key {*}[dict get $devices $key] $plan]
        } elseif {[regexp {^(.+)\.([0-9]+)$} $key -> base index] && [dict exists $devices $base]} {
            dict lappend units $base $index
            lappend items [list $key unit $base {} $plan]
        } elseif {[dict exists $plan dummy] && [dict exists $plan net]} {
            lappend items [list $key dummy [dict get $plan dummy] [dict get $plan net] $plan]
        } else {
            error "block: plan entry $key names no device, unit or dummy"
        }
    }
    set drawn [dict keys $order]
    dict for {base indices} $units {
        if {$base in $drawn} { error "block: $base is drawn both whole and in units" }
        set count [llength $indices]
        for {set k 1} {$k <= $count} {incr k} {
            if {$k ni $indices} { error "block: $base has $count units but no $base.$k" }
        }
    }
    foreach name [dict keys $devices] {
        if {$name ni $drawn && ![dict exists $units $name]} { error "block: the plan does not draw $name" }
    }
    set resolved [dict create]
    foreach item $items {
        lassign $item key kind nodes sizes plan
        if {$kind eq "unit"} {
            lassign [dict get $devices $nodes] kind nodes sizes
            if {$kind ne "pmos"} { error "block: $key: only a PMOS is drawn in units" }
            set count [llength [dict get $units [lindex [split $key .] 0]]]
            lassign $sizes w l
            set unit [expr {double($w) / $count}]
            if {abs([elt::snap $unit] - $unit) > 1e-9} { error "block: $key: w=$w in $count units is off the 5 nm grid" }
            set sizes [list [elt::snap $unit] $l]
        }
        dict set resolved $key [list $key $kind $nodes $sizes $plan]
    }
    set found {}
    foreach key [dict keys $order] {
        lassign [dict get $resolved $key] key kind nodes sizes plan
        if {$kind eq "dummy"} {
            set like $nodes ; set net $sizes
            if {![dict exists $resolved $like] || [lindex [dict get $resolved $like] 1] eq "dummy"} {
                error "block: dummy $key is like $like, which the plan does not draw"
            }
            lassign [dict get $resolved $like] - kind - sizes
            if {$kind ni {elt pmos}} { error "block: dummy $key: only ELT and PMOS dummies are drawn" }
            set nodes [list $net $net $net $net]
        }
        lappend found [list $key $kind $nodes $sizes $plan]
    }
    return $found
}

# order: {key plan ...}, left to right; each plan gives every terminal's
# way (D G S B, or R1 R2 B) and, for an ELT, the source via's side. With
# options {strip 1} a substrate tie runs under the row, for LU.b where the
# bottom channel is deep. Returns {ring labels}, labels being
# {net x1 y1 x2 y2 index} on Metal3, to be placed after flattening.
proc block::build {cell schematic order body {options {}}} {
    variable space ; variable strip_gap ; variable resistors ; variable bus_min
    set pitch $row::pitch ; set bus $row::bus ; set channel $row::channel
    set margin $row::margin ; set tap $row::tap
    set strip [expr {[dict exists $options strip] && [dict get $options strip]}]
    set circuit [schematic $schematic $cell]
    set ports [dict get $circuit ports]
    set items [instances [dict get $circuit devices] $order]
    set resistors {}

    # place and draw
    set x 0.0 ; set straps {} ; set jumps {} ; set boxes {}
    set left Inf ; set right -Inf ; set low Inf ; set high -Inf
    foreach item $items {
        lassign $item key kind nodes sizes plan
        lassign [draw_$kind $key $nodes $sizes $plan $x] box found bulk joins
        if {$bulk ne "" && $bulk ne $body} { error "block: $key has its body on $bulk, not $body" }
        lassign $box x1 y1 x2 y2
        set left [expr {min($left, $x1)}] ; set right [expr {max($right, $x2)}]
        set low [expr {min($low, $y1)}] ; set high [expr {max($high, $y2)}]
        lappend straps {*}$found
        lappend jumps {*}$joins
        lappend boxes $box
        set x [expr {$x2 + $space}]
    }
    draw_jumps $jumps $boxes
    set start [expr {$left - $bus}]
    set w [expr {$bus / 2}]

    # spans of each bus, links at the right end for nets in both channels,
    # and the body's bus reaching the ring at the left end
    set spans [dict create]
    foreach strap $straps {
        lassign $strap net sx sy way
        span spans $way,$net $sx
    }
    set x [expr {$right + $space}]
    set links {}
    foreach key [lsort [dict keys $spans up,*]] {
        set net [string range $key 3 end]
        if {[dict exists $spans down,$net]} {
            lappend links [list $net $x]
            span spans up,$net $x
            span spans down,$net $x
            set x [expr {$x + $pitch}]
        }
    }
    set body_way [expr {[dict exists $spans down,$body] ? "down" : "up"}]
    if {![dict exists $spans $body_way,$body]} { error "block: no bus of $body to join the substrate ring" }
    span spans $body_way,$body [expr {$start + $w}]

    # A bus of one strap is lengthened to Metal3's minimum area (M3.d)
    foreach key [dict keys $spans] {
        lassign [dict get $spans $key] a b
        if {$b - $a < $bus_min} { dict set spans $key [list $a [expr {$a + $bus_min}]] }
    }

    # tracks, nearest first; nets whose spans lie apart share a track
    set first(up) [expr {$high + $channel}]
    set first(down) [expr {$low - ($strip ? $strip_gap + $tap + $channel : $channel)}]
    set tracks [dict create]
    foreach side {up down} {
        set ends {}
        set keys [lsort -command [list block::by_start $spans] [dict keys $spans $side,*]]
        foreach key $keys {
            lassign [dict get $spans $key] a b
            set placed -1
            for {set t 0} {$t < [llength $ends]} {incr t} {
                if {[lindex $ends $t] + $pitch <= $a - 1e-9} { set placed $t ; break }
            }
            if {$placed < 0} {
                lappend ends $b
                set placed [expr {[llength $ends] - 1}]
            } else {
                lset ends $placed $b
            }
            set step [expr {$side eq "up" ? $pitch : -$pitch}]
            dict set tracks $key [expr {$first($side) + $placed * $step}]
        }
        set sign [expr {$side eq "up" ? 1 : -1}]
        set edge($side) [expr {$first($side) + $sign * (max([llength $ends], 1) - 1) * $pitch + $sign * $w}]
    }

    # straps and links, checked before painting
    set wires {}
    foreach strap $straps {
        lassign $strap net sx sy way
        set track [dict get $tracks $way,$net]
        lappend wires [list $net $sx [expr {min($sy, $track)}] [expr {max($sy, $track)}]]
    }
    foreach link $links {
        lassign $link net lx
        lappend wires [list $net $lx [dict get $tracks down,$net] [dict get $tracks up,$net]]
    }
    check_straps $wires
    foreach strap $straps {
        lassign $strap net sx sy way
        set track [dict get $tracks $way,$net]
        row::strap $sx $sy $track
        row::via2 $sx $track
    }
    foreach link $links {
        lassign $link net lx
        set y1 [dict get $tracks down,$net] ; set y2 [dict get $tracks up,$net]
        row::strap $lx $y1 $y2
        row::via2 $lx $y1
        row::via2 $lx $y2
        set right [expr {$lx + $bus / 2}]
    }

    # buses, each from its first strap to its last
    dict for {key track} $tracks {
        lassign [dict get $spans $key] a b
        elt::rect m3 [expr {$a - $w}] [expr {$track - $w}] [expr {$b + $w}] [expr {$track + $w}]
    }

    # substrate ring, joined to the body bus at its left end
    set end [expr {$right + $bus / 2}]
    set x1 [expr {$start - $margin - $tap}]
    set x2 [expr {$end + $margin + $tap}]
    set y1 [expr {$edge(down) - $margin - $tap}]
    set y2 [expr {$edge(up) + $margin + $tap}]
    row::ring $x1 $y1 $x2 $y2
    set track [dict get $tracks $body_way,$body]
    set ring_x [expr {$x1 + $tap / 2}]
    elt::rect m2 [expr {$ring_x - $w}] [expr {$track - $w}] [expr {$start + $bus}] [expr {$track + $w}]
    elt::rect via1 [expr {$ring_x - 0.1}] [expr {$track - 0.1}] [expr {$ring_x + 0.1}] [expr {$track + 0.1}]
    row::via2 [expr {$start + $w}] $track
    if {$strip} {
        set top [expr {$low - $strip_gap}]
        row::band $x1 [expr {$top - $tap}] $x2 $top
    }

    # labels, one a port, at the left end of its first bus. Inner nets stay
    # unlabelled: Magic writes every label as text on the same GDS layer,
    # and reading the GDS back makes each one a port.
    set labels {}
    set labelled {}
    foreach key [dict keys $tracks] {
        set net [lindex [split $key ,] 1]
        set index [lsearch -exact $ports $net]
        if {$index < 0 || $net in $labelled} continue
        set track [dict get $tracks $key]
        set a [expr {[lindex [dict get $spans $key] 0] - $w}]
        lappend labels [list $net $a [expr {$track - $w}] [expr {$a + $bus}] [expr {$track + $w}] [expr {$index + 1}]]
        lappend labelled $net
    }
    foreach port $ports {
        if {$port ni $labelled} { error "block: port $port of $cell has no bus" }
    }
    return [list [list $x1 $y1 $x2 $y2] $labels]
}

proc block::span {name key x} {
    upvar $name spans
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] a b
        dict set spans $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
}

proc block::by_start {spans one two} {
    set a [lindex [dict get $spans $one] 0] ; set b [lindex [dict get $spans $two] 0]
    if {abs($a - $b) > 1e-9} { return [expr {$a < $b ? -1 : 1}] }
    return [string compare $one $two]
}

# Flattens the drawn cell into CELL without the generators' labels, labels
# the ports on their buses, and writes CELL.mag, CELL.gds and
# CELL.resistors, the model and box of each resistor for implants.py.
proc block::finish {drawn cell labels folder} {
    variable resistors
    load $drawn
    select top cell
    flatten -nolabels $cell
    load $cell
    foreach label $labels {
        lassign $label net x1 y1 x2 y2 index
        row::pin $net m3 $x1 $y1 $x2 $y2 $index
    }
    row::write $cell $folder
    set handle [open [file join $folder $cell.resistors] w]
    foreach resistor $resistors { puts $handle $resistor }
    close $handle
}
