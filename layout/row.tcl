# ----------------------------------------------------------------------------
# row.tcl : a row of ELT switches with bus channels
# ----------------------------------------------------------------------------
# One row of ELTs, read with their sizes from the schematic, between two
# channels of Metal3 buses. Each terminal reaches its net's bus on a Metal2
# strap: drains up to the top channel, gates down to the bottom one, sources
# to whichever channel the cell's plan names. A net with buses in both
# channels is joined by a Metal2 link at the right end. A substrate ring on
# Metal1 encloses everything. Tracks are assigned by the plan, not searched.

namespace eval row {
    variable space     1.20      ;# between device boxes
    variable pitch     0.80      ;# bus tracks
    variable bus       0.30      ;# Metal2 and Metal3 width
    variable via       0.20      ;# via2 as Magic draws it
    variable margin    1.20      ;# to the substrate ring
    variable tap       0.46      ;# ring diffusion width
    variable tap_cont  0.16
    variable channel   0.90      ;# device box to the first track
}

# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------
# Ports and ELTs of one subcircuit: {ports {...} devices {{name a l c form d g s b} ...}}.
# Every sg13_lv_nmos must carry its elt comment; wire-load estimates (C named
# CW) are skipped because nothing is drawn for them.
proc row::schematic {path cell} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set inside 0 ; set ports {} ; set devices {} ; set comment ""
    foreach line $lines {
        set text [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $text -> name rest]} {
            if {$name eq $cell} { set inside 1 ; set ports $rest }
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase {^\.ends} $text]} break
        if {[string match "\\* elt *" $text] || [string match "\\*elt *" $text]} {
            set comment $text
            continue
        }
        if {$text eq "" || [string index $text 0] eq "*"} continue
        set fields [regexp -all -inline {\S+} $text]
        set kind [string toupper [string index [lindex $fields 0] 0]]
        if {$kind eq "X" && [lsearch -exact $fields sg13_lv_nmos] == 5} {
            if {$comment eq ""} { error "row: [lindex $fields 0] has no elt comment in $path" }
            lappend devices [list [lindex $fields 0] {*}[elt::parse $comment] {*}[lrange $fields 1 4]]
            set comment ""
        } elseif {$kind eq "C" && [string match -nocase CW* [lindex $fields 0]]} {
            set comment ""
        } else {
            error "row: '[lindex $fields 0]' in $path is not an ELT switch"
        }
    }
    if {!$inside} { error "row: no subcircuit $cell in $path" }
    if {$devices eq {}} { error "row: no ELT in $cell" }
    return [dict create ports $ports devices $devices]
}

# ----------------------------------------------------------------------------
# Painting
# ----------------------------------------------------------------------------
proc row::via2 {x y} {
    variable via
    elt::rect via2 [expr {$x - $via / 2}] [expr {$y - $via / 2}] [expr {$x + $via / 2}] [expr {$y + $via / 2}]
}

proc row::strap {x y0 y1} {
    variable bus
    set w [expr {$bus / 2}]
    elt::rect m2 [expr {$x - $w}] [expr {min($y0, $y1) - $w}] [expr {$x + $w}] [expr {max($y0, $y1) + $w}]
}

proc row::ring {x1 y1 x2 y2} {
    variable tap
    foreach {a b d e} [list $x1 $y1 $x2 [expr {$y1 + $tap}] $x1 [expr {$y2 - $tap}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + $tap}] $y2 [expr {$x2 - $tap}] $y1 $x2 $y2] {
        band $a $b $d $e
    }
}

# One substrate tie: pSD diffusion with contacts under Metal1
proc row::band {x1 y1 x2 y2} {
    variable tap ; variable tap_cont
    set c [expr {($tap - $tap_cont) / 2}]
    set m [expr {$c - $elt::m1_end}]
    elt::rect psd $x1 $y1 $x2 $y2
    elt::rect psc [expr {$x1 + $c}] [expr {$y1 + $c}] [expr {$x2 - $c}] [expr {$y2 - $c}]
    elt::rect m1 [expr {$x1 + $m}] [expr {$y1 + $m}] [expr {$x2 - $m}] [expr {$y2 - $m}]
}

# Magic's label command refuses a namespace-qualified call, so it runs at
# the global level.
proc row::pin {name type x1 y1 x2 y2 index} {
    box [elt::snap $x1]um [elt::snap $y1]um [elt::snap $x2]um [elt::snap $y2]um
    uplevel #0 [list label $name center $type]
    port make $index
}

# ----------------------------------------------------------------------------
# Row
# ----------------------------------------------------------------------------
# plan keys:
#   top      nets with a bus in the top channel, nearest first
#   bottom   nets with a bus in the bottom channel, nearest first
#   inner    devices whose source terminal is drawn inside (default: drain)
#   down     devices whose outer terminal goes to the bottom channel
#   body     the substrate net, labelled on the ring
proc row::build {cell schematic plan} {
    variable space ; variable pitch ; variable bus ; variable margin ; variable tap ; variable channel
    set circuit [schematic $schematic $cell]
    set devices [dict get $circuit devices]
    set top [dict get $plan top]
    set bottom [dict get $plan bottom]
    set body [dict get $plan body]
    set swapped [expr {[dict exists $plan inner] ? [dict get $plan inner] : {}}]
    set down [expr {[dict exists $plan down] ? [dict get $plan down] : {}}]

    # place
    set elt::dry 1
    set x 0.0 ; set placed {}
    foreach device $devices {
        lassign $device name a l c form d g s b
        set box [dict get [elt::draw $a $l $c $form 0 0] box]
        set x [expr {$x - [lindex $box 0]}]
        lappend placed [list $device [elt::snap $x]]
        set x [expr {$x + [lindex $box 2] + $space}]
    }
    set elt::dry 0

    # draw, and collect each strap as {net x y channel}
    set straps {}
    set low 0.0 ; set high 0.0 ; set left 0.0 ; set right 0.0
    foreach item $placed {
        lassign $item device x
        lassign $device name a l c form d g s b
        if {$b ne $body} { error "row: $name has its body on $b, not $body" }
        lassign [expr {$name in $swapped ? [list $s $d] : [list $d $s]}] inner outer
        set terminals [elt::draw $a $l $c $form $x 0]
        lassign [dict get $terminals box] x1 y1 x2 y2
        set left [expr {min($left, $x1)}] ; set right [expr {max($right, $x2)}]
        set low [expr {min($low, $y1)}] ; set high [expr {max($high, $y2)}]
        lappend straps [list $inner {*}[dict get $terminals drain] top]
        lappend straps [list $outer {*}[dict get $terminals source] [expr {$name in $down ? "bottom" : "top"}]]
        lappend straps [list $g {*}[dict get $terminals gate] bottom]
    }

    # tracks
    set tracks [dict create]
    set y [expr {$high + $channel}]
    foreach net $top { dict set tracks top,$net $y ; set y [expr {$y + $pitch}] }
    set ceiling [expr {$y - $pitch + $bus / 2}]
    set y [expr {$low - $channel}]
    foreach net $bottom { dict set tracks bottom,$net $y ; set y [expr {$y - $pitch}] }
    set floor [expr {$y + $pitch - $bus / 2}]

    # straps, and links for nets in both channels
    set used [dict create]
    foreach strap $straps {
        lassign $strap net x y side
        if {![dict exists $tracks $side,$net]} { error "row: net $net has no track in the $side channel" }
        set track [dict get $tracks $side,$net]
        strap $x $y $track
        via2 $x $track
        dict set used $side,$net 1
    }
    set x [expr {$right + $space}]
    foreach net $top {
        if {[dict exists $tracks bottom,$net]} {
            strap $x [dict get $tracks bottom,$net] [dict get $tracks top,$net]
            via2 $x [dict get $tracks bottom,$net]
            via2 $x [dict get $tracks top,$net]
            dict set used top,$net 1 ; dict set used bottom,$net 1
            set right [expr {$x + $bus / 2}]
            set x [expr {$x + $pitch}]
        }
    }
    dict for {key track} $tracks {
        if {![dict exists $used $key]} { error "row: bus $key is not used" }
    }

    # buses, each labelled at its left end
    set start [expr {$left - $bus}]
    set end [expr {$right + $bus / 2}]
    set w [expr {$bus / 2}]
    set ports [dict get $circuit ports]
    dict for {key track} $tracks {
        set net [lindex [split $key ,] 1]
        elt::rect m3 $start [expr {$track - $w}] $end [expr {$track + $w}]
    }
    set labelled {}
    dict for {key track} $tracks {
        set net [lindex [split $key ,] 1]
        if {$net in $labelled} continue
        set index [lsearch -exact $ports $net]
        if {$index < 0} { error "row: net $net is not a port of $cell" }
        pin $net m3 $start [expr {$track - $w}] [expr {$start + $bus}] [expr {$track + $w}] [expr {$index + 1}]
        lappend labelled $net
    }

    # substrate ring
    set x1 [expr {$start - $margin - $tap}]
    set x2 [expr {$end + $margin + $tap}]
    set y1 [expr {$floor - $margin - $tap}]
    set y2 [expr {$ceiling + $margin + $tap}]
    ring $x1 $y1 $x2 $y2
    pin $body m1 $x1 $y1 [expr {$x1 + $tap}] [expr {$y1 + $tap}] [expr {[lsearch -exact $ports $body] + 1}]
    foreach port $ports {
        if {$port ni $labelled && $port ne $body} { error "row: port $port of $cell is not drawn" }
    }
    return [list $x1 $y1 $x2 $y2]
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
# Saves CELL.mag and writes CELL.gds into the output folder.
proc row::write {cell folder} {
    file mkdir $folder
    set here [pwd]
    cd $folder
    select top cell
    # Saving under a path would rename the cell to that path.
    save $cell
    gds write $cell.gds
    cd $here
}
