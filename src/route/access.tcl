# Pin access for the block router: every signal pin keeps one access point, an li1 node of the pin
# with room for what OpenROAD's detailed router checks before it will use a point (drt FlexPA, as
# measured: flow/scripts/pa_rule.py, the check block-pins-rule): an L1M1 via (met1 pad 0.29 x
# 0.23) on the li1 and a met1 stub 3 widths (0.42 um, 0.49 with its end) long leaving the via
# centre east, west, north or south, both at met1 spacing from every other net's met1 and the
# rails, and inside the cell (so that no neighbour can take it). An access is {column row dir}, row
# N or P (the met1 tracks at y 0.51 and 1.87, where the pin's li1 runs up and down through the
# node, so the router generates the point on track), B (the band, between two tracks) or L (the low
# P track's li1, between the tracks at 1.19 and 1.53, an access found after routing: free_stubs), dir -1
# (west), 1 (east), S or N (met1's wrong way: the router takes one only where east and west are
# shut, and so does the engine, ACCESS_NS). The route stage reserves one before routing and
# confirms one after; the shape stage turns it into a phantom pad and stub that compaction keeps
# other met1 away from; verify re-checks it on the compacted geometry.

namespace eval vetrama::route {}

# stub_um: returns the length of the met1 stub OpenROAD's pin access draws from the via centre
# (three met1 widths: FlexPA genEndPoint) plus its end extension (half a width).
proc vetrama::route::stub_um {} {
    return [expr {3.5 * [t m1_w_um]}]
}

# stub_dirs R: returns the directions a stub may leave a via on row R: -1 (west) and 1 (east),
# then S and N where the stub keeps met1 spacing from the rail it points at.
proc vetrama::route::stub_dirs {r} {
    set y [row_y $r]
    set s [stub_um]
    set keep [expr {[t rail_m1_w_um] / 2.0 + [t m1_space_um]}]
    set out {-1 1}
    if {$y - $s >= $keep - 1e-6} { lappend out S }
    if {$y + $s <= [t row_h_um] - $keep + 1e-6} { lappend out N }
    return $out
}

# stub_dx D: returns the column step of stub direction D: -1 or 1 (west, east), 0 (S, N).
proc vetrama::route::stub_dx {d} {
    return [expr {$d in {S N} ? 0 : $d}]
}

# stub_rows R D: returns the met1 rows other than R whose wire in the same column a stub from row R
# toward D (S or N) overlaps or comes within met1 spacing of.
proc vetrama::route::stub_rows {r d} {
    set y [row_y $r]
    set s [stub_um]
    set hw [expr {[t m1_w_um] / 2.0}]
    set sp [t m1_space_um]
    lassign [expr {$d eq "N" ? [list $y [expr {$y + $s}]] : [list [expr {$y - $s}] $y]}] lo hi
    set out {}
    foreach rr {N B Q R P} {
        if {$rr eq $r} { continue }
        set y2 [row_y $rr]
        if {max($y2 - $hw - $hi, $lo - $y2 - $hw) < $sp - 1e-6} { lappend out $rr }
    }
    return $out
}

# side_node C R D: returns the met1 node next to an access at column C, row R toward D that its stub
# reaches into (held loosely: the compactor keeps other met1 its distance away), "" for S and N.
proc vetrama::route::side_node {c r d} {
    if {$d in {S N}} { return "" }
    return [key [expr {$c + $d}] [lindex [pad_rows $r] end] m1]
}

# far_node C R D: returns the met1 node beyond side_node in the stub's direction, "" for S and N.
proc vetrama::route::far_node {c r d} {
    if {$d in {S N}} { return "" }
    return [key [expr {$c + 2 * $d}] [lindex [pad_rows $r] end] m1]
}

# pad_rows R: returns the met1 rows whose nodes in its column an access via's met1 pad on row R
# covers: the row itself, or on the low track (row L, between the wire-only rows Q and R, no met1
# row of its own) both Q and R.
proc vetrama::route::pad_rows {r} {
    return [expr {$r eq "L" ? {Q R} : [list $r]}]
}

# access_fits C D N: returns 1 if an access at column C toward D stays within the N columns.
proc vetrama::route::access_fits {c d n} {
    set c2 [expr {$c + [stub_dx $d]}]
    return [expr {$c2 >= 0 && $c2 < $n}]
}

# ns_cost D WHERE: returns what a stub toward D costs more than one east or west when accesses are
# chosen at WHERE (reserve or check: ACCESS_NS), 0 for east and west.
proc vetrama::route::ns_cost {d where} {
    variable ACCESS_NS
    return [expr {$d in {S N} ? [dict get $ACCESS_NS $where] : 0}]
}

# access_nodes C R D: returns the met1 nodes an access at column C, row R toward D uses: the via's
# (both Q and R for a via on the low track, pad_rows), the row its pad overhangs, and the next
# column's on the stub's side (east, west) or the rows the stub passes in its own column (north,
# south); worked out once per C, R and D (access_nodes_of).
proc vetrama::route::access_nodes {c r d} {
    variable ACCESS_NODES
    if {![info exists ACCESS_NODES($c,$r,$d)]} { set ACCESS_NODES($c,$r,$d) [access_nodes_of $c $r $d] }
    return $ACCESS_NODES($c,$r,$d)
}

# access_nodes_of C R D: returns access_nodes of C, R and D, worked out.
proc vetrama::route::access_nodes_of {c r d} {
    set out [lmap rr [pad_rows $r] {key $c $rr m1}]
    if {$d in {S N}} {
        foreach rr [stub_rows $r $d] { if {[key $c $rr m1] ni $out} { lappend out [key $c $rr m1] } }
    } else {
        # A stub from the low track passes between Q and R, within met1 spacing of both.
        foreach rr [pad_rows $r] { lappend out [key [expr {$c + $d}] $rr m1] }
    }
    set sh [via_shadow $r]
    if {$sh ne "" && [key $c $sh m1] ni $out} { lappend out [key $c $sh m1] }
    return $out
}

# upright G C R PIN: returns 1 if PIN's li1 runs vertically through node C,R (its contact strap
# there, or an li1 wire or stub to the band), so the via's li1 is inside one vertical li1 strip.
proc vetrama::route::upright {g c r pin} {
    set rl [string map {N n P p} $r]
    if {[dict get [lindex [dict get $g cols] $c] $rl] eq [list C $pin]} { return 1 }
    if {[dict exists $g stubs $pin] && [key $c $r li] in [dict get $g stubs $pin]} { return 1 }
    if {[dict exists $g routes $pin]} {
        foreach it [dict get $g routes $pin] {
            if {[lindex $it 0] ne "wire"} { continue }
            set ab [lsort [lrange $it 1 2]]
            if {$ab eq [lsort [list [key $c $r li] [key $c B li]]]} { return 1 }
        }
    }
    return 0
}

# reserve_access G SYM: returns G with, for every signal pin, an access {column row dir} chosen
# before routing (G access): the via's met1 node and the row its pad overhangs are held for the pin
# (occ), the stub's next node and the one beyond cost other nets more (accessnode). A pin whose
# only li1 is its gate pad on the band gets an li1 stub down or up to a track row (G stubs).
proc vetrama::route::reserve_access {g sym} {
    variable ACCESS
    if {$ACCESS < 2} { return $g }
    set occ [dict get $g occ]
    set n [dict get $g ncols]
    foreach pin [dict get $sym pins] {
        set best ""; set bc 1e9
        dict for {k net} $occ {
            lassign [split $k ,] c r l
            if {$net ne $pin || $l ne "li"} { continue }
            set cands {}
            if {$r ne "B"} { lappend cands [list $c $r 0] }
            if {$r eq "B"} { foreach rr {N P} { lappend cands [list $c $rr 1] } }
            foreach cd $cands {
                lassign $cd cc rr stub
                if {$stub && [dict exists $occ [key $cc $rr li]]} { continue }
                foreach d [stub_dirs $rr] {
                    if {![access_fits $cc $d $n]} { continue }
                    set cost [expr {$stub + [ns_cost $d reserve]}]
                    foreach m [access_nodes $cc $rr $d] { if {[dict exists $occ $m]} { incr cost 10 } }
                    set far [far_node $cc $rr $d]
                    if {$far ne "" && [dict exists $occ $far]} { incr cost 3 }
                    # Toward the cell's middle: the stub's far end then needs no room past the edge.
                    if {$d ni {S N} && (($d < 0 && $cc < 2) || ($d > 0 && $cc > $n - 3))} { incr cost 2 }
                    if {$cost < $bc} { set bc $cost; set best [list $cc $rr $d $stub] }
                }
            }
        }
        if {$best eq ""} { continue }
        lassign $best c r d stub
        if {$stub} {
            # The stub's li1 node becomes a terminal of the pin.
            dict set occ [key $c $r li] $pin
            dict set g stubs $pin [list [key $c $r li]]
        }
        dict set g access $pin [list $c $r $d]
        foreach m [access_nodes $c $r $d] {
            dict set g accessnode $m $pin
            if {$m ne [side_node $c $r $d] && ![dict exists $occ $m]} { dict set occ $m $pin }
        }
        set far [far_node $c $r $d]
        if {$far ne "" && ![dict exists $occ $far] && ![dict exists $g accessnode $far]} { dict set g accessnode $far $pin }
    }
    dict set g occ $occ
    return $g
}

# check_access G SYM: returns G with an access for every signal pin after routing: its reserved
# one if no other net took its nodes, else another upright li1 node of the pin on row N or P (row
# B last) whose access nodes are free, else a node of the pin's own met1 (met1_access), never
# sharing a node with another pin's access. With ACCESS
# 0 a pin without one is only recorded (blocked_pins); otherwise it is an error.
proc vetrama::route::check_access {g sym} {
    variable ACCESS
    variable LOW_OWN
    # What an access that fails the geometric check on the unrouted columns costs more: more than
    # any that passes it, stubs north or south included.
    set UNCLEAR 100
    set use [dict get $g use]; set occ [dict get $g occ]
    set n [dict get $g ncols]
    set claimed [dict create]
    set pins [dict get $sym pins]
    # Pins whose reserved access survived keep it; their nodes are claimed first.
    set open {}
    foreach pin $pins {
        if {[dict exists $g access $pin]} {
            lassign [dict get $g access $pin] c r d
            if {[access_free $use $occ $c $r $d $pin $n $claimed]} {
                foreach m [access_nodes $c $r $d] { dict set claimed $m $pin }
                continue
            }
        }
        lappend open $pin
    }
    # In the pad-plan search the unrouted cell's column centres are known (G planxs): an access
    # whose met1 would come within met1 spacing of another net's met1 or another pin's access
    # there, or leave the cell, is taken only when there is no other.
    set geo [dict exists $g planxs]
    if {$geo} {
        set xs [dict get $g planxs]; set width [dict get $g planw]
        set taken [routed_m1_rects $g $xs]
        foreach pin $pins {
            if {[dict exists $g access $pin] && $pin ni $open} {
                foreach r [access_rects $pin [dict get $g access $pin] $xs] { lappend taken [list $pin $r] }
            }
        }
    }
    foreach pin $open {
        set found ""; set fc 1e9
        foreach {k net} [concat $occ $use] {
            lassign [split $k ,] c r l
            if {$l ne "li" || [lindex $net 0] ne $pin} { continue }
            # The low track only in the pad-plan search (its columns known), where the pin's own
            # li1 crosses it (own_low_ok).
            if {$r eq "L" && !($geo && [own_low_ok $use $occ $c $pin])} { continue }
            set base [expr {$r eq "L" ? $LOW_OWN : ($r eq "B" ? 20 : ([upright $g $c $r $pin] ? 0 : 10))}]
            foreach d [stub_dirs $r] {
                if {![access_free $use $occ $c $r $d $pin $n $claimed]} { continue }
                set cost [expr {$base + [ns_cost $d check]}]
                set far [far_node $c $r $d]
                if {$far ne "" && [taken_by_other $use $occ $far $pin]} { incr cost 3 }
                if {$geo && ![access_clear $pin [list $c $r $d] $xs $width $taken]} { incr cost $UNCLEAR }
                if {$cost < $fc} { set fc $cost; set found [list $c $r $d] }
            }
        }
        # In the pad-plan search a pin may also grow a stub after routing, on nodes left free: li1
        # from its pad down or up to its row, or its own met1 down or up the pad's column.
        if {$geo} {
            foreach o [free_stubs $g $pin] {
                lassign $o cost c r d kind
                if {![access_clear $pin [list $c $r $d] $xs $width $taken]} { incr cost $UNCLEAR }
                if {$kind eq "m1"} {
                    foreach rr [lrange [option_rects $o $xs] 2 end] {
                        foreach tr $taken { if {[lindex $tr 0] ne $pin && [too_close $rr [lindex $tr 1] [t m1_space_um]]} { incr cost $UNCLEAR; break } }
                    }
                }
                if {$cost < $fc} { set fc $cost; set found [list $c $r $d]; set stub $o }
            }
            if {[info exists stub] && [lrange $found 0 2] eq [lrange $stub 1 3]} {
                set g [grow_stub $g $pin $stub]
                set use [dict get $g use]
                if {[lindex $stub 4] eq "m1"} { lappend found m1 }
            }
            unset -nocomplain stub
        }
        if {$geo && $found ne ""} {
            foreach r [access_rects $pin $found $xs] { lappend taken [list $pin $r] }
        }
        if {$found eq ""} { set found [met1_access $g $pin $n $claimed] }
        if {$found eq ""} {
            if {$ACCESS} { error "pin $pin has no li1 node with room for the block router's via and its way out" }
            dict lappend g blocked_pins $pin
            if {[dict exists $g access $pin]} { dict unset g access $pin }
            continue
        }
        lassign $found c r d
        foreach m [access_nodes $c $r $d] { dict set claimed $m $pin }
        dict set g access $pin $found
    }
    return $g
}

# own_low_ok USE OCC C PIN: returns 1 if PIN alone holds the low track's node in column C and its
# li1 runs through it from the band to row P (a through-strap or a wire up the column: commit_path
# holds the node), so that a via there stands on the pin's own upright li1.
proc vetrama::route::own_low_ok {use occ c pin} {
    if {![dict exists $use [key $c L li]] || [dict get $use [key $c L li]] ne [list $pin]} { return 0 }
    foreach r {B P} {
        set k [key $c $r li]
        set mine [expr {([dict exists $occ $k] && [dict get $occ $k] eq $pin) || ([dict exists $use $k] && [dict get $use $k] eq [list $pin])}]
        if {!$mine} { return 0 }
    }
    return 1
}

# free_stubs G PIN: returns the stubs PIN may still grow on routed grid G, as access options {cost c
# r d kind ?from?} (access_options): li1 from a pad of PIN down or up to its column's row N or P,
# its own met1 from a via on the pad down or up the column, or (kind lowli) li1 from the pad in
# column FROM up to the low track in column c (FROM or the next), on nodes no net uses.
proc vetrama::route::free_stubs {g pin} {
    variable LOW_ACCESS
    variable LOWACCESS
    set occ [dict get $g occ]; set use [dict get $g use]
    set n [dict get $g ncols]
    set out {}
    dict for {k net} $occ {
        lassign [split $k ,] c r l
        if {$net ne $pin || $l ne "li" || $r ne "B"} { continue }
        set cands {}
        foreach rr {N P} {
            set k2 [key $c $rr li]
            if {![dict exists $occ $k2] && ![dict exists $use $k2]} { lappend cands [list 12 $rr li] }
            set free 1
            foreach m [m1_stub_nodes $c $rr] { if {[taken_by_other $use $occ $m $pin] || [dict exists $use $m]} { set free 0 } }
            if {$free} { lappend cands [list [expr {$rr eq "N" ? 14 : 15}] $rr m1] }
        }
        foreach cd $cands {
            lassign $cd cost rr kind
            # A pin's own met1 stub takes its access east or west on it.
            foreach d [expr {$kind eq "m1" ? {-1 1} : [stub_dirs $rr]}] {
                if {![access_fits $c $d $n]} { continue }
                lappend out [list [expr {$cost + [ns_cost $d check]}] $c $rr $d $kind]
            }
        }
        # li1 from the pad up to the low track (row L) in its column or, along the band, the next,
        # the via there between the wire-only rows Q and R (LOW_ACCESS: dearer than a clear access
        # east or west), for a pad walled in on the band and rows N and P (new_o21ai's A1 beside
        # the output that comes down next to it, B1 under the output's met1 across the band); only
        # where LOWACCESS allows it.
        foreach cc [list $c [expr {$c - 1}] [expr {$c + 1}]] cost $LOW_ACCESS {
            if {!$LOWACCESS || $cc < 0 || $cc >= $n} { continue }
            set path [list [key $cc L li]]
            if {$cc != $c} { lappend path [key $cc B li] }
            set free 1
            foreach k $path { if {[dict exists $occ $k] || [dict exists $use $k]} { set free 0 } }
            if {!$free} { continue }
            foreach d [stub_dirs L] {
                if {![access_fits $cc $d $n]} { continue }
                lappend out [list [expr {$cost + [ns_cost $d check]}] $cc L $d lowli $c]
            }
        }
    }
    return $out
}

# grow_stub G PIN OPT: returns routed grid G with stub OPT (from free_stubs) of PIN added to its
# routes and nodes.
proc vetrama::route::grow_stub {g pin opt} {
    lassign $opt cost c r d kind from
    set items {}
    if {$kind eq "li"} {
        set nodes [list [key $c $r li]]
        lappend items [list wire [key $c B li] [key $c $r li]]
    } elseif {$kind eq "lowli"} {
        # Along the band from the pad's column FROM, then up to the low track.
        set nodes [list [key $c L li]]
        if {$from != $c} {
            lappend nodes [key $c B li]
            lappend items [list wire [key $from B li] [key $c B li]]
        }
        lappend items [list wire [key $c B li] [key $c L li]]
    } else {
        set nodes [m1_stub_nodes $c $r]
        lappend items [list via $c B]
        set rows [expr {$r eq "N" ? {B N} : {B Q R P}}]
        for {set i 1} {$i < [llength $rows]} {incr i} {
            lappend items [list wire [key $c [lindex $rows [expr {$i - 1}]] m1] [key $c [lindex $rows $i] m1]]
        }
        dict lappend g stubs $pin [key $c $r m1]
    }
    foreach m $nodes { dict set g use $m [list $pin] }
    dict set g routes $pin [concat [dict get $g routes $pin] $items]
    return $g
}

# routed_m1_rects G XS: returns {net {x0 y0 x1 y1}} of every routed met1 wire and via pad of G (its
# routes) with column centres XS.
proc vetrama::route::routed_m1_rects {g xs} {
    set hw [expr {[t m1_w_um] / 2.0}]
    set ex [expr {[t mcon_um] / 2.0 + [t m1_enc1_um]}]
    set ey [expr {[t mcon_um] / 2.0 + [t m1_enc_um]}]
    set out {}
    dict for {net items} [dict get $g routes] {
        foreach it $items {
            if {[lindex $it 0] eq "via"} {
                lassign $it - c r
                set x [lindex $xs $c]; set y [row_y $r]
                lappend out [list $net [list [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]]]
                continue
            }
            lassign $it - a b
            lassign [split $a ,] c1 r1 l
            lassign [split $b ,] c2 r2
            if {$l ne "m1"} { continue }
            set xa [lindex $xs $c1]; set xb [lindex $xs $c2]; set ya [row_y $r1]; set yb [row_y $r2]
            lappend out [list $net [list [expr {min($xa, $xb) - $hw}] [expr {min($ya, $yb) - $hw}] \
                [expr {max($xa, $xb) + $hw}] [expr {max($ya, $yb) + $hw}]]]
        }
    }
    return $out
}

# access_clear PIN AT XS WIDTH TAKEN: returns 1 if PIN's access AT = {column row dir} with column
# centres XS stays inside the cell (WIDTH um) and keeps met1 spacing from every rectangle of
# TAKEN ({net rect} ...) of another net.
proc vetrama::route::access_clear {pin at xs width taken} {
    set sp [t m1_space_um]
    foreach r [access_rects $pin $at $xs] {
        if {[lindex $r 0] < $sp / 2.0 - 1e-6 || [lindex $r 2] > $width - $sp / 2.0 + 1e-6} { return 0 }
        foreach tr $taken {
            if {[lindex $tr 0] ne $pin && [too_close $r [lindex $tr 1] $sp]} { return 0 }
        }
    }
    return 1
}

# met1_access G PIN N CLAIMED: returns an access {column row dir m1} on PIN's own in-cell met1 (the
# LEF pin carries it, so the block router may land there, or via up from it): a node of PIN's met1
# on track row N or P whose access nodes no other net holds, or "" if there is none.
proc vetrama::route::met1_access {g pin n claimed} {
    set use [dict get $g use]; set occ [dict get $g occ]
    foreach {k nets} $use {
        lassign [split $k ,] c r l
        if {$l ne "m1" || $r ni {N P} || $nets ne [list $pin]} { continue }
        foreach d [stub_dirs $r] {
            if {[access_free $use $occ $c $r $d $pin $n $claimed]} { return [list $c $r $d m1] }
        }
    }
    return ""
}

# access_free USE OCC C R D PIN N CLAIMED: returns 1 if an access of PIN at column C, row R toward
# D fits the N columns and no other net (nor another pin's access in CLAIMED) holds its nodes.
proc vetrama::route::access_free {use occ c r d pin n claimed} {
    if {![access_fits $c $d $n]} { return 0 }
    foreach m [access_nodes $c $r $d] {
        if {[taken_by_other $use $occ $m $pin]} { return 0 }
        if {[dict exists $claimed $m] && [dict get $claimed $m] ne $pin} { return 0 }
    }
    return 1
}

# taken_by_other USE OCC NODE NET: returns 1 if a net other than NET holds NODE.
proc vetrama::route::taken_by_other {use occ node net} {
    if {[dict exists $occ $node] && [dict get $occ $node] ne $net} { return 1 }
    if {[dict exists $use $node]} { foreach o [dict get $use $node] { if {$o ne $net} { return 1 } } }
    return 0
}

# access_shapes PIN AT: returns the phantom met1 shapes (type none: compacted, never drawn) of
# PIN's access AT = {column row dir}: the via pad and the stub toward dir (worked out once per PIN
# and AT, by access_shapes_of).
proc vetrama::route::access_shapes {pin at} {
    variable ACCESS_SHAPES
    if {![info exists ACCESS_SHAPES($pin|$at)]} { set ACCESS_SHAPES($pin|$at) [access_shapes_of $pin $at] }
    return $ACCESS_SHAPES($pin|$at)
}

# access_shapes_of PIN AT: returns access_shapes of PIN and AT, worked out.
proc vetrama::route::access_shapes_of {pin at} {
    lassign $at c r d kind dx
    if {$dx eq ""} { set dx 0.0 }
    set y [row_y $r]
    set ex [expr {[t mcon_um] / 2.0 + [t m1_enc1_um]}]
    set ey [expr {[t mcon_um] / 2.0 + [t m1_enc_um]}]
    set hw [expr {[t m1_w_um] / 2.0}]
    set out [list [list m1 none $pin $c [expr {$dx - $ex}] $c [expr {$dx + $ex}] [expr {$y - $ey}] [expr {$y + $ey}]]]
    set s [stub_um]
    switch -- $d {
        N { lappend out [list m1 none $pin $c [expr {$dx - $hw}] $c [expr {$dx + $hw}] $y [expr {$y + $s}]] }
        S { lappend out [list m1 none $pin $c [expr {$dx - $hw}] $c [expr {$dx + $hw}] [expr {$y - $s}] $y] }
        -1 { lappend out [list m1 none $pin $c [expr {$dx - $s}] $c $dx [expr {$y - $hw}] [expr {$y + $hw}]] }
        default { lappend out [list m1 none $pin $c $dx $c [expr {$dx + $s}] [expr {$y - $hw}] [expr {$y + $hw}]] }
    }
    return $out
}

# drawn_access G: returns G's pin accesses (pin -> {column row dir ?kind? ?dx?}) as drawn: an access
# on the band row at a column whose band node stands beside its centre (band_offset: a pad shifted
# on its gate column, pad variants u+ and u-) carries that offset dx, so that its via and the pin's
# label stand on the pad's li1.
proc vetrama::route::drawn_access {g} {
    set out [dict create]
    dict for {pin at} [dict get $g access] {
        lassign $at c r d kind
        set dx [band_offset $g $c]
        if {$r eq "B" && $dx != 0} { set at [list $c $r $d $kind $dx] }
        dict set out $pin $at
    }
    return $out
}

# access_rects PIN AT XS: returns the absolute met1 rectangles {x0 y0 x1 y1} of PIN's access AT
# with column centres XS (the via pad, then the stub).
proc vetrama::route::access_rects {pin at xs} {
    set out {}
    foreach s [access_shapes $pin $at] {
        lassign $s cls type net cl dl cr dr y0 y1
        lappend out [list [expr {[lindex $xs $cl] + $dl}] $y0 [expr {[lindex $xs $cr] + $dr}] $y1]
    }
    return $out
}

# too_close A B S: returns 1 if rectangles A and B come closer than S in both x and y.
proc vetrama::route::too_close {a b s} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {$bx0 - $ax1}]; set d2 [expr {$ax0 - $bx1}]
    if {$d2 > $dx} { set dx $d2 }
    set dy [expr {$by0 - $ay1}]; set d2 [expr {$ay0 - $by1}]
    if {$d2 > $dy} { set dy $d2 }
    return [expr {$dx < $s - 1e-6 && $dy < $s - 1e-6}]
}

# verify_access SHAPES XS WIDTH ACCESS: returns the pins whose access in ACCESS (pin -> {column row
# dir}) fails on the compacted cell: a via pad or stub closer than met1 spacing to another net's
# met1, a rail or another pin's via pad, or nearer the cell's side edges than half that spacing.
proc vetrama::route::verify_access {shapes xs width access} {
    set sp [t m1_space_um]
    set rw [expr {[t rail_m1_w_um] / 2.0}]
    set h [t row_h_um]
    set metal {}
    foreach s $shapes {
        lassign $s cls type net cl dl cr dr y0 y1
        if {$type ne "metal1"} { continue }
        lappend metal [list $net [list [expr {[lindex $xs $cl] + $dl}] $y0 [expr {[lindex $xs $cr] + $dr}] $y1]]
    }
    lappend metal [list VGND [list 0 -$rw $width $rw]] [list VPWR [list 0 [expr {$h - $rw}] $width [expr {$h + $rw}]]]
    dict for {pin at} $access {
        lappend metal [list $pin [lindex [access_rects $pin $at $xs] 0]]
    }
    set bad {}
    dict for {pin at} $access {
        foreach r [access_rects $pin $at $xs] {
            lassign $r x0 y0 x1 y1
            if {$x0 < $sp / 2.0 - 1e-6 || $x1 > $width - $sp / 2.0 + 1e-6} { lappend bad $pin; break }
            set hit 0
            foreach m $metal {
                lassign $m net mr
                if {$net ne $pin && [too_close $r $mr $sp]} { set hit 1; break }
            }
            if {$hit} { lappend bad $pin; break }
        }
    }
    return [lsort -unique $bad]
}

# access_options G SYM PIN: returns the accesses PIN may be given before routing, each {cost c r d
# kind}: kind strap (on its own contact strap, row N or P), li (an li1 stub from its pad in the
# band down or up to free li1 on row r), m1 (a via on its pad and its own met1 down or up the
# column to row r, the access on that met1: met1_access) or band (on its pad, row B, off the block
# router's tracks: last).
proc vetrama::route::access_options {g sym pin} {
    set occ [dict get $g occ]
    set out {}
    dict for {k net} $occ {
        lassign [split $k ,] c r l
        if {$net ne $pin || $l ne "li"} { continue }
        set cands {}
        if {$r ne "B"} {
            lappend cands [list 0 $c $r strap]
        } else {
            foreach rr {N P} cost {2 2} { if {![dict exists $occ [key $c $rr li]]} { lappend cands [list $cost $c $rr li] } }
            foreach rr {N P} cost {4 5} {
                set free 1
                foreach m [m1_stub_nodes $c $rr] { if {[dict exists $occ $m] && [dict get $occ $m] ne $pin} { set free 0 } }
                if {$free} { lappend cands [list $cost $c $rr m1] }
            }
            lappend cands [list 8 $c B band]
        }
        foreach cd $cands {
            lassign $cd cost cc rr kind
            # Before routing, east and west only (north and south are left to check_access).
            foreach d {-1 1} {
                if {![access_fits $cc $d [dict get $g ncols]]} { continue }
                lappend out [list $cost $cc $rr $d $kind]
            }
        }
    }
    return [lsort -integer -index 0 $out]
}

# m1_stub_nodes C R: returns the met1 nodes a pad's own met1 stub from the band row B down or up to
# row R takes in column C (the via's pad and the row it overhangs included).
proc vetrama::route::m1_stub_nodes {c r} {
    set rows [expr {$r eq "N" ? {B Q N} : {B Q R P}}]
    return [lmap rr $rows {key $c $rr m1}]
}

# option_rects OPT XS: returns the absolute met1 rectangles {x0 y0 x1 y1} that access option OPT
# (from access_options) holds with column centres XS: the access's via pad and stub, and for a
# met1 stub the pad's via and the met1 down or up the column.
proc vetrama::route::option_rects {opt xs} {
    lassign $opt cost c r d kind
    set out [access_rects {} [list $c $r $d] $xs]
    if {$kind eq "m1"} {
        set x [lindex $xs $c]
        set ex [expr {[t mcon_um] / 2.0 + [t m1_enc1_um]}]
        set ey [expr {[t mcon_um] / 2.0 + [t m1_enc_um]}]
        set hw [expr {[t m1_w_um] / 2.0}]
        set yb [row_y B]; set yr [row_y $r]
        lappend out [list [expr {$x - $ex}] [expr {$yb - $ey}] [expr {$x + $ex}] [expr {$yb + $ey}]]
        lappend out [list [expr {$x - $hw}] [expr {min($yb, $yr)}] [expr {$x + $hw}] [expr {max($yb, $yr)}]]
    }
    return $out
}

# access_sets G SYM XS WIDTH KEEP: returns up to KEEP sets of pin accesses (each a list {pin
# option ...}, cheapest first): sets whose met1 (via pads, stubs and met1 stubs at the column
# centres XS of the unrouted cell, WIDTH um wide) keeps met1 spacing between pins and stays inside
# the cell, each the cheapest (by option cost) of its kind: sets that differ only in the
# directions of their stubs and in which of their own straps pins take are one kind. Searched depth first, at most ACCESS_TRIES steps. Pins with no
# option at all are left out (they are given one after routing if they can be, check_access).
proc vetrama::route::access_sets {g sym xs width keep} {
    variable ACCESS_TRIES
    set sp [t m1_space_um]
    set pins {}; set opts {}
    foreach pin [dict get $sym pins] {
        set ok {}
        foreach o [access_options $g $sym $pin] {
            set rs [option_rects $o $xs]
            set inside 1
            foreach r $rs {
                if {[lindex $r 0] < $sp / 2.0 - 1e-6 || [lindex $r 2] > $width - $sp / 2.0 + 1e-6} { set inside 0 }
            }
            if {$inside} { lappend ok [list $o $rs [llength $pins].[llength $ok]] }
        }
        if {[llength $ok]} { lappend pins $pin; lappend opts $ok }
    }
    # Whether two options' met1 come too close, worked out once a pair.
    set near [dict create]
    # Depth first over the pins, cheapest options first; a branch costlier than the KEEP-th
    # cheapest kind found is dropped.
    set kinds [dict create]
    set steps 0
    set stack [list [list 0 {} 0]]
    while {[llength $stack] && $steps < $ACCESS_TRIES} {
        lassign [lindex $stack end] i chosen cost
        set stack [lrange $stack 0 end-1]
        incr steps
        set costs [lsort -integer [lmap {k v} $kinds {lindex $v 0}]]
        set limit [expr {[llength $costs] >= $keep ? [lindex $costs [expr {$keep - 1}]] : 1e9}]
        if {$cost > $limit} { continue }
        if {$i == [llength $pins]} {
            set kind {}
            foreach o $chosen { if {[lindex $o 0 4] ne "strap"} { lappend kind [lrange [lindex $o 0] 1 2] [lindex $o 0 4] } }
            if {![dict exists $kinds $kind] || [lindex [dict get $kinds $kind] 0] > $cost} {
                dict set kinds $kind [list $cost [lmap o $chosen {lindex $o 0}]]
            }
            continue
        }
        set next {}
        foreach o [lindex $opts $i] {
            lassign $o opt rs id
            set c [expr {$cost + [lindex $opt 0]}]
            if {$c > $limit} { continue }
            set clash 0
            foreach prev $chosen {
                set pair [lindex $prev 2]|$id
                if {![dict exists $near $pair]} {
                    set hit 0
                    foreach a [lindex $prev 1] { foreach b $rs { if {[too_close $a $b $sp]} { set hit 1; break } } ; if {$hit} break }
                    dict set near $pair $hit
                }
                if {[dict get $near $pair]} { set clash 1; break }
            }
            if {!$clash} { lappend next [list [expr {$i + 1}] [concat $chosen [list $o]] $c] }
        }
        foreach n [lreverse $next] { lappend stack $n }
    }
    set out {}
    foreach v [lsort -integer -index 0 [dict values $kinds]] {
        set set {}
        foreach pin $pins o [lindex $v 1] { lappend set $pin $o }
        lappend out $set
    }
    return [lrange $out 0 [expr {$keep - 1}]]
}

# pad_access_set G SYM XS WIDTH ?FIRST?: returns the set of pin accesses {pin option ...} that puts
# every pin with a gate-contact pad on its pad: a via on the band, its stub north then south (with
# FIRST S south then north), then west or east, the first that keeps met1 spacing from the stubs
# chosen before and stays inside the cell (at the column centres XS of the unrouted cell WIDTH um
# wide). None of them holds an li1 node or a met1 row a wire could take past the pads. Pins
# without a pad are given their access after routing.
proc vetrama::route::pad_access_set {g sym xs width {first N}} {
    set sp [t m1_space_um]
    set taken {}
    set out {}
    dict for {idx pc} [dict get $g pads] {
        set pin [lindex [dict get $sym islands] $idx 0]
        if {$pin ni [dict get $sym pins] || [dict exists $out $pin]} { continue }
        set ns [lsort [lrange [stub_dirs B] 2 end]]
        if {$first eq "S"} { set ns [lreverse $ns] }
        foreach d [concat $ns {-1 1}] {
            if {![access_fits $pc $d [dict get $g ncols]]} { continue }
            set o [list 8 $pc B $d band]
            set rs [option_rects $o $xs]
            set ok 1
            foreach r $rs {
                if {[lindex $r 0] < $sp / 2.0 - 1e-6 || [lindex $r 2] > $width - $sp / 2.0 + 1e-6} { set ok 0 }
                foreach q $taken { if {[too_close $r $q $sp]} { set ok 0 } }
            }
            if {$ok} { dict set out $pin $o; lappend taken {*}$rs; break }
        }
    }
    return $out
}

# plan_access G SYM XS WIDTH ?WHICH?: returns G with the stubs of set number WHICH (0 the cheapest)
# of access_sets reserved (a pin on its own strap is given its access after routing); G unchanged
# if there is no set at all, an error if there are fewer sets.
proc vetrama::route::plan_access {g sym xs width {which 0}} {
    # The sets of one plan are the same for every net order: worked out once (the last plan's kept).
    variable SETS
    set key [list [dict get $g occ] $xs $width $which]
    if {![info exists SETS] || [lindex $SETS 0] ne $key} {
        set SETS [list $key [access_sets $g $sym $xs $width [expr {$which + 1}]]]
    }
    set sets [lindex $SETS 1]
    if {$which >= [llength $sets]} {
        if {$which == 0} { return $g }
        error "no access set $which"
    }
    # A pin on its own contact strap has others to fall back on after routing (check_access): only
    # the stubs, which make the wires a pad needs, are held before routing.
    foreach {pin o} [lindex $sets $which] {
        if {[lindex $o 4] ne "strap"} { set g [reserve_option $g $pin $o] }
    }
    return $g
}

# reserve_option G PIN OPT: returns G with access option OPT (from access_options) reserved for PIN:
# its access, the met1 nodes it holds (occ) and those beside it that cost other nets more
# (accessnode), and the stub's end node as a terminal of PIN (G stubs).
proc vetrama::route::reserve_option {g pin opt} {
    lassign $opt cost c r d kind
    set occ [dict get $g occ]
    switch -- $kind {
        li {
            dict set occ [key $c $r li] $pin
            dict lappend g stubs $pin [key $c $r li]
        }
        m1 {
            foreach m [m1_stub_nodes $c $r] { dict set occ $m $pin }
            dict lappend g stubs $pin [key $c $r m1]
        }
    }
    dict set g access $pin [expr {$kind eq "m1" ? [list $c $r $d m1] : [list $c $r $d]}]
    foreach m [access_nodes $c $r $d] {
        dict set g accessnode $m $pin
        if {$m ne [side_node $c $r $d] && ![dict exists $occ $m]} { dict set occ $m $pin }
    }
    set far [far_node $c $r $d]
    if {$far ne "" && ![dict exists $occ $far] && ![dict exists $g accessnode $far]} { dict set g accessnode $far $pin }
    dict set g occ $occ
    return $g
}
