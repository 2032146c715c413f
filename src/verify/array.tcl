# Magic batch: builds one abutment array holding every cell, as a placer would place them.
# Env: VV_GDSDIR (folder of <cell>.gds), VV_CELLS (cell names), VV_OUT (array GDS path),
# VV_TAPSTEP (max um between taps, default 8).
# Six rows on a 2.38 pitch, every other row mirrored (MX) so rows share rails; rows 0/1 and
# 4/5 start aligned, rows 2/3 are staggered by one site, rows 4/5 take the cells in reverse
# order; each cell is placed beside itself flipped in x; a tap starts and ends every row and
# stands at least every VV_TAPSTEP um. The top cell is named vetrama__array.
source [file join [file dirname [file normalize [info script]]] vmagic.tcl]
set dir [vv::arg GDSDIR]
set cells [vv::arg CELLS]
set step [vv::arg TAPSTEP 8]
set tap vetrama__tap_1
foreach c [lsort -unique [concat $tap $cells]] { vv::read_gds $c [file join $dir $c.gds] }
set h [lindex [vv::bbox_of $tap] 3]
set site [vv::width_of $tap]

# row R X0 CELLS: places one row R starting at X0 um with the given cell order; returns its right edge.
proc row {r x0 cells} {
    global tap step h
    set y [expr {$r * $h}]
    if {$r % 2} { set o1 MX; set o2 R180 } else { set o1 N; set o2 MY }
    vv::place $tap $x0 $y $o1
    set x [expr {$x0 + [vv::width_of $tap]}]
    set last $x
    foreach c $cells {
        set w [vv::width_of $c]
        if {$x + 2 * $w - $last > $step} {
            vv::place $tap $x $y $o1
            set x [expr {$x + [vv::width_of $tap]}]
            set last $x
        }
        vv::place $c $x $y $o1
        vv::place $c [expr {$x + $w}] $y $o2
        set x [expr {$x + 2 * $w}]
    }
    vv::place $tap $x $y $o1
    return [expr {$x + [vv::width_of $tap]}]
}

vv::new_top vetrama__array
vv::guard vetrama__array {
    set order [lsort $cells]
    set xmax 0
    foreach {r x0 rev} [list 0 0 0  1 0 0  2 $site 0  3 $site 0  4 0 1  5 0 1] {
        set o [expr {$rev ? [lreverse $order] : $order}]
        set xe [row $r $x0 $o]
        if {$xe > $xmax} { set xmax $xe }
    }
    vv::set_boundary 0 0 $xmax [expr {6 * $h}]
    vv::write_gds vetrama__array [vv::arg OUT]
}
quit -noprompt
