# The vetrama engine: schematic netlist -> fold -> order -> place -> route -> views, then the
# self-check of the views written (src/selfcheck/selfcheck.tcl). Runs inside Magic (the views
# stage paints and writes); every other stage is plain Tcl.

namespace eval vetrama {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable RAILS {VPWR VGND}
    variable CROSSW 0.0
    # How many routings beside the best the width repair also tries (see repair_best).
    variable REPAIR_MORE 4
    # ... and how many of the pad-plan search's routings (see repair_best).
    variable REPAIR_PLAN 1
    # ... and how many of the tiers' routings as wide without wires as the best repaired width
    # (see repair_best).
    variable REPAIR_EVEN 1
    # How many routings (the best repaired one, then the cheapest within a site of it) are repaired
    # again in the layout variants that narrow them (variants_best).
    variable VARIANTS 4
    # The pads phase (pads_best): how many of the narrowest pad plans, and the low-track costs
    # each is routed with.
    variable PADS {plans 4 lowcosts {8 4}}
    # The pad-plan search (plan_search): how many placements it plans, how many plan widths it
    # works out at most (all placements together), how many plans it keeps (the narrowest), how
    # many routings it tries at most (all plans together: `routes`, or `colroutes` over the square
    # of the placement's columns if more; once a routing is as narrow as the narrowest plan, `more`),
    # with how many net orders each plan's cheapest set of pin accesses, and how many such sets a
    # plan tries.
    variable PLAN {placements 6 splits 3 splitscan 6 splitsteps 60 steps 400 keep 8 routes 8 colroutes 1300 orders 2 asets 3 more 4}
    # How many plans as narrow as the narrowest but not kept the pads phase routes after the
    # layout variants (slack_plans: those whose placement and pads alone leave the most room for
    # wires in the same sites, the least content before rounding), where the width found is still
    # above the narrowest plan's.
    variable SLACK 2
    # Where none of the kept plans routes (plan_screen): how many plans as narrow as the narrowest
    # the search then lists, how many routing attempts it spends on those not routed yet (each with
    # no access held and the first net order, an adjacency cost each in turn), and after how many
    # routings it stops.
    variable SCREEN {keep 48 steps 400 tries 96 wins 3}
    # What a routing of the pad-plan search costs more than the tiers' routings (evaluate's cost:
    # 100 a micron of width, 50 a pin without access, 1 a via): of two routings as wide, with as
    # many pins reached, the tiers' wins, so that a cell the plans make no narrower keeps its
    # layout (einvp_1's plan routing, as wide and with fewer vias, ran its output through 0.5 kOhm
    # more li1, past the lab bench's 0.9 VDD target for tphz under its 100 kOhm pull).
    variable PLAN_TIE 25
    # How many plan widths the tiers may work out to rule a placement out (tier_may_win): one whose
    # every pad plan is wider than a routing already found is not routed.
    variable TIER_PLAN 60
}

foreach f {
    tech/template.tcl
    src/netlist/read.tcl src/netlist/check.tcl
    src/fold/fold.tcl
    src/order/euler.tcl src/order/align.tcl
    src/place/symbolic.tcl src/place/compact.tcl src/place/pads.tcl src/place/variants.tcl
    src/route/grid.tcl src/route/maze.tcl src/route/access.tcl src/route/shapes.tcl src/route/repair.tcl
    src/views/paint.tcl src/views/frame.tcl src/views/draw.tcl src/views/write.tcl
    src/views/infra.tcl src/verify/vmagic.tcl src/selfcheck/selfcheck.tcl
} { source [file join $vetrama::root $f] }

# now_ms: returns the wall clock in milliseconds (Magic's Tcl has no `clock` command).
proc vetrama::now_ms {} { return [::tcl::clock::milliseconds] }

# stage NAME T0: prints one progress line for stage NAME begun at T0; returns the current time.
proc vetrama::stage {name t0} {
    set t [now_ms]
    puts [format "vetrama: %-8s %5d ms" $name [expr {$t - $t0}]]
    return $t
}

# rows FINGERS TYPE: returns the fingers of device type TYPE (n or p).
proc vetrama::rows {fingers type} {
    set out {}
    foreach f $fingers { if {[dict get $f type] eq $type} { lappend out $f } }
    return $out
}

# pair_score N P FD: returns {score merge} of one N cover and one P cover: gate columns, diffusion
# breaks, trail ends off the rails and an estimate of the nets crossing one column.
proc vetrama::pair_score {n p fd} {
    variable RAILS
    set m [vetrama::order::merge [vetrama::order::row_gates $n $fd] [vetrama::order::row_gates $p $fd]]
    set cross [vetrama::order::crossing $n $p $m $fd $RAILS]
    set score [expr {[llength $m] + 1.3 * ([llength $n] + [llength $p] - 2) + 0.4 * [end_penalty $n $p] + $::vetrama::CROSSW * max(0, $cross - 5)}]
    return [list $score $m]
}

# cover_pairs FINGERS FD COVERS KEEP: returns the KEEP best-scored {score ncover pcover merge} of a finger set.
proc vetrama::cover_pairs {fingers fd covers keep} {
    variable RAILS
    set nc [vetrama::order::covers [rows $fingers n] $RAILS $covers]
    set pc [vetrama::order::covers [rows $fingers p] $RAILS $covers]
    set all {}
    foreach n $nc {
        foreach p $pc {
            lassign [pair_score $n $p $fd] score m
            lappend all [list $score $n $p $m]
        }
    }
    return [lrange [lsort -real -index 0 $all] 0 [expr {$keep - 1}]]
}

# clusters CELL FINGERS: returns the fingers grouped into clusters that share no net but pins and rails.
proc vetrama::clusters {cell fingers} {
    variable RAILS
    set outer [concat $RAILS [dict get $cell pins]]
    set up [dict create]
    foreach f $fingers { dict set up [dict get $f id] [dict get $f id] }
    set owner [dict create]
    foreach f $fingers {
        foreach k {d s g} {
            set net [dict get $f $k]
            if {$net in $outer} { continue }
            set a [dict get $f id]
            while {[dict get $up $a] ne $a} { set a [dict get $up $a] }
            if {[dict exists $owner $net]} {
                set b [dict get $owner $net]
                while {[dict get $up $b] ne $b} { set b [dict get $up $b] }
                if {$a ne $b} { dict set up $a $b }
            } else {
                dict set owner $net $a
            }
        }
    }
    set groups [dict create]
    set free {}
    foreach f $fingers {
        set a [dict get $f id]
        while {[dict get $up $a] ne $a} { set a [dict get $up $a] }
        # Fingers with no inner net at all are not a cluster of their own.
        set inner 0
        foreach k {d s g} { if {[dict get $f $k] ni $outer} { set inner 1 } }
        if {$inner} { dict lappend groups $a $f } else { lappend free $f }
    }
    set out [merge_one_sided [dict values $groups]]
    if {![llength $out]} { return [list $free] }
    lset out 0 [concat [lindex $out 0] $free]
    return $out
}

# merge_one_sided GROUPS: returns GROUPS with every group that holds only N or only P fingers
# merged into the group it shares the most nets with (placed alone, it would leave the other
# row's diffusion band empty over its whole width).
proc vetrama::merge_one_sided {groups} {
    while {[llength $groups] > 1} {
        set lone -1
        for {set i 0} {$i < [llength $groups]} {incr i} {
            set types [lsort -unique [lmap f [lindex $groups $i] {dict get $f type}]]
            if {[llength $types] == 1} { set lone $i; break }
        }
        if {$lone < 0} { break }
        set nets [group_nets [lindex $groups $lone]]
        set best -1; set most -1
        for {set j 0} {$j < [llength $groups]} {incr j} {
            if {$j == $lone} { continue }
            set shared 0
            foreach n [group_nets [lindex $groups $j]] { if {$n in $nets} { incr shared } }
            if {$shared > $most} { set most $shared; set best $j }
        }
        lset groups $best [concat [lindex $groups $best] [lindex $groups $lone]]
        set groups [lreplace $groups $lone $lone]
    }
    return $groups
}

# group_nets FINGERS: returns the nets (drain, source, gate) the fingers touch, rails excluded.
proc vetrama::group_nets {fingers} {
    variable RAILS
    set out {}
    foreach f $fingers { foreach k {d s g} { if {[dict get $f $k] ni $RAILS} { lappend out [dict get $f $k] } } }
    return [lsort -unique $out]
}

# candidates CELL FINGERS COUNT: returns up to COUNT symbolic placements, most promising first:
# fewest columns and breaks, then routing demand (nets crossing one column, total net span).
# A cell made of clusters that meet only on pins is also placed cluster by cluster, side by side.
proc vetrama::candidates {cell fingers count} {
    variable SPLITS {}
    vetrama::order::set_seed [dict get $cell name]
    set groups [clusters $cell $fingers]
    if {[llength $groups] == 1} { return [cluster_candidates $cell $fingers $count] }
    set combos [list {}]
    foreach grp $groups {
        set next {}
        foreach c $combos {
            foreach sym [cluster_candidates $cell $grp 3] {
                lappend next [expr {$c eq "" ? $sym : [vetrama::place::concat_syms $c $sym]}]
            }
        }
        set combos [lrange $next 0 26]
    }
    # Split placements come from a cell of one cluster only.
    set SPLITS {}
    return [lrange [ranked $combos] 0 [expr {$count - 1}]]
}

# ranked SYMS: returns the symbolic placements SYMS, most promising first (fewest columns, then
# the nets crossing one column beyond four, then the total net span).
proc vetrama::ranked {syms} {
    variable RAILS
    set r {}
    foreach sym $syms {
        lassign [vetrama::place::density $sym $RAILS] cross span
        lappend r [list [expr {[llength [dict get $sym cols]] + 4.0 * max(0, $cross - 4) + 0.05 * $span}] $sym]
    }
    set out {}
    foreach c [lsort -real -index 0 $r] { lappend out [lindex $c 1] }
    return $out
}

# inner_candidates CELL FINGERS COUNT: returns up to COUNT symbolic placements of a cell of one
# cluster whose N or P cover starts and ends on an inner net (vetrama::order::inner_covers), most
# promising first; none for a cell of several clusters or without such covers. The generator's
# state is kept as it was, so that the rest of the search stays the same.
proc vetrama::inner_candidates {cell fingers count} {
    variable RAILS
    if {[llength [clusters $cell $fingers]] > 1} { return {} }
    set saved $vetrama::order::seed
    set fd [dict create]
    foreach f $fingers { dict set fd [dict get $f id] $f }
    foreach t {n p} { set inn($t) [vetrama::order::inner_covers [rows $fingers $t] $RAILS 24] }
    if {![llength $inn(n)] && ![llength $inn(p)]} { return {} }
    foreach t {n p} { set std($t) [vetrama::order::covers [rows $fingers $t] $RAILS 24] }
    set vetrama::order::seed $saved
    set all {}
    foreach {ns ps} [list $inn(n) [concat $std(p) $inn(p)] $std(n) $inn(p)] {
        foreach n $ns {
            foreach p $ps {
                lassign [pair_score $n $p $fd] score m
                lappend all [list $score $n $p $m]
            }
        }
    }
    set ranked {}; set seen [dict create]
    foreach c [lrange [lsort -real -index 0 $all] 0 [expr {8 * $count - 1}]] {
        lassign $c score n p m
        set sym [vetrama::place::symbolic $cell $fingers $n $p $m]
        set key [vetrama::place::structure $sym]
        if {[dict exists $seen $key]} { continue }
        dict set seen $key 1
        lassign [vetrama::place::density $sym $RAILS] cross span
        lappend ranked [list [expr {$score + 4.0 * max(0, $cross - 4) + 0.05 * $span}] $sym]
    }
    return [lmap c [lrange [lsort -real -index 0 $ranked] 0 [expr {$count - 1}]] {lindex $c 1}]
}

# by_pairs A B: returns the order of plan ranks A and B within their placement taken two at a
# time (0 and 1 before 2 and 3): the lsort command of plan_search.
proc vetrama::by_pairs {a b} {
    return [expr {$a / 2 - $b / 2}]
}

# plan_syms CELL FINGERS SYMS COUNT: returns up to COUNT placements for the pad-plan search: those
# of SYMS in turn, then those whose covers start and end on an inner net (inner_candidates), each
# structure once (placements that differ only in which of identical fingers stands where route
# the same; of nand2_2's 24 placements, two are different).
proc vetrama::plan_syms {cell fingers syms count} {
    variable SPLITS
    variable PLAN
    set out {}; set seen [dict create]
    foreach sym [concat $syms [inner_candidates $cell $fingers $count]] {
        set key [vetrama::place::structure $sym]
        if {[dict exists $seen $key]} { continue }
        dict set seen $key 1
        lappend out $sym
        if {[llength $out] >= $count} { break }
    }
    # Then the placements with split columns (cluster_candidates): of the first `splitscan`
    # structures, the `splits` whose narrowest pad plan is narrowest (each a short plan search of
    # `splitsteps` plan widths: which break a pad may stand in decides it).
    set scored {}
    set k 0
    foreach sym [expr {[info exists SPLITS] ? $SPLITS : {}}] {
        if {$k >= [dict get $PLAN splitscan]} { break }
        set key [vetrama::place::structure $sym]
        if {[dict exists $seen $key]} { continue }
        dict set seen $key 1
        incr k
        if {![llength [dict get $sym islands]]} { continue }
        set ctx [vetrama::place::plan_context $sym]
        set steps [dict get $PLAN splitsteps]
        set found [lindex [vetrama::place::best_plans ctx 1 1e9 steps] 0]
        if {[llength $found]} { lappend scored [list [lindex $found 0 0] $k $sym] }
    }
    foreach c [lrange [lsort -real -index 0 [lsort -integer -index 1 $scored]] 0 [expr {[dict get $PLAN splits] - 1}]] {
        lappend out [lindex $c 2]
    }
    return $out
}

# cluster_candidates CELL FINGERS COUNT: returns up to COUNT symbolic placements of one cluster of fingers.
proc vetrama::cluster_candidates {cell fingers count} {
    variable RAILS
    set fd [dict create]
    foreach f $fingers { dict set fd [dict get $f id] $f }
    set all [cover_pairs $fingers $fd 24 [expr {8 * $count}]]
    set ranked {}; set seen [dict create]
    set splits {}
    foreach c $all {
        lassign $c score n p m
        set sym [vetrama::place::symbolic $cell $fingers $n $p $m]
        set key [dict get $sym cols]
        if {[dict exists $seen $key]} { continue }
        dict set seen $key 1
        lassign [vetrama::place::density $sym $RAILS] cross span
        # Five horizontal tracks (band li1, four met1 rows) cross any column.
        set score [expr {$score + 4.0 * max(0, $cross - 4) + 0.05 * $span}]
        lappend ranked [list $score $sym]
        # The same covers with split columns (the N row's gate beside the P row's in one column).
        set m2 [vetrama::order::split_columns $m [vetrama::order::row_gates $n $fd] [vetrama::order::row_gates $p $fd] $fd]
        if {$m2 ne $m} {
            set sym2 [vetrama::place::symbolic $cell $fingers $n $p $m2]
            lassign [vetrama::place::density $sym2 $RAILS] cross2 span2
            lappend splits [list [expr {[llength $m2] + 4.0 * max(0, $cross2 - 4) + 0.05 * $span2}] $sym2]
        }
    }
    # And covers cut at an inner net (two trails meeting there), each row's with the other's (the
    # generator's state kept as it was: every other cover and order drawn stays the same).
    set saved $vetrama::order::seed
    set nsc [vetrama::order::net_split_covers [rows $fingers n] $RAILS 24]
    set psc [vetrama::order::net_split_covers [rows $fingers p] $RAILS 24]
    set nc [lsort -unique [lmap c $all {lindex $c 1}]]
    set pc [lsort -unique [lmap c $all {lindex $c 2}]]
    set more {}
    foreach {ns ps} [list $nsc $psc $nsc $pc $nc $psc] {
        foreach n $ns {
            foreach p $ps {
                lassign [pair_score $n $p $fd] score m
                set m2 [vetrama::order::split_columns $m [vetrama::order::row_gates $n $fd] [vetrama::order::row_gates $p $fd] $fd]
                if {$m2 eq $m} { continue }
                # Scored by the columns it has once split, then its trails (fewer breaks).
                lappend more [list [expr {[llength $m2] + 0.5 * ([llength $n] + [llength $p])}] $n $p $m2]
            }
        }
    }
    # Each structure once (covers that differ only in which of identical fingers stands where).
    set kept [dict create]
    foreach c [lsort -real -index 0 $more] {
        if {[dict size $kept] >= 2 * $count} { break }
        lassign $c score n p m2
        set key [list [cover_shape $n $fd] [cover_shape $p $fd] $m2]
        if {![dict exists $kept $key]} { dict set kept $key $c }
    }
    foreach c [dict values $kept] {
        lassign $c score n p m2
        set sym2 [vetrama::place::symbolic $cell $fingers $n $p $m2]
        lassign [vetrama::place::density $sym2 $RAILS] cross2 span2
        lappend splits [list [expr {[llength $m2] + 4.0 * max(0, $cross2 - 4) + 0.05 * $span2 \
            + [llength [dict get $sym2 islands]] + 2.0 * [vetrama::place::lone_halves $sym2]}] $sym2]
    }
    set vetrama::order::seed $saved
    variable SPLITS [lmap c [lsort -real -index 0 $splits] {lindex $c 1}]
    set out {}
    foreach c [lrange [lsort -real -index 0 $ranked] 0 [expr {$count - 1}]] { lappend out [lindex $c 1] }
    return $out
}

# cover_shape COVER FD: returns COVER with each finger named by its gate net and width (covers
# that differ only in which of identical fingers stands where give the same).
proc vetrama::cover_shape {cover fd} {
    return [lmap t $cover {lmap x $t {expr {[dict exists $fd $x] ? "[dict get $fd $x g]/[dict get $fd $x w]" : $x}}}]
}

# end_penalty NCOVER PCOVER: returns how many trail ends are not rails (each costs routing).
proc vetrama::end_penalty {nc pc} {
    variable RAILS
    set k 0
    foreach t [concat $nc $pc] {
        foreach e [list [lindex $t 0] [lindex $t end]] { if {$e ni $RAILS} { incr k } }
    }
    return $k
}

# net_orders SYM COUNT: returns COUNT routing orders of the signal nets: nets with only gates
# first (their pads are placed before wires claim the band), then the others by terminal count,
# then variations of that order.
proc vetrama::net_orders {sym count} {
    variable RAILS
    set nets [vetrama::route::signal_nets $sym $RAILS]
    set weight [dict create]
    foreach n $nets { dict set weight $n 0 }
    foreach col [dict get $sym cols] {
        foreach r {n p} {
            set it [dict get $col $r]
            if {[lindex $it 0] eq "C" && [dict exists $weight [lindex $it 1]]} { dict incr weight [lindex $it 1] }
        }
    }
    set gateonly {}; set wired {}
    foreach n [lsort $nets] {
        if {[dict get $weight $n] == 0} { lappend gateonly $n } else { lappend wired [list $n [dict get $weight $n]] }
    }
    set w {}
    foreach p [lsort -integer -decreasing -index 1 $wired] { lappend w [lindex $p 0] }
    set out [list [concat $gateonly $w] [concat $gateonly [lreverse $w]]]
    while {[llength $out] < $count} {
        lappend out [concat [vetrama::order::shuffle $gateonly] [vetrama::order::shuffle $w]]
    }
    return [lrange $out 0 [expr {$count - 1}]]
}

# evaluate CELL SYM G: returns {cost shapes xs width blocked access} of routed grid G of placement
# SYM: its shapes compacted, the pins left without block-router access, and a cost that ranks
# results: width first, then blocked pins, then the wire on the nets (a via 1, a wire segment 0.1:
# of routings as wide, the least wire).
proc vetrama::evaluate {cellname sym g} {
    set shapes [vetrama::route::shapes $sym $g]
    lassign [vetrama::place::compact $shapes [llength [dict get $sym cols]]] xs width
    set blocked [expr {[dict exists $g blocked_pins] ? [dict get $g blocked_pins] : {}}]
    # The compacted geometry must keep every access clean (by construction it does).
    set drawn [vetrama::route::drawn_access $g]
    foreach p [vetrama::route::verify_access $shapes $xs $width $drawn] {
        puts "vetrama: $cellname: access of pin $p fails on the compacted cell"
        lappend blocked $p
    }
    if {!$vetrama::route::ACCESS} { set blocked [dict get $sym pins] }
    set cost [expr {$width * 100 + 50 * [llength $blocked] + [llength [dict get $g vias]] + [llength [dict get $g wires]] * 0.1}]
    return [list $cost $shapes $xs $width $blocked $drawn]
}

# bound ROUTING ?VARIANTS?: returns the width (um, whole sites) of a routing of the search (dict: sym
# g) with its wires taken away: its placement, contacts and gate-contact pads alone (with VARIANTS
# 1, in the pad variants that narrow it), what routing and repair cannot go below.
proc vetrama::bound {routing {variants 0}} {
    set sym [dict get $routing sym]
    set g [dict replace [dict get [dict get $routing g] raw] wires {} vias {} access {}]
    if {$variants} { set g [vetrama::place::refine_variants $sym $g] }
    set shapes [vetrama::route::shapes $sym $g]
    return [lindex [vetrama::place::compact $shapes [llength [dict get $sym cols]]] 1]
}

# repair CELL ROUTING: returns the result {cost shapes xs width blocked access} of a routing of the
# search (dict: result sym order g access adj) after width repair: round after round, the routed
# wires on the chain of rule distances that sets the width are made dearer for good and their nets
# rerouted; the cheapest result of all rounds is kept. With VARIANTS 1 the routing and each round
# are weighed in the layout variants that narrow them (refine_variants), whose chain is the one
# rerouted, and one is kept only if narrower than the routing's result; no round is tried if the
# routing in its variants is wider than BEAT. Prints the width before and after.
proc vetrama::repair {cellname routing {variants 0} {beat 1e9}} {
    dict with routing {}
    set vetrama::route::ACCESS $access
    set vetrama::route::LOWTRACK [expr {[info exists lowtrack] ? $lowtrack : 0}]
    set vetrama::route::LOWACCESS [expr {[info exists lowaccess] ? $lowaccess : 0}]
    dict set vetrama::route::COST adj $adj
    dict set vetrama::route::COST pin [expr {[info exists pin] ? $pin : $vetrama::route::PIN_COST}]
    set raw [dict get $g raw]
    set ncols [llength [dict get $sym cols]]
    set w0 [lindex $result 3]
    set cur $g
    set tie [expr {[info exists lowtrack] && $lowtrack ? $vetrama::PLAN_TIE : 0}]
    # With VARIANTS, every grid in the layout variants that narrow it (refine_variants, once a
    # grid): the chain is then the drawn layout's, and the routing itself is weighed so too.
    set ref [expr {$variants ? [vetrama::place::refine_variants $sym $cur] : $cur}]
    if {$variants} {
        set r [evaluate $cellname $sym $ref]
        lset r 0 [expr {[lindex $r 0] + $tie}]
        shift_aside $cellname $sym $cur $ref [lindex $r 3] $beat $routing $tie
        if {[lindex $r 3] < [lindex $result 3] - 1e-6} { set result $r }
        # Wider than the width to beat: it would have to end two sites narrower, which repair
        # never won back (of the library's routings, none more than one).
        if {[lindex $r 3] > $beat + 1e-6} {
            puts [format "vetrama: repair: %.2f -> %.2f um" $w0 [lindex $result 3]]
            return $result
        }
    }
    for {set i 0} {$i < [dict get $vetrama::route::REPAIR rounds]} {incr i} {
        set shapes [vetrama::route::shapes $sym $ref]
        set chain [vetrama::route::chain_wires $raw $shapes [vetrama::place::critical $shapes $ncols]]
        # All the chain's nets at once, else one at a time; a round where none reroutes ends it.
        set moved 0
        foreach part [concat [list $chain] [lmap n [dict keys $chain] {dict create $n [dict get $chain $n]}]] {
            if {[catch {vetrama::route::reroute_off $raw $sym $order $part} raw2]} { continue }
            if {[catch {vetrama::route::finish_raw $raw2 $sym $order} g2]} { continue }
            set raw $raw2; set cur $g2; set moved 1
            break
        }
        if {!$moved} { break }
        set ref [expr {$variants ? [vetrama::place::refine_variants $sym $cur] : $cur}]
        set r [evaluate $cellname $sym $ref]
        lset r 0 [expr {[lindex $r 0] + $tie}]
        if {$variants} { shift_aside $cellname $sym $cur $ref [lindex $r 3] $beat $routing $tie }
        # With VARIANTS a round is kept only if narrower (the layout changes only for a site).
        if {$variants ? [lindex $r 3] < [lindex $result 3] - 1e-6 : [lindex $r 0] < [lindex $result 0]} { set result $r }
    }
    puts [format "vetrama: repair: %.2f -> %.2f um" $w0 [lindex $result 3]]
    return $result
}

# repair_best CELL ROUTED: returns {routing result}: of the search's routings ROUTED (a list of
# {cost routing}, in the order found), the one that repairs cheapest and its repaired result. The
# best routing (cheapest, the first found of equals) is repaired, then the next REPAIR_MORE in
# order of cost whose width without wires is below the best repaired width so far and whose
# routed width is at most a site more (a routing a site wider before repair can end narrower
# after it; of the library's routings, none more than a site wider ever did); of the pad-plan
# search's routings, REPAIR_PLAN more, counted apart.
proc vetrama::repair_best {cellname routed} {
    variable REPAIR_MORE
    variable REPAIR_PLAN
    set byc [lsort -real -index 0 $routed]
    set chosen [lindex $byc 0 1]
    set result [repair $cellname $chosen]
    # The pad-plan search's routings have a quota of their own, so that they never take the
    # place of the tiers' routings.
    set n [dict create 0 0 1 0]
    set quota [dict create 0 $REPAIR_MORE 1 $REPAIR_PLAN]
    set done [list [lindex $byc 0 1]]
    foreach c [lrange $byc 1 end] {
        set cand [lindex $c 1]
        set kind [expr {[dict exists $cand lowtrack] && [dict get $cand lowtrack]}]
        if {[dict get $n $kind] >= [dict get $quota $kind]} { continue }
        # More than a site wider than the best repaired width: repair never won that much back.
        if {[lindex [dict get $cand result] 3] > [lindex $result 3] + [vetrama::tpl::get site_w_um] + 1e-6} { continue }
        if {[bound $cand] >= [lindex $result 3] - 1e-6} { continue }
        dict incr n $kind
        lappend done $cand
        set r [repair $cellname $cand]
        if {[lindex $r 0] < [lindex $result 0]} { set result $r; set chosen $cand }
    }
    # Where a routing of the pad-plan search won, then REPAIR_EVEN of the tiers' routings whose
    # width without wires is the best width itself: repaired to it, one wins (PLAN_TIE), so that a
    # cell the plans make no narrower keeps its layout (einvp_2: a tier routing a site wider,
    # repaired to the plan search's width, the layout it had).
    set k 0
    foreach c [lrange $byc 1 end] {
        if {$k >= $vetrama::REPAIR_EVEN || ![dict exists $chosen lowtrack]} { break }
        set cand [lindex $c 1]
        if {[dict exists $cand lowtrack] && [dict get $cand lowtrack]} { continue }
        if {$cand in $done} { continue }
        if {[lindex [dict get $cand result] 3] > [lindex $result 3] + [vetrama::tpl::get site_w_um] + 1e-6} { continue }
        if {abs([bound $cand] - [lindex $result 3]) > 1e-6} { continue }
        incr k
        set r [repair $cellname $cand]
        if {[lindex $r 0] < [lindex $result 0]} { set result $r; set chosen $cand }
    }
    return [list $chosen $result]
}

# variants_best CELL ROUTED CHOSEN RESULT LEAST: returns {routing result}: the search's best repaired
# routing CHOSEN and its RESULT (as it is if no wider than LEAST, the narrowest pad plan's width
# without wires, or ""), or a narrower one in the layout variants (refine_variants: a pad
# on its slot's centre or upright, a band node's li1 beside its column's centre): CHOSEN and the
# next VARIANTS - 1 cheapest of the routings ROUTED no more than a site wider are repaired again
# with the variants; one is kept only if a whole site narrower, so a cell the variants make no
# narrower keeps the layout the search found.
proc vetrama::variants_best {cellname routed chosen result least} {
    variable VARIANTS
    set site [vetrama::tpl::get site_w_um]
    set w [lindex $result 3]
    # Nothing of these placements is narrower than their narrowest pad plan.
    if {$least ne "" && $w <= $least + 1e-6} { return [list $chosen $result] }
    set cands [list $chosen]
    foreach c [lsort -real -index 0 $routed] {
        if {[llength $cands] >= $VARIANTS} { break }
        set cand [lindex $c 1]
        if {$cand eq $chosen || [lindex [dict get $cand result] 3] > $w + $site + 1e-6} { continue }
        lappend cands $cand
    }
    foreach cand $cands {
        set r [repair $cellname $cand 1 [lindex $result 3]]
        if {[lindex $r 3] < [lindex $result 3] - 1e-6} { set result $r; set chosen $cand }
    }
    return [list $chosen $result]
}

# shift_aside CELL SYM G REF W BEAT ROUTING TIE: makes SHIFTED hold G of ROUTING (a grid of the pads
# phase or the variants phase; REF is G in the variants that narrow it, W um wide) with its pads also
# shifted beside their gate columns (refine_variants with PADSHIFT: u+, u-) where that gains a site
# the other variants do not (REF is G) and is the narrowest such layout yet: {result routing}. Only
# where W is at most BEAT, the width the phase's repair is to beat, and a site less would be
# narrower than SHIFTED (wider, the shifted pads would have to gain two sites). Nothing else of the
# search reads it, so the search finds what it found without it (shifted_best picks it up at the end).
proc vetrama::shift_aside {cellname sym g ref w beat routing tie} {
    variable SHIFTED
    if {$ref ne $g || $w > $beat + 1e-6} { return }
    if {[llength $SHIFTED] && $w - [vetrama::tpl::get site_w_um] >= [lindex $SHIFTED 0 3] - 1e-6} { return }
    set vetrama::place::PADSHIFT 1
    set g3 [vetrama::place::refine_variants $sym $g]
    set vetrama::place::PADSHIFT 0
    if {$g3 eq $g} { return }
    set r [evaluate $cellname $sym $g3]
    lset r 0 [expr {[lindex $r 0] + $tie}]
    if {![llength $SHIFTED] || [lindex $r 3] < [lindex $SHIFTED 0 3] - 1e-6} { set SHIFTED [list $r $routing] }
}

# shifted_best CHOSEN RESULT: returns {routing result}: CHOSEN and its RESULT, or the layout
# shift_aside kept (SHIFTED) if it is a whole site narrower, so that a cell the shifted pads do not
# narrow keeps the layout it had (einvp_2: its TE pad beside TE_B's band li1).
proc vetrama::shifted_best {chosen result} {
    variable SHIFTED
    if {[llength $SHIFTED] && [lindex $SHIFTED 0 3] < [lindex $result 3] - 1e-6} {
        return [list [lindex $SHIFTED 1] [lindex $SHIFTED 0]]
    }
    return [list $chosen $result]
}

# pads_best CELL PLANS CHOSEN RESULT: returns {routing result}: CHOSEN and its RESULT, or a
# narrower routing of one of the pad plans PLANS (plan_search's, narrowest first) with every pin
# that has a pad reached on it (pad_access_set: no stub takes an li1 node or a met1 row a wire
# could pass the pads by), repaired in the layout variants that narrow it: the PADS count of the
# narrowest plans below RESULT's width, each with the first net order, both adjacency costs and
# each low-track cost of LOWCOSTS; kept only if a whole site narrower.
proc vetrama::pads_best {cellname plans chosen result} {
    variable PADS
    if {![llength $plans]} { return [list $chosen $result] }
    set k 0
    set lowcost [dict get $vetrama::route::COST li_l]
    set saved [list $vetrama::route::ACCESS $vetrama::route::LOWTRACK [dict get $vetrama::route::COST adj]]
    set vetrama::route::ACCESS 1
    set vetrama::route::LOWTRACK 1
    set vetrama::route::LOWACCESS 0
    set least [lindex $plans 0 0]
    foreach entry $plans {
        lassign $entry w rank sym plan xs
        # Nothing narrower than the narrowest plan of all can be found.
        if {$k >= [dict get $PADS plans] || $w >= [lindex $result 3] - 1e-6 || [lindex $result 3] <= $least + 1e-6} { break }
        incr k
        set order [lindex [net_orders $sym 1] 0]
        foreach adj $vetrama::route::ADJS {
            dict set vetrama::route::COST adj $adj
            foreach lc [dict get $PADS lowcosts] aset {padsS padsN} {
                dict set vetrama::route::COST li_l $lc
                if {[lindex $result 3] <= $least + 1e-6} { break }
                if {[catch {vetrama::route::route $sym $order 0 $plan $xs $w $aset} g]} { continue }
                set routing [dict create result [evaluate $cellname $sym $g] sym $sym order $order g $g \
                    access 1 adj $adj pin $vetrama::route::PIN_COST lowtrack 1]
                set r [repair $cellname $routing 1 [lindex $result 3]]
                if {[lindex $r 3] < [lindex $result 3] - 1e-6} { set result $r; set chosen $routing }
            }
        }
    }
    dict set vetrama::route::COST li_l $lowcost
    lassign $saved vetrama::route::ACCESS vetrama::route::LOWTRACK adj
    dict set vetrama::route::COST adj $adj
    return [list $chosen $result]
}

# plan_search CELL SYMS: returns the routings {cost routing} of the pad-plan search: for each
# placement of SYMS (plan_syms) its narrowest pad plans (src/place/pads.tcl: the width its
# placement, contacts and pads take without wires), together the narrowest of all, routed in order
# of that width (each placement's two best plans before any placement's third, then the
# placement's rank), pads fixed and each plan with every set of pin accesses tried (chosen together
# on the unrouted columns), until the next plan is wider than a routing already found (one as
# narrow may still route with less wire), or `more` routings after one as narrow as the narrowest
# plan, or the count of routings is spent. Prints one line: plans, routings,
# widths. Returns {routings proven}: proven 1 if a routing is as narrow as the narrowest plan of
# all (every plan weighed), which no other pads nor routing of these placements can beat.
proc vetrama::plan_search {cellname syms} {
    variable PLAN
    variable PLAN_TIE
    set t0 [now_ms]
    set keep [dict get $PLAN keep]
    set all {}; set slack {}
    set rank 0
    set complete 1
    set steps [dict get $PLAN steps]
    foreach sym $syms {
        if {[llength [dict get $sym islands]]} {
            set ctx [vetrama::place::plan_context $sym]
            set bound [expr {[llength $all] && [llength $all] >= $keep ? [lindex $all end 0] : 1e9}]
            # The placements with split columns have a count of their own.
            if {[vetrama::place::has_split $sym]} {
                set own [dict get $PLAN splitsteps]
                lassign [vetrama::place::best_plans ctx $keep $bound own $vetrama::SLACK] found done more
            } else {
                lassign [vetrama::place::best_plans ctx $keep $bound steps $vetrama::SLACK] found done more
            }
            foreach m $more { lappend slack [list [lindex $m 0] $rank $sym [lindex $m 2] [lindex $m 1] [lindex $m 3]] }
            if {!$done} { set complete 0 }
            set k 0
            foreach f $found {
                lassign $f w xs plan
                lappend all [list $w $rank $sym $plan $xs $k]
                incr k
            }
            # As narrow: each placement's two best plans before any placement's third (its rank then).
            set all [lsort -real -index 0 [lsort -integer -command vetrama::by_pairs -index 5 [lsort -integer -index 1 $all]]]
            set all [lrange $all 0 [expr {$keep - 1}]]
        }
        incr rank
    }
    set t1 [now_ms]
    set routed {}; set best 1e9; set tried 0; set narrowest -1
    # The count of routings: `routes`, or more for a cell of few columns (`colroutes` over the
    # square of its columns: a routing's work grows with its columns times its nets, both about
    # as many as the columns).
    set budget [dict get $PLAN routes]
    if {[llength $all]} {
        set n [llength [dict get [lindex $all 0 2] cols]]
        set budget [expr {max($budget, [dict get $PLAN colroutes] / ($n * $n))}]
    }
    set adjs $vetrama::route::ADJS
    foreach entry $all {
        lassign $entry w rank sym plan xs
        # A plan as narrow as the best routing may still route with less wire: only wider ones end it.
        if {$best < $w - 1e-6 || $budget <= 0} { break }
        # As narrow as the narrowest plan of all: at most `more` routings on for one with less wire.
        if {$narrowest >= 0 && [llength $routed] - $narrowest > [dict get $PLAN more]} { break }
        set adj [lindex $adjs [expr {$tried % [llength $adjs]}]]
        dict set vetrama::route::COST adj $adj
        incr tried
        # The cheapest set of pin accesses held before routing with every net order, then the next
        # sets, then none held (each pin's access found after routing, stubs grown on free nodes:
        # set -1), with the first order: all of them, for a set costlier by option cost may route
        # as narrow with less wire (inv_1: its input's own met1 stub, or its pad alone).
        set here 1e9
        set asets [concat [lrange {0 1 2 3 4 5 6 7 8} 0 [expr {[dict get $PLAN asets] - 1}]] -1]
        foreach aset $asets {
            if {$budget <= 0} { break }
            set k 0
            # With no access held, met1 may cross other pins' li1 at no extra cost (each pin's
            # access is found after routing, on what is left).
            set pin [expr {$aset < 0 ? 0 : $vetrama::route::PIN_COST}]
            dict set vetrama::route::COST pin $pin
            # With nothing held, on a plan as narrow as the narrowest of all that no routing has
            # reached yet, the next net order too, its pins' accesses found after routing allowed
            # on the low track (LOWACCESS); kept (and counted) only if it reaches the plan, which
            # ends the search: a cell it does not prove keeps its layout (new_o21ai: its inner
            # node routed first keeps its via on its own contact, the output's met1 then crosses
            # the band beside it and two inputs reach met1 from the low track).
            set orders [net_orders $sym [expr {$aset > 0 ? 1 : [dict get $PLAN orders]}]]
            foreach order $orders {
                if {$budget <= 0} { break }
                set late [expr {$aset < 0 && $order ne [lindex $orders 0]}]
                if {$late && ($here <= $w + 1e-6 || $w > [lindex $all 0 0] + 1e-6)} { break }
                incr budget -1
                set vetrama::route::LOWACCESS $late
                set bad [catch {vetrama::route::route $sym $order $k $plan $xs $w $aset} g]
                set vetrama::route::LOWACCESS 0
                incr k
                if {$bad} { incr budget $late; continue }
                set r [evaluate $cellname $sym $g]
                if {$late && [lindex $r 3] > $w + 1e-6} { incr budget; continue }
                lset r 0 [expr {[lindex $r 0] + $PLAN_TIE}]
                lappend routed [list [lindex $r 0] [dict create result $r sym $sym order $order \
                    g $g access $vetrama::route::ACCESS adj $adj pin $pin lowtrack 1 lowaccess $late]]
                set here [expr {min($here, [lindex $r 3])}]
                if {$narrowest < 0 && [lindex $r 3] <= [lindex $all 0 0] + 1e-6} { set narrowest [llength $routed] }
            }
        }
        set best [expr {min($best, $here)}]
    }
    # None of the kept plans routed: the other plans as narrow are tried (plan_screen).
    set screened 0
    if {![llength $routed] && [llength $all]} {
        set routed [plan_screen $cellname $syms $all]
        set screened [llength $routed]
        foreach c $routed { set best [expr {min($best, [lindex [dict get [lindex $c 1] result] 3])}] }
    }
    dict set vetrama::route::COST pin $vetrama::route::PIN_COST
    set first [expr {[llength $all] ? [lindex $all 0 0] : 0}]
    puts [format "vetrama: plans    %5d ms: %d pad plans kept in %d ms (narrowest %.2f um without wires), %d routed of %d, best %.2f um" \
        [expr {[now_ms] - $t0}] [llength $all] [expr {$t1 - $t0}] $first [llength $routed] $tried [expr {$best < 1e9 ? $best : 0}]]
    return [list $routed [expr {$complete && [llength $all] && $best <= $first + 1e-6}] $all $screened \
        [slack_plans $slack $all]]
}

# slack_plans SLACK KEPT: returns up to SLACK (the variable) of the plans SLACK ({width rank sym
# plan xs right_um}, met by the search but not kept) as narrow as the narrowest of KEPT and not
# among them, the least content (right_um) first, as {width rank sym plan xs}.
proc vetrama::slack_plans {slack kept} {
    variable SLACK
    if {![llength $kept]} { return {} }
    set have [dict create]
    foreach e $kept { dict set have [list [lindex $e 1] [lindex $e 3]] 1 }
    set out {}
    foreach e [lsort -real -index 5 [lsort -integer -index 1 $slack]] {
        if {[llength $out] >= $SLACK} { break }
        set key [list [lindex $e 1] [lindex $e 3]]
        if {[lindex $e 0] > [lindex $kept 0 0] + 1e-6 || [dict exists $have $key]} { continue }
        dict set have $key 1
        lappend out [lrange $e 0 4]
    }
    return $out
}

# plan_screen CELL SYMS KEPT: returns the routings {cost routing} found among the pad plans of
# SYMS as narrow as the narrowest of KEPT (the plan search's, none of which routed) but not kept:
# up to SCREEN keep of them listed (each placement's plans in the order best_plans finds them),
# each routed with no pin access held (each pin's found after routing) and the first net order,
# the adjacency costs in turn, until SCREEN tries attempts are spent or SCREEN wins routings
# found. (mux2i_1: its eight kept plans, its narrowest, route with no order nor access; of the
# 48 as narrow, three do.)
proc vetrama::plan_screen {cellname syms kept} {
    variable SCREEN
    variable PLAN_TIE
    set least [lindex $kept 0 0]
    set tried [dict create]
    foreach e $kept { dict set tried [list [lindex $e 1] [lindex $e 3]] 1 }
    set steps [dict get $SCREEN steps]
    set cands {}
    set rank 0
    foreach sym $syms {
        if {[llength [dict get $sym islands]] && ![vetrama::place::has_split $sym]} {
            set ctx [vetrama::place::plan_context $sym]
            lassign [vetrama::place::best_plans ctx [dict get $SCREEN keep] [expr {$least + 1e-6}] steps] found done
            foreach f $found {
                lassign $f w xs plan
                if {$w > $least + 1e-6 || [dict exists $tried [list $rank $plan]]} { continue }
                lappend cands [list $w $rank $sym $plan $xs]
            }
        }
        incr rank
    }
    set routed {}
    set budget [dict get $SCREEN tries]
    dict set vetrama::route::COST pin 0
    foreach entry [lrange [lsort -real -index 0 [lsort -integer -index 1 $cands]] 0 [expr {[dict get $SCREEN keep] - 1}]] {
        lassign $entry w rank sym plan xs
        set order [lindex [net_orders $sym 1] 0]
        foreach adj $vetrama::route::ADJS {
            if {$budget <= 0 || [llength $routed] >= [dict get $SCREEN wins]} { break }
            incr budget -1
            dict set vetrama::route::COST adj $adj
            if {[catch {vetrama::route::route $sym $order 0 $plan $xs $w -1} g]} { continue }
            set r [evaluate $cellname $sym $g]
            lset r 0 [expr {[lindex $r 0] + $PLAN_TIE}]
            lappend routed [list [lindex $r 0] [dict create result $r sym $sym order $order \
                g $g access $vetrama::route::ACCESS adj $adj pin 0 lowtrack 1]]
        }
    }
    puts [format "vetrama: screen: %d plans as narrow as %.2f um, %d tries, %d routed" [llength $cands] $least \
        [expr {[dict get $SCREEN tries] - $budget}] [llength $routed]]
    return $routed
}

# narrowest_um ROUTED: returns the width (um) of the narrowest of the routings ROUTED ({cost routing}).
proc vetrama::narrowest_um {routed} {
    return [tcl::mathfunc::min {*}[lmap r $routed {lindex [dict get [lindex $r 1] result] 3}]]
}

# tier_may_win CACHEVAR SYM I WIDTH_UM: returns 1 unless every pad plan of placement SYM (the
# tiers' I-th) is wider than WIDTH_UM (plan_within, TIER_PLAN plan widths at most), so that no
# routing of it can be as narrow as WIDTH_UM; the answer (and the placement's plan context) is
# kept in the dict CACHEVAR by placement and width.
proc vetrama::tier_may_win {cachevar sym i width_um} {
    upvar 1 $cachevar cache
    variable TIER_PLAN
    set key $i,[format %.3f $width_um]
    if {![info exists cache] || ![dict exists $cache $key]} {
        if {![info exists cache] || ![dict exists $cache ctx,$i]} { dict set cache ctx,$i [vetrama::place::plan_context $sym] }
        set ctx [dict get $cache ctx,$i]
        set steps $TIER_PLAN
        dict set cache $key [vetrama::place::plan_within ctx $width_um steps]
        dict set cache ctx,$i $ctx
    }
    return [dict get $cache $key]
}

# synthesise SPICE CELL OUTDIR: builds CELL from its netlist SPICE into OUTDIR/{mag,gds,lef}; returns the cell width in um.
proc vetrama::synthesise {spice cellname outdir} {
    variable PLAN
    variable SHIFTED {}
    set t [now_ms]
    set cell [vetrama::netlist::check [vetrama::netlist::read $spice $cellname]]
    set t [stage netlist $t]
    set fingers [vetrama::fold::fold $cell]
    set t [stage fold $t]
    set syms [candidates $cell $fingers 24]
    set t [stage order+place $t]
    # Route the candidates in order until six have routed; keep the narrowest. The first tiers try
    # the pin access reserved before routing (2) and found after it (1), both checked on the
    # compacted cell; if nothing routes, the search widens (more placements, more net orders),
    # with the access found after routing first (it routes more often), and last without keeping
    # pins' met1 free.
    set err ""
    set vetrama::route::ACCESS 1
    set vetrama::route::LOWTRACK 1
    lassign [plan_search $cellname [plan_syms $cell $fingers $syms [dict get $PLAN placements]]] routed proven plans screened slack
    set vetrama::route::LOWTRACK 0
    foreach {ncand norders access last} {12 4 2 0 12 4 1 1 24 6 1 1 24 6 2 1 24 4 0 1} {
        # A proven plan routing ends the search (the tiers below route the same placements).
        # So does a routing of the plans screened where none of the kept ones routed (plan_screen):
        # of mux2i_1, mux2i_2 and mux2i_4 the tiers' routings lost to them all the same.
        if {$proven || $screened} { break }
        set t1 [now_ms]
        set vetrama::route::ACCESS $access
        set skipped 0
        set wins 0
        set i 0
        foreach sym [lrange $syms 0 [expr {$ncand - 1}]] {
            set k 0
            # Placements take the router's adjacency costs in turn (see ADJS in src/route/grid.tcl).
            set adjs $vetrama::route::ADJS
            dict set vetrama::route::COST adj [lindex $adjs [expr {$i % [llength $adjs]}]]
            incr i
            # A placement whose every pad plan is wider than a routing already found is not routed:
            # none of its routings could be as narrow (TIER_PLAN plan widths to rule it out).
            if {[llength $routed] && ![tier_may_win tiercache $sym $i [narrowest_um $routed]]} { incr skipped; continue }
            foreach order [net_orders $sym $norders] {
                if {[catch {vetrama::route::route $sym $order $k} g]} { set err $g; incr k; continue }
                incr k
                set r [evaluate $cellname $sym $g]
                lappend routed [list [lindex $r 0] [dict create result $r sym $sym order $order \
                    g $g access $access adj [dict get $vetrama::route::COST adj]]]
                incr wins
            }
            if {$wins >= 6} { break }
        }
        puts [format "vetrama: search   %5d ms: %d placements, %d net orders, access %d: %d routed%s" \
            [expr {[now_ms] - $t1}] $ncand $norders $access $wins \
            [expr {$skipped ? ", $skipped with every pad plan wider than a routing found not routed" : ""}]]
        if {$last && [llength $routed]} { break }
    }
    if {![llength $routed]} { vetrama::netlist::fail $cellname "routing failed: $err" }
    set t [stage route $t]
    lassign [repair_best $cellname $routed] chosen result
    lassign [pads_best $cellname $plans $chosen $result] chosen result
    lassign [variants_best $cellname $routed $chosen $result [lindex $plans 0 0]] chosen result
    # Then the plans as narrow that the search met but did not keep, those that leave the most
    # room for wires in the same sites (slack_plans), routed and repaired as in the pads phase.
    lassign [pads_best $cellname $slack $chosen $result] chosen result
    lassign [shifted_best $chosen $result] chosen result
    lassign $result cost shapes xs width blocked access
    puts [format "vetrama: bound: %.2f um without wires (the same placement and gate-contact pads)" [bound $chosen 1]]
    set t [stage repair $t]
    foreach p $blocked { puts "vetrama: warning: $cellname: pin $p has no li1 with free met1 above it" }
    set rects [vetrama::draw::cell $cell $shapes $xs $width $access]
    vetrama::write::views $cellname $outdir $rects
    set t [stage views $t]
    return $width
}
