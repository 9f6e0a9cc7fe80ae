# ----------------------------------------------------------------------------
# netgen_setup.tcl : the kit's LVS setup with the ELT width tolerance
# ----------------------------------------------------------------------------
# Magic measures an ELT's width by its mean gate edge, up to 8 % above the
# Giraldo width that the schematic carries (s/L at least 6.5), so widths of
# sg13_lv_nmos are compared within 10 %. Lengths stay at the kit's 1 %.

source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl

foreach circuit {-circuit1 -circuit2} {
    if {[lsearch [cells list -all $circuit] sg13_lv_nmos] >= 0} {
        property "$circuit sg13_lv_nmos" tolerance {w 0.10} {l 0.01}
    }
}
