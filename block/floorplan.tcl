# ---------------------------------------------------------------
# floorplan.tcl : strip nets left as drawn after the floorplan
# ---------------------------------------------------------------

# the strip's nets keep their cells' own drive, unbuffered
foreach name {strip_c2_y challenge[3] challenge[9]
              strip_hsc_wack_y strip_hsc_rack_y challenge[5] challenge[12]
              strip_mutex_g1_y strip_mutex_g2_y challenge[7] challenge[14]} {
    set nets [get_nets $name]
    if {[llength $nets] == 0} {
        error "floorplan: no net $name in the synthesised block"
    }
    set_dont_touch $nets
}
