# Drawing a synthesised cell in Magic: its shapes at their compacted x, the
# frame, and the signal pins on li1.

namespace eval vetrama::draw {
    namespace import ::vetrama::paint::*
    # Paint order: transistors first (diffusion and poly painted over them keep them standard-cell devices).
    variable ORDER {scntransistor scptransistor ndiffusion pdiffusion polysilicon ndcontact pdcontact pcontact locali viali metal1}
}

# absolute SHAPE XS: returns {type net x0 y0 x1 y1} of SHAPE with column centres XS.
proc vetrama::draw::absolute {s xs} {
    lassign $s cls type net cl dl cr dr y0 y1
    return [list $type $net [expr {[lindex $xs $cl] + $dl}] $y0 [expr {[lindex $xs $cr] + $dr}] $y1]
}

# pin_rect RECTS NET: returns the li1 rectangle {x0 y0 x1 y1} that carries NET's pin label (the largest of its li1 shapes).
proc vetrama::draw::pin_rect {rects net} {
    set best ""; set ba 0
    foreach r $rects {
        lassign $r type n x0 y0 x1 y1
        if {$type ne "locali" || $n ne $net} { continue }
        set a [expr {($x1 - $x0) * ($y1 - $y0)}]
        if {$a > $ba} { set ba $a; set best [list $x0 $y0 $x1 $y1] }
    }
    return $best
}

# access_rect AT XS: returns the li1 square {x0 y0 x1 y1} of routing node AT = {column row ...}, where
# the block router is to drop its via (the pin's only LEF shape: the views are written -pinonly).
proc vetrama::draw::access_rect {at xs} {
    lassign $at c r d kind dx
    set x [lindex $xs $c]
    # Beside the column's centre where the access stands on a shifted pad (drawn_access).
    if {$dx ne ""} { set x [expr {$x + $dx}] }
    set h [expr {[vetrama::tpl::get li_w_um] / 2.0}]
    if {$r eq "B"} {
        return [list [expr {$x - $h}] [vetrama::tpl::get bandli_y0_um] [expr {$x + $h}] [vetrama::tpl::get bandli_y1_um]]
    }
    set y [vetrama::route::row_y $r]
    return [list [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
}

# cell CELLDICT SHAPES XS WIDTH ACCESS: draws the cell in Magic as the edit cell, each signal pin
# labelled on its access node from ACCESS (pin -> {column row}) or else on its largest li1 shape,
# the ports numbered in the order of the schematic's .subckt line; returns the list of absolute
# rectangles.
proc vetrama::draw::cell {celld shapes xs width access} {
    variable ORDER
    set name [dict get $celld name]
    vetrama::frame::new_cell $name
    set rects {}
    foreach s $shapes { lappend rects [absolute $s $xs] }
    foreach type $ORDER {
        foreach r $rects {
            lassign $r t net x0 y0 x1 y1
            if {$t eq $type && $x1 > $x0} { rect $t $x0 $y0 $x1 $y1 }
        }
    }
    vetrama::frame::rails $width
    vetrama::frame::wells $width
    vetrama::frame::implants $width logic
    vetrama::frame::npc_strip $width
    vetrama::frame::boundary $width CORE
    vetrama::frame::power_ports $width
    set dirs [dict get $celld dirs]
    set signal {}
    foreach p [dict get $celld pins] { if {$p ni {VPWR VGND VPB VNB}} { lappend signal $p } }
    foreach p $signal {
        # An access on the pin's own met1 (4th element m1) leaves the label on its largest li1.
        set li [expr {[dict exists $access $p] && [lindex [dict get $access $p] 3] ne "m1"}]
        set pr [expr {$li ? [access_rect [dict get $access $p] $xs] : [pin_rect $rects $p]}]
        if {$pr eq ""} { error "pin $p has no li1 shape" }
        set class [dict get {I input O output B inout} [dict get $dirs $p]]
        vetrama::frame::port_label $p locali {*}$pr $class signal
    }
    vetrama::frame::port_order [dict get $celld pins]
    return $rects
}
