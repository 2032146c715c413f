# Maze routing of every signal net on the cell's grid (Dijkstra from the
# net's partial tree to its nearest unreached terminal, repeated).

namespace eval vetrama::route {}

# sides NODE: returns the keys of the nodes left and right of NODE in its row and layer (worked
# out once per node; a key past the cell's edge names no node and is never occupied).
proc vetrama::route::sides {node} {
    variable SIDES
    if {![info exists SIDES($node)]} {
        lassign [split $node ,] c r l
        set SIDES($node) [list "[expr {$c - 1}],$r,$l" "[expr {$c + 1}],$r,$l"]
    }
    return $SIDES($node)
}

# static_cost G NODE NET: returns {blocked nbr pin acc}, the parts of NODE's cost for NET that only
# the straps, pads and pin accesses decide (they stay put while nets are routed): blocked 1 if
# another net owns NODE; nbr the adjacency cost of owned or access nodes of other nets beside it;
# pin 30 for met1 over another signal pin's li1 (where the block router may try to reach that
# pin); acc 12 on another pin's access node.
proc vetrama::route::static_cost {g node net} {
    variable COST
    variable ACCESS
    set occ [dict get $g occ]
    if {[dict exists $occ $node] && [dict get $occ $node] ne $net} { return {1 0 0 0} }
    lassign [split $node ,] c r l
    set an [dict get $g accessnode]
    set adj [dict get $COST adj]
    set nbr 0
    foreach k [sides $node] {
        if {[dict exists $occ $k] && [dict get $occ $k] ne $net} { incr nbr $adj }
        if {[dict exists $an $k] && [dict get $an $k] ne $net} { incr nbr $adj }
    }
    set pin 0
    if {$ACCESS && $l eq "m1" && $r ne "Q" && $r ne "R"} {
        set below "$c,$r,li"
        if {[dict exists $occ $below]} {
            set o [dict get $occ $below]
            if {$o ne $net && [dict exists $g pinset $o]} { set pin [dict get $COST pin] }
        }
    }
    set acc [expr {[dict exists $an $node] && [dict get $an $node] ne $net ? 12 : 0}]
    return [list 0 $nbr $pin $acc]
}

# step_cost G NODE KIND NET ?CACHED?: returns the cost of entering NODE by a move of KIND for NET,
# or -1 if another net owns NODE (a contact strap or a pad). Nodes other nets' wires use cost more
# the more they are shared (negotiated congestion: the sharing is removed by rerouting). CACHED 1
# takes the static part from the STATIC cache (valid during one negotiation, see negotiate).
proc vetrama::route::step_cost {g node kind net {cached 0}} {
    variable COST
    variable STATIC
    if {!$cached} {
        lassign [static_cost $g $node $net] blocked nbr pin acc
    } elseif {[info exists STATIC($node|$net)]} {
        lassign $STATIC($node|$net) blocked nbr pin acc
    } else {
        set STATIC($node|$net) [static_cost $g $node $net]
        lassign $STATIC($node|$net) blocked nbr pin acc
    }
    if {$blocked} { return -1 }
    set cost [expr {[dict get $COST $kind] + $nbr}]
    set use [dict get $g use]
    set adj [dict get $COST adj]
    foreach k [sides $node] {
        if {[dict exists $use $k]} {
            foreach o [dict get $use $k] { if {$o ne $net} { incr cost $adj; break } }
        }
    }
    if {[dict exists $use $node]} {
        set others 0
        foreach o [dict get $use $node] { if {$o ne $net} { incr others } }
        set cost [expr {$cost + $others * [dict get $g pres]}]
    }
    if {[dict exists $g hist $node]} { set cost [expr {$cost + [dict get $g hist $node]}] }
    # Added one by one, in this order, so that the float sum never depends on the cache.
    return [expr {$cost + $pin + $acc}]
}

# shortest G SOURCES TARGETS NET SEENVAR: returns the cheapest path (list of nodes) from any SOURCES
# node to any TARGETS node, or {} if none. SEENVAR names the caller's cache of step costs for NET
# (valid while only NET's own wires change, as they do between the searches of one net). The step
# cost is step_cost's (cached), worked out inline: the same sums in the same order.
proc vetrama::route::shortest {g sources targets net seenvar} {
    upvar 1 $seenvar seen
    variable STATIC
    variable SIDES
    variable COST
    set use [dict get $g use]
    set hist [dict get $g hist]
    set pres [dict get $g pres]
    set adj [dict get $COST adj]
    variable NEIGHBOURS
    variable LOWTRACK
    set nbkey "$LOWTRACK,[dict get $g ncols],"
    # A node once taken from OPEN is DONE: every step costs at least 1, so no later path to it is
    # shorter (the search that kept every reached node's distance took the same nodes in the same order).
    set done [dict create]; set prev [dict create]; set open [dict create]
    foreach s $sources { dict set open $s 0 }
    set tset [dict create]
    foreach t $targets { dict set tset $t 1 }
    while {[dict size $open]} {
        set best ""; set bd 1e9
        dict for {n d} $open { if {$d < $bd} { set bd $d; set best $n } }
        dict unset open $best
        if {[dict exists $tset $best]} {
            set path [list $best]
            while {[dict exists $prev [lindex $path 0]]} { set path [linsert $path 0 [dict get $prev [lindex $path 0]]] }
            return $path
        }
        dict set done $best 1
        if {![info exists NEIGHBOURS($nbkey$best)]} { neighbours $g $best }
        foreach mv $NEIGHBOURS($nbkey$best) {
            lassign $mv nb kind
            if {[dict exists $done $nb]} { continue }
            # Other nets' use of G does not change while NET is routed: a node's cost is computed once per kind of move.
            if {[dict exists $seen $mv]} { set c [dict get $seen $mv]; if {$c < 0} { continue } } else {
                if {![info exists STATIC($nb|$net)]} { set STATIC($nb|$net) [static_cost $g $nb $net] }
                lassign $STATIC($nb|$net) blocked nbr pin acc
                if {$blocked} { dict set seen $mv -1; continue }
                set c [expr {[dict get $COST $kind] + $nbr}]
                if {![info exists SIDES($nb)]} { sides $nb }
                foreach k $SIDES($nb) {
                    if {[dict exists $use $k]} {
                        foreach o [dict get $use $k] { if {$o ne $net} { incr c $adj; break } }
                    }
                }
                if {[dict exists $use $nb]} {
                    set others 0
                    foreach o [dict get $use $nb] { if {$o ne $net} { incr others } }
                    set c [expr {$c + $others * $pres}]
                }
                if {[dict exists $hist $nb]} { set c [expr {$c + [dict get $hist $nb]}] }
                set c [expr {$c + $pin + $acc}]
                dict set seen $mv $c
            }
            set nd [expr {$bd + $c}]
            if {![dict exists $open $nb] || $nd < [dict get $open $nb]} {
                dict set prev $nb $best; dict set open $nb $nd
            }
        }
    }
    return {}
}

# pad_candidates G ISLAND IDX NET: returns the band nodes where island number IDX may put its gate-contact pad.
proc vetrama::route::pad_candidates {g island idx net} {
    lassign $island inet cs
    set out {}
    set pb [dict get $g pb]; set occ [dict get $g occ]
    for {set c [expr {[lindex $cs 0] - 1}]} {$c <= [lindex $cs end] + 1} {incr c} {
        if {$c < 0 || $c >= [dict get $g ncols]} { continue }
        if {[pb_other $g $c $idx]} { continue }
        set k [key $c B li]
        if {[dict exists $occ $k] && [dict get $occ $k] ne $net} { continue }
        lappend out $k
    }
    return $out
}

# slot_nets G C: returns the non-rail nets contacted in slot column C.
proc vetrama::route::slot_nets {g c} {
    set nets {}
    foreach r {n p} {
        set it [dict get [lindex [dict get $g cols] $c] $r]
        if {[lindex $it 0] eq "C" && [lindex $it 1] ni {VPWR VGND}} { lappend nets [lindex $it 1] }
    }
    return $nets
}

# pad_cost G C: returns what a gate-contact pad at column C is likely to cost: on a gate column,
# the band wires of the contacts beside it it may push away; on a slot, a through-strap it
# blocks, wires it displaces, and 0.15 um of width if a gate stands on its far side (the pad's
# poly then needs 0.42 to that gate instead of a contact's 0.21).
proc vetrama::route::pad_cost {g c} {
    variable PADSTYLE
    if {$PADSTYLE == 1} { return [pad_cost_slots $g $c] }
    return [pad_cost_near $g $c]
}

# pad_cost_near G C: returns pad_cost's first estimate of a pad at column C (the band wires and
# through-straps of the contacts beside or under it it may push away or block).
proc vetrama::route::pad_cost_near {g c} {
    set cols [dict get $g cols]
    set n [llength $cols]
    if {[dict get [lindex $cols $c] kind] eq "gate"} {
        set k 0
        foreach d {-1 1} {
            set s [expr {$c + $d}]
            if {$s < 0 || $s >= $n} { continue }
            set nets [slot_nets $g $s]
            # A slot whose N and P contacts are one net wants a through-strap across the band.
            incr k [expr {[llength $nets] == 2 && [lindex $nets 0] eq [lindex $nets 1] ? 6 : [llength $nets]}]
        }
        return $k
    }
    set nets [slot_nets $g $c]
    if {[llength $nets] == 2 && [lindex $nets 0] eq [lindex $nets 1]} { return 8 }
    set cost [expr {1 + 3 * [llength $nets]}]
    # Gates on both sides: the pad leans one way and pushes the other gate away.
    set gl [expr {$c > 0 && [dict get [lindex $cols [expr {$c - 1}]] kind] eq "gate"}]
    set gr [expr {$c < $n - 1 && [dict get [lindex $cols [expr {$c + 1}]] kind] eq "gate"}]
    if {$gl && $gr} { incr cost 3 }
    return $cost
}

# commit_path G PATH NET: returns G with PATH's nodes marked used by NET and its wires and vias recorded.
proc vetrama::route::commit_path {g path net} {
    set prevn ""
    foreach n $path {
        if {![dict exists $g occ $n]} {
            set u [expr {[dict exists $g use $n] ? [dict get $g use $n] : {}}]
            if {$net ni $u} { dict set g use $n [concat $u [list $net]] }
        }
        if {$prevn ne ""} {
            lassign [split $prevn ,] c1 r1 l1
            lassign [split $n ,] c2 r2 l2
            if {$l1 ne $l2} {
                # The mcon's met1 pad also covers the next row's node in this column.
                set sh [via_shadow $r1]
                if {$sh ne ""} {
                    set k [key $c1 $sh m1]
                    set u [expr {[dict exists $g use $k] ? [dict get $g use $k] : {}}]
                    if {$net ni $u} { dict set g use $k [concat $u [list $net]] }
                }
                dict set g routes $net [concat [dict get $g routes $net] [list [list via $c1 $r1]]]
            } else {
                # li1 from the band straight up to the P row crosses the low track's node.
                variable LOWTRACK
                if {$LOWTRACK && $l1 eq "li" && $c1 == $c2 && [lsort [list $r1 $r2]] eq {B P}} {
                    set k [key $c1 L li]
                    set u [expr {[dict exists $g use $k] ? [dict get $g use $k] : {}}]
                    if {$net ni $u} { dict set g use $k [concat $u [list $net]] }
                }
                dict set g routes $net [concat [dict get $g routes $net] [list [list wire $prevn $n]]]
            }
        }
        set prevn $n
    }
    return $g
}

# rip_up G NET: returns G with NET's wires and vias removed.
proc vetrama::route::rip_up {g net} {
    set use [dict get $g use]
    dict for {n u} $use {
        set i [lsearch -exact $u $net]
        if {$i >= 0} {
            set u [lreplace $u $i $i]
            if {[llength $u]} { dict set use $n $u } else { dict unset use $n }
        }
    }
    dict set g use $use
    dict set g routes $net {}
    return $g
}

# pad_cost_slots G C: returns the other estimate of a pad's cost at column C, which favours slots
# (used on alternate routing attempts: neither estimate is right for every cell).
proc vetrama::route::pad_cost_slots {g c} {
    set cols [dict get $g cols]
    if {[dict get [lindex $cols $c] kind] eq "gate"} {
        set k 0
        foreach d {-1 1} {
            set s [expr {$c + $d}]
            if {$s >= 0 && $s < [llength $cols]} { incr k [expr {[pad_cost_slots $g $s] - 1}] }
        }
        return [expr {$k / 2}]
    }
    set nets [slot_nets $g $c]
    if {[llength $nets] == 2 && [lindex $nets 0] eq [lindex $nets 1]} { return 8 }
    return [expr {1 + 4 * [llength $nets]}]
}

# set_pad G IDX ISLAND COL: returns G with island IDX's pad at column COL and its poly bar reaching it.
proc vetrama::route::set_pad {g idx island col} {
    lassign $island net cs
    # A pad plan's {column b}: the pad stands in the diffusion break beside its slot.
    if {[lindex $col 1] eq "b"} { dict set g padvar $idx b }
    set col [lindex $col 0]
    dict set g pads $idx $col
    set lo [expr {min($col, [lindex $cs 0])}]
    set hi [expr {max($col, [lindex $cs end])}]
    for {set c $lo} {$c <= $hi} {incr c} {
        if {![dict exists $g pb $c] || $idx ni [dict get $g pb $c]} { dict lappend g pb $c $idx }
    }
    dict set g occ [key $col B li] $net
    return $g
}

# place_pads G SYM JITTER: returns G with every island's gate-contact pad placed, left to right, each at
# its cheapest free candidate column, costs perturbed by up to 2*JITTER (pads go first so that wires
# can never wall one in).
proc vetrama::route::place_pads {g sym jitter} {
    set idx 0
    foreach isl [dict get $sym islands] {
        set net [lindex $isl 0]
        set best ""; set bc 1e9
        foreach k [pad_candidates $g $isl $idx $net] {
            set c [lindex [split $k ,] 0]
            set cc [expr {[pad_cost $g $c] + [step_cost $g $k li_h $net]}]
            if {$jitter} { set cc [expr {$cc + [vetrama::order::rand_int [expr {2 * $jitter + 1}]]}] }
            # A pad beside another pad forces the columns apart.
            foreach d {-1 1} {
                if {[dict exists [dict get $g occ] [key [expr {$c + $d}] B li]]} { set cc [expr {$cc + 3}] }
            }
            if {$cc < $bc} { set bc $cc; set best $c }
        }
        if {$best eq ""} { error "no room for a gate contact of $net" }
        set g [set_pad $g $idx $isl $best]
        incr idx
    }
    return $g
}

# route_net G SYM NET: returns G with NET routed (contacts and placed pads joined), or raises an error naming the net.
proc vetrama::route::route_net {g sym net} {
    set terms {}
    set c 0
    foreach col [dict get $g cols] {
        foreach r {n p} R {N P} {
            if {[dict get $col $r] eq [list C $net]} { lappend terms [key $c $R li] }
        }
        incr c
    }
    set idx 0
    foreach isl [dict get $sym islands] {
        if {[lindex $isl 0] eq $net} { lappend terms [key [dict get $g pads $idx] B li] }
        incr idx
    }
    if {[dict exists $g stubs $net]} { lappend terms {*}[dict get $g stubs $net] }
    set g [rip_up $g $net]
    if {[llength $terms] < 2} { return $g }
    set tree [list [lindex $terms 0]]
    set terms [lrange $terms 1 end]
    set seen [dict create]
    while {[llength $terms]} {
        set path [shortest $g $tree $terms $net seen]
        if {![llength $path]} { error "net $net cannot be routed" }
        set g [commit_path $g $path $net]
        set tree [lsort -unique [concat $tree $path]]
        set i [lsearch -exact $terms [lindex $path end]]
        set terms [lreplace $terms $i $i]
    }
    return $g
}

# signal_nets SYM RAILS: returns the nets to route (every contact or gate net except the rails).
proc vetrama::route::signal_nets {sym rails} {
    set nets {}
    foreach col [dict get $sym cols] {
        foreach r {n p} {
            set item [dict get $col $r]
            if {[lindex $item 0] eq "C"} { lappend nets [lindex $item 1] }
        }
    }
    foreach isl [dict get $sym islands] { lappend nets [lindex $isl 0] }
    set out {}
    foreach n $nets { if {$n ni $rails && $n ni $out} { lappend out $n } }
    return $out
}

# route SYM ORDER JITTER ?PLAN?: returns the routed grid of SYM (nets routed in ORDER, then the nets
# sharing a node rerouted until none is), or raises an error naming a net that cannot be routed.
# The pads stand where pad plan PLAN (a column per island, src/place/pads.tcl) puts them, or
# without one where place_pads puts them; given the plan's unrouted column centres XS and width
# WIDTH, the pins' accesses are chosen together on them (plan_access: set number ASET, 0 the
# cheapest; -1 none held before routing; padsN, padsS every pin with a pad on it, its stub north
# or south first: pad_access_set), else one by one (reserve_access, by ACCESS). The grid before its
# access check and finish is kept under `raw` (the repair step reroutes from it).
proc vetrama::route::route {sym order jitter {plan {}} {xs {}} {width 0} {aset 0}} {
    variable PADSTYLE [expr {$jitter % 2}]
    set g [new_grid $sym]
    foreach p [dict get $sym pins] { dict set g pinset $p 1 }
    if {[llength $plan]} {
        set i 0
        foreach isl [dict get $sym islands] { set g [set_pad $g $i $isl [lindex $plan $i]]; incr i }
    } else {
        set g [place_pads $g $sym [expr {$jitter / 2}]]
    }
    if {[llength $xs]} {
        if {$aset in {padsN padsS}} {
            dict for {pin o} [pad_access_set $g $sym $xs $width [string index $aset end]] { set g [reserve_option $g $pin $o] }
        } elseif {$aset >= 0} { set g [plan_access $g $sym $xs $width $aset] }
        dict set g planxs $xs; dict set g planw $width
    } else {
        set g [reserve_access $g $sym]
    }
    foreach net $order { dict set g routes $net {} }
    return [finish_raw [negotiate $g $sym $order $order] $sym $order]
}

# finish_raw G SYM ORDER: returns routed grid G with its pins' access checked and finished, G itself kept under `raw`.
proc vetrama::route::finish_raw {g sym order} {
    set done [finish [check_access $g $sym] $order]
    dict set done raw $g
    return $done
}

# static_for G: makes the STATIC cache of step_cost hold the static costs of grid G (empty at first,
# or those kept for a grid with the same straps, pads, accesses and pins under the same costs: the
# search routes one placement's pads and accesses with several net orders and repairs); returns
# nothing. The last STATIC_KEEP caches are kept.
proc vetrama::route::static_for {g} {
    variable STATIC
    variable STATIC_KEY
    variable STATIC_KEPT
    variable STATIC_KEEP
    variable COST
    variable ACCESS
    set key [list [dict get $g occ] [dict get $g accessnode] [dict get $g pinset] [dict get $COST adj] [dict get $COST pin] $ACCESS]
    if {![info exists STATIC_KEPT]} { set STATIC_KEPT {} }
    if {[info exists STATIC_KEY] && [same_list $STATIC_KEY $key]} { return }
    if {[info exists STATIC_KEY]} {
        set STATIC_KEPT [lrange [linsert $STATIC_KEPT 0 [list $STATIC_KEY [array get STATIC]]] 0 [expr {$STATIC_KEEP - 1}]]
    }
    array unset STATIC
    set STATIC_KEY $key
    set i 0
    foreach entry $STATIC_KEPT {
        if {[same_list [lindex $entry 0] $key]} {
            array set STATIC [lindex $entry 1]
            set STATIC_KEPT [lreplace $STATIC_KEPT $i $i]
            return
        }
        incr i
    }
}

# same_list A B: returns 1 if lists A and B hold the same elements (compared as strings: the same
# objects compare at once).
proc vetrama::route::same_list {a b} {
    if {[llength $a] != [llength $b]} { return 0 }
    foreach x $a y $b { if {$x ne $y} { return 0 } }
    return 1
}

# negotiate G SYM ORDER TODO: returns G with the nets of TODO routed (in ORDER) and every net
# sharing a node rerouted, pass after pass, until none is; raises an error naming a net if that
# takes more than the allowed passes.
proc vetrama::route::negotiate {g sym order todo} {
    variable NEGOTIATE
    # The static part of every step cost holds for G's straps, pads and accesses, fixed from here on.
    static_for $g
    set counts {}
    for {set it 0} {$it < [dict get $NEGOTIATE passes]} {incr it} {
        foreach net $order { if {$net in $todo} { set g [route_net $g $sym $net] } }
        set shared {}; set todo {}
        dict for {n u} [dict get $g use] {
            if {[llength $u] > 1} { lappend shared $n; lappend todo {*}$u }
        }
        if {![llength $shared]} { return $g }
        # As many nodes shared pass after pass: the congestion is not resolving, give up early.
        lappend counts [llength $shared]
        set k [dict get $NEGOTIATE plateau]
        if {$k && [llength $counts] >= $k && [llength [lsort -unique [lrange $counts end-[expr {$k - 1}] end]]] == 1} { break }
        set h [dict get $g hist]
        foreach n $shared { dict incr h $n [dict get $NEGOTIATE hist] }
        dict set g hist $h
        dict set g pres [expr {[dict get $g pres] * [dict get $NEGOTIATE pres_grow]}]
    }
    variable last $g
    set u [dict get $g use]
    error "net [lindex [dict get $u [lindex $shared 0]] 0] cannot be routed (no free path; it collides with [lindex [dict get $u [lindex $shared 0]] 1])"
}

# finish G ORDER: returns G with the routed nets' nodes in occ and their wires and vias in the lists the shape stage reads.
proc vetrama::route::finish {g order} {
    dict for {n u} [dict get $g use] { dict set g occ $n [lindex $u 0] }
    dict set g wires {}; dict set g vias {}
    foreach net $order {
        foreach item [dict get $g routes $net] {
            if {[lindex $item 0] eq "via"} {
                dict lappend g vias [list $net [lindex $item 1] [lindex $item 2]]
            } else {
                dict lappend g wires [list $net [lindex $item 1] [lindex $item 2]]
            }
        }
    }
    return $g
}
