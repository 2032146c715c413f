# Magic batch: builds the wrapper tap|CELL|tap, abutted on the cells' FIXED_BBOX widths.
# Env: VV_CELL, VV_GDS (the cell's GDS), VV_TAP (the tap GDS), VV_OUT (wrapper GDS path).
# The wrapper's top cell is named wrap__CELL.
source [file join [file dirname [file normalize [info script]]] vmagic.tcl]
set cell [vv::arg CELL]
set tap vetrama__tap_1
vv::read_gds $tap [vv::arg TAP]
if {$cell ne $tap} { vv::read_gds $cell [vv::arg GDS] }
set top wrap__$cell
vv::new_top $top
vv::guard $cell {
    set x 0.0
    foreach c [list $tap $cell $tap] {
        vv::place $c $x 0 N
        set x [expr {$x + [vv::width_of $c]}]
    }
    vv::set_boundary 0 0 $x [lindex [vv::bbox_of $tap] 3]
    vv::write_gds $top [vv::arg OUT]
}
quit -noprompt
