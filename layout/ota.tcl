# ----------------------------------------------------------------------------
# ota.tcl : folded-cascode OTA layout
# ----------------------------------------------------------------------------
# One row, left to right: the bias mirror, the input pair, the fold sinks
# with their degeneration, the sink replica and the PMOS cascode bias, the
# cascode reference and the gain boosters with their loads, the NMOS
# cascodes and chopper, and the PMOS top sources, chopper and cascodes.
# Every size comes from ip/ota.spice.
#
# The input pair is drawn in four units a device, interleaved ABBA BAAB,
# and the twelve fold sinks ABBA ABBA ABBA, so that each pair shares one
# centroid. A dummy of a unit's size closes each end, every terminal on
# VDDA for the PMOS and VSS for the ELTs. The replica chain XRR1 to XRR6
# is joined end to end, every other resistor turned over.
#
# ELT gates lie in the bottom channel. The sinks, the NMOS cascodes and the
# chopper send drain and source up. The PMOS have their gate contact at the
# bottom and send drain and source up, but for XMPCR, the diode of the
# cascode gate, and the boosters XMPGP, XMPGN and XMPGR, whose gates sit on
# the fold nodes and the reference above. CASCODE_GATE_P, CASCODE_GATE_N and
# CASCODE_P_GATE drive gates below and leave drains above, and
# BOOST_SOURCE leaves the boosters below, so they are the nets with buses
# in both channels. A substrate strip under the row keeps every ELT within
# LU.b's 20 um of a tie, which the ring alone would not below a deep bottom
# channel.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here elt.tcl]
source [file join $here row.tcl]
source [file join $here parts.tcl]
source [file join $here block.tcl]
set folder [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : [file join $root build layout]}]

# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------
set pmos_down  {G down D up   S up   B up}
set pmos_diode {G down D down S up   B up}
set elt_sink   {D up   G down S up}
set pmos_dummy {dummy XMPIP.1 net VDDA G up D up S up B up}
set elt_dummy  {dummy XMNSP1 net VSS D down G down S down}

set plan [dict create]

# bias mirror and tail
dict set plan XMPM $pmos_diode
foreach name {XMPT1 XMPT2 XMPT3 XMPT4 XMPB} { dict set plan $name $pmos_down }
dict set plan XMPD $pmos_diode

# input pair, common centroid
dict set plan DUMMY_PAIR_LEFT $pmos_dummy
foreach name {XMPIP.1 XMPIN.1 XMPIN.2 XMPIP.2 XMPIN.3 XMPIP.3 XMPIP.4 XMPIN.4} { dict set plan $name $pmos_down }
dict set plan DUMMY_PAIR_RIGHT $pmos_dummy

# fold sinks, common centroid, and their degeneration
dict set plan DUMMY_SINK_LEFT $elt_dummy
foreach name {XMNSP1 XMNSN1 XMNSN2 XMNSP2 XMNSP3 XMNSN3 XMNSN4 XMNSP4 XMNSP5 XMNSN5 XMNSN6 XMNSP6} {
    dict set plan $name $elt_sink
}
dict set plan DUMMY_SINK_RIGHT $elt_dummy
dict set plan XRSP {R1 up R2 down}
dict set plan XRSN {R1 up R2 down}

# sink replica, chain turned end to end
dict set plan XMNR {D down G down S down}
dict set plan XRR1 {flip 1 R1 down R2 jump}
dict set plan XRR2 {R1 jump R2 jump}
dict set plan XRR3 {flip 1 R1 jump R2 jump}
dict set plan XRR4 {R1 jump R2 jump}
dict set plan XRR5 {flip 1 R1 jump R2 jump}
dict set plan XRR6 {R1 jump R2 down}

# PMOS cascode gate
dict set plan XMNB {D up G down S up}
dict set plan XRB {R1 up R2 down}
dict set plan XRTOP {R1 up R2 down}
dict set plan XMPCR {G up D up S down B up}

# cascode reference, gain boosters and their cascoded loads
dict set plan XMPRF $pmos_down
dict set plan XRRF {R1 up R2 down}
dict set plan XMPBT $pmos_down
dict set plan XMPGR {G up D down S down B down}
dict set plan XMPGP {G up D down S down B down}
dict set plan XMPGN {G up D down S down B down}
dict set plan XMNLRC {D down G down S down}
dict set plan XMNLR {D down G down S down}
foreach side {P N} {
    dict set plan XMNL${side}C {D up G down S up}
    dict set plan XMNL${side} {D up G down S down}
}

# NMOS cascodes and chopper, hold switch
foreach name {XMNCP XMNCN XMNC1 XMNC2 XMNC3 XMNC4} { dict set plan $name {D up G down S up} }
dict set plan XMNH {D up G down S up}

# PMOS top sources, chopper and cascodes
foreach name {XMPTA1 XMPTA2 XMPTA3 XMPTA4 XMPC1 XMPC3 XMPTB1 XMPTB2 XMPTB3 XMPTB4 XMPC2 XMPC4 XMPCP XMPCN} {
    dict set plan $name $pmos_down
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
load ota_drawn
lassign [block::build ota [file join $root ip ota.spice] $plan VSS {strip 1}] ring labels
block::finish ota_drawn ota $labels $folder
