# Width repair: the wires on the chain of rule distances that sets a routed cell's width are
# made dearer and their nets routed again, so that they leave the columns they push apart.

namespace eval vetrama::route {
    # At most `rounds` repair rounds; a routed node on the critical chain costs `penalty` more for good.
    variable REPAIR {rounds 3 penalty 8}
}

# wire_nodes RAW SHAPE: returns the routed nodes of SHAPE's net (in grid RAW's use) that the li1,
# mcon or met1 wire SHAPE covers; contact straps and pads are not routed nodes and never returned.
proc vetrama::route::wire_nodes {raw shape} {
    lassign $shape cls type net cl dl cr dr y0 y1
    if {$cls ni {li m1 mcon} || $net eq ""} { return {} }
    set l [expr {$cls eq "li" ? "li" : "m1"}]
    set rows [expr {$l eq "li" ? {N B L P} : {N B Q R P}}]
    set use [dict get $raw use]
    set out {}
    for {set c $cl} {$c <= $cr} {incr c} {
        foreach r $rows {
            set y [row_y $r]
            if {$y < $y0 - 1e-6 || $y > $y1 + 1e-6} { continue }
            set k [key $c $r $l]
            if {[dict exists $use $k] && $net in [dict get $use $k]} { lappend out $k }
        }
    }
    return $out
}

# chain_wires RAW SHAPES CRIT: returns {net nodes net nodes ...}: per net, the routed nodes under
# the shapes CRIT (indices into SHAPES) on the chain that sets the width.
proc vetrama::route::chain_wires {raw shapes crit} {
    set out [dict create]
    foreach i $crit {
        set s [lindex $shapes $i]
        foreach k [wire_nodes $raw $s] { dict lappend out [lindex $s 2] $k }
    }
    return $out
}

# reroute_off RAW SYM ORDER CHAIN: returns RAW with the nodes of CHAIN (net -> nodes, from
# chain_wires) made dearer for good and their nets (with any net they then collide with) routed
# again, or raises an error if they cannot all be routed.
proc vetrama::route::reroute_off {raw sym order chain} {
    variable REPAIR
    set h [dict get $raw hist]
    foreach k [lsort -unique [concat {*}[dict values $chain]]] { dict incr h $k [dict get $REPAIR penalty] }
    dict set raw hist $h
    return [negotiate $raw $sym $order [dict keys $chain]]
}
