# The routing grid of one cell: symbolic columns x rows x two layers (li1, met1).
# Rows, bottom to top: N (the N straps), B (the band between the diffusions),
# L (the low P track: li1 along the bottom of the P diffusion, under the P straps
# it passes), Q and R (met1-only tracks) and P (the P straps). li1 uses N, B, L
# and P; met1 N, B, Q, R and P, with mcons on N, B and P. A node key is "c,r,l"
# with l in {li m1}. An li1 wire from B straight up to P crosses L in its column
# (it holds that node too, see commit_path).

namespace eval vetrama::route {
    # Move costs; a node beside another net's node costs ADJ more, because the
    # compactor must then spread the two columns apart.
    # (pin: met1 over another signal pin's li1, static_cost; PIN_COST unless the pad-plan search
    # routes with no access held, where each pin's access is found after routing on what is left.)
    variable COST {li_h 1 li_hd 4 li_l 8 li_v 1 m1_h 3 m1_v 2 via 4 adj 6 pin 30}
    variable PIN_COST 30
    # The adjacency costs the search gives the router in turn, one per placement: a low one
    # finds routes in crowded cells, a high one keeps other nets off a column's neighbours so
    # that the compactor need not spread them (the narrowest routed result is kept).
    variable ADJS {6 16}
    # Pin access for the block router (an li1 node of every signal pin with free met1 above it):
    # 2 reserve one before routing, 1 require one after routing, 0 only report pins without one.
    variable ACCESS 1
    # Negotiated congestion: at most `passes` rip-up-and-reroute passes; a node still shared after
    # a pass costs `hist` more for good, and sharing a node costs `pres` per other net, growing by
    # `pres_grow` a pass. An attempt whose count of shared nodes stays the same for `plateau` passes
    # is given up (of the library's routings, none that a longer wait would have finished was kept:
    # 5 keeps every width and saves a fifth of the CPU, 4 loses ebufn_1 and mux2i_4 a site each).
    variable NEGOTIATE {passes 16 hist 3 pres_grow 1.6 plateau 5}
    # 1 if the router may use the low P track (row L); the pad-plan search does, the tiers that
    # follow it route as before it existed (their results stay what they were).
    variable LOWTRACK 1
    # How many steps the depth-first search for a set of pin accesses takes at most (plan_access).
    variable ACCESS_TRIES 2000
    # What a pin access whose stub leaves its via north or south (met1's wrong way) costs more than
    # one east or west, where accesses are reserved before routing (reserve: the costs there are 1
    # a stub, 2 toward an edge, 3 a neighbour taken, 10 a node taken) and checked after it (check:
    # 0 to 23 for those that pass, 100 more for one that fails on the unrouted columns): east and
    # west first, as OpenROAD's router takes them first, so that every access the east-west rule
    # allowed stays where it was. The pad-plan search's sets held before routing (access_sets) are
    # east and west only: a stub north or south is found after routing, where none east or west is.
    variable ACCESS_NS {reserve 7 check 30}
    # What a pad's li1 stub up to the low track costs where accesses are found after routing
    # (free_stubs), in its own column and in the next ones (a stub north or south 30 more, as any):
    # more than any access east or west that passes the check there (0 to 23), less than one that
    # fails it (100 more).
    variable LOW_ACCESS {40 41 41}
    # What an access on the low track costs where the pin's own li1 already crosses it (its via
    # between the wire-only rows Q and R, check_access in the pad-plan search): more than any access
    # that passes the check on the unrouted columns (0 to 53, north and south included), less than
    # one that fails it (100 more): einvp_2's Z, whose band via would stand 0.01 um too near A's.
    variable LOW_OWN 60
    # 1 if accesses found after routing may take the low track (free_stubs): only for the routings
    # of the pad-plan search's second net order with nothing held (and their repairs), so that a
    # cell no narrower for it keeps its layout.
    variable LOWACCESS 0
    # Which estimate of a gate-contact pad's cost place_pads uses (0 or 1, by attempt).
    variable PADSTYLE 0
    # How many caches of static step costs negotiate keeps besides the current one (static_for).
    variable STATIC_KEEP 8
}

# key C R L: returns the node key of column C, row R, layer L.
proc vetrama::route::key {c r l} { return "$c,$r,$l" }

# li_valid G C R: returns 1 if li1 may be used at column C, row R of grid G (any column of rows N, B, L, P).
proc vetrama::route::li_valid {g c r} {
    if {$c < 0 || $c >= [dict get $g ncols]} { return 0 }
    return [expr {$r in {N B L P}}]
}

# via_shadow R: returns the met1 row whose node an mcon pad on row R covers in the same column, or ""
# (row L, the low track, has no met1 row: an access's pad there covers Q and R, pad_rows).
proc vetrama::route::via_shadow {r} {
    return [dict get {N "" B Q P R L ""} $r]
}

# neighbours G NODE: returns a list of {node cost-kind} moves from NODE.
proc vetrama::route::neighbours {g node} {
    # The moves depend only on the node and the column count: each is worked out once.
    variable NEIGHBOURS
    variable LOWTRACK
    set n [dict get $g ncols]
    if {[info exists NEIGHBOURS($LOWTRACK,$n,$node)]} { return $NEIGHBOURS($LOWTRACK,$n,$node) }
    lassign [split $node ,] c r l
    set out {}
    if {$l eq "li"} {
        foreach d {-1 1} {
            set c2 [expr {$c + $d}]
            if {$c2 >= 0 && $c2 < $n} { lappend out [list [key $c2 $r li] [dict get {B li_h N li_hd P li_hd L li_l} $r]] }
        }
        switch -- $r {
            B { lappend out [list [key $c N li] li_v] [list [key $c P li] li_v] }
            L { lappend out [list [key $c B li] li_v] [list [key $c P li] li_v] }
            P { lappend out [list [key $c B li] li_v] }
            default { lappend out [list [key $c B li] li_v] }
        }
        if {$LOWTRACK && $r in {B P}} { lappend out [list [key $c L li] li_v] }
        if {$r ne "L"} { lappend out [list [key $c $r m1] via] }
    } else {
        foreach d {-1 1} {
            set c2 [expr {$c + $d}]
            if {$c2 >= 0 && $c2 < $n} { lappend out [list [key $c2 $r m1] m1_h] }
        }
        set rows {N B Q R P}
        set i [lsearch $rows $r]
        if {$i > 0} { lappend out [list [key $c [lindex $rows [expr {$i - 1}]] m1] m1_v] }
        if {$i < 4} { lappend out [list [key $c [lindex $rows [expr {$i + 1}]] m1] m1_v] }
        if {$r in {N B P}} { lappend out [list [key $c $r li] via] }
    }
    set NEIGHBOURS($LOWTRACK,$n,$node) $out
    return $out
}

# new_grid SYM: returns an empty routing grid for symbolic placement SYM, with contact straps pre-occupied.
proc vetrama::route::new_grid {sym} {
    set cols [dict get $sym cols]
    set g [dict create cols $cols ncols [llength $cols] occ [dict create] pb [dict create] \
        pads [dict create] wires {} vias {} use [dict create] hist [dict create] pres 2.0 routes [dict create] access [dict create] accessnode [dict create] pinset [dict create]]
    set c 0
    foreach col $cols {
        foreach r {n p} R {N P} {
            set item [dict get $col $r]
            if {[lindex $item 0] eq "C"} { dict set g occ [key $c $R li] [lindex $item 1] }
        }
        incr c
    }
    # Poly in the band: every island owns its gate columns and the slots between them (a split
    # column's two islands, their straps at two heights, both own theirs).
    set i 0
    foreach isl [dict get $sym islands] {
        lassign $isl net cs
        for {set c [lindex $cs 0]} {$c <= [lindex $cs end]} {incr c} { dict lappend g pb $c $i }
        incr i
    }
    return $g
}

# pb_other G C IDX: returns 1 if an island other than IDX has poly in the band at column C of G,
# or C is a split column (a pad there would meet the other half).
proc vetrama::route::pb_other {g c idx} {
    if {[dict exists [lindex [dict get $g cols] $c] pnet]} { return 1 }
    if {![dict exists $g pb $c]} { return 0 }
    foreach o [dict get $g pb $c] { if {$o != $idx} { return 1 } }
    return 0
}
