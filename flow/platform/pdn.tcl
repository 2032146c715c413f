# vetrama PDN: met1 followpins on the cells' rails (width from tech/template.tcl), met4
# vertical and met5 horizontal straps, pins on met5. Nets VPWR/VGND; wells tie to them.
source [file join $::env(PLATFORM_DIR) .. .. tech template.tcl]

add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

set_voltage_domain -name {CORE} -power {VPWR} -ground {VGND}

# rail_w: returns the template's met1 rail width (the followpins must equal it).
proc rail_w {} { return [vetrama::tpl::get rail_m1_w_um] }

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width [rail_w] -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {13.600} -offset {3.400}
add_pdn_stripe -grid {grid} -layer {met5} -width {1.600} -pitch {13.600} -offset {3.400}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
