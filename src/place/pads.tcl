# Pad plans: where every gate island's gate-contact pad stands, chosen for a placement as a whole.
#
# An island's pad may stand over any of its gate columns, the slots between them, or the slot
# beyond either end (over a neighbouring contact slot: the poly bridges to it in the band). A plan
# gives one column per island; no two pads share a column and no two islands' poly bars (from the
# pad to the island's far gate) share one. Every plan of a placement is enumerated (up to a count)
# and given the width its placement, contacts and pads alone take (compacted, no wire): the
# search routes the plans in order of that width. The width comes from the compactor's own rule
# distances, worked out once per pair of shape groups (the placement, each slot's contacts as
# they stand beside a pad or not, each island's pad at each column) and summed per plan, so a plan
# costs a longest-path pass, not a compaction.

namespace eval vetrama::place {}

# pad_options SYM: returns, per island of SYM, the columns its pad may take (ascending).
proc vetrama::place::pad_options {sym} {
    set islands [dict get $sym islands]
    set n [llength [dict get $sym cols]]
    set out {}
    set i 0
    foreach isl $islands {
        lassign $isl net cs
        set opts {}
        for {set c [expr {[lindex $cs 0] - 1}]} {$c <= [lindex $cs end] + 1} {incr c} {
            if {$c < 0 || $c >= $n} { continue }
            set owned [dict exists [lindex [dict get $sym cols] $c] pnet]
            set j 0
            foreach o $islands {
                if {$j != $i && $c >= [lindex $o 1 0] && $c <= [lindex $o 1 end]} { set owned 1 }
                incr j
            }
            if {!$owned} { lappend opts $c }
        }
        # A pad on a slot beside a diffusion break may also stand in the break ({column b}).
        foreach c $opts {
            if {[dict get [lindex [dict get $sym cols] $c] kind] eq "slot" && [vetrama::route::break_side [dict get $sym cols] $c] != 0} {
                lappend opts [list $c b]
            }
        }
        lappend out $opts
        incr i
    }
    return $out
}

# pad_col P: returns the column of pad P of a plan (a column, or {column b} for one standing in
# the diffusion break beside its slot).
proc vetrama::place::pad_col {p} { return [lindex $p 0] }

# pad_slots COLS PADS: returns the columns whose contacts pads PADS (a plan's) shorten: each pad's,
# and for a pad in a diffusion break the break's other half.
proc vetrama::place::pad_slots {cols pads} {
    set out {}
    foreach p $pads {
        lappend out [pad_col $p]
        if {[lindex $p 1] eq "b"} { lappend out [expr {[pad_col $p] + [vetrama::route::break_side $cols [pad_col $p]]}] }
    }
    return $out
}

# pad_fits ISLANDS PLAN I PI: returns 1 if island I's pad at column PI clashes (pads_clash) with none
# of the pads of the partial plan PLAN (islands 0, 1, ... in order).
proc vetrama::place::pad_fits {islands plan i pi} {
    set j 0
    foreach pj $plan {
        if {[pads_clash $islands $i $pi $j $pj]} { return 0 }
        incr j
    }
    return 1
}

# pads_clash ISLANDS I PI J PJ: returns 1 if island I's pad at column PI and island J's at PJ cannot
# stand together: on one column, or their poly bars (pad to far gate) sharing a column; two islands
# of split columns (their straps at two heights) share columns, and only clash on one column or
# where a pad stands in the other's span.
proc vetrama::place::pads_clash {islands i pi j pj} {
    set pi [pad_col $pi]; set pj [pad_col $pj]
    if {$pi == $pj} { return 1 }
    set a [lindex $islands $i]; set b [lindex $islands $j]
    if {[island_split $a] && [island_split $b]} {
        return [expr {($pi >= [lindex $b 1 0] && $pi <= [lindex $b 1 end]) || ($pj >= [lindex $a 1 0] && $pj <= [lindex $a 1 end])}]
    }
    lassign [bar_span $a $pi] lo hi
    lassign [bar_span $b $pj] plo phi
    return [expr {$lo <= $phi && $plo <= $hi}]
}

# bar_span ISLAND COL: returns {lo hi}, the columns the island's poly bar covers with its pad at COL.
proc vetrama::place::bar_span {island col} {
    set col [pad_col $col]
    set cs [lindex $island 1]
    return [list [expr {min($col, [lindex $cs 0])}] [expr {max($col, [lindex $cs end])}]]
}

# pad_plans SYM LIMIT: returns up to LIMIT pad plans of SYM (each a list: the pad column of every
# island in turn), all of them if there are no more: depth first over the islands, each pad on a
# column of its own, no two poly bars sharing a column.
proc vetrama::place::pad_plans {sym limit} {
    set islands [dict get $sym islands]
    set opts [pad_options $sym]
    set out {}
    set stack [list {}]
    while {[llength $stack] && [llength $out] < $limit} {
        set plan [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        set i [llength $plan]
        if {$i == [llength $islands]} { lappend out $plan; continue }
        set isl [lindex $islands $i]
        set next {}
        foreach c [lindex $opts $i] {
            if {[pad_fits $islands $plan $i $c]} { lappend next [concat $plan [list $c]] }
        }
        # Depth first, the lowest column first.
        foreach p [lreverse $next] { lappend stack $p }
    }
    return $out
}

# plan_grid SYM PLAN: returns an unrouted grid of SYM with the pads of PLAN placed.
proc vetrama::place::plan_grid {sym plan} {
    set g [vetrama::route::new_grid $sym]
    set i 0
    foreach isl [dict get $sym islands] {
        set g [vetrama::route::set_pad $g $i $isl [lindex $plan $i]]
        incr i
    }
    return $g
}

# pad_groups SYM: returns the shape groups of SYM's plans, a dict: base (diffusion, gates and the
# contacts of slots no pad may take), K,C,F (the contacts of slot C, F 1 beside a pad there, else
# 0) and P,I,C (island I's pad at column C: pad, contact, li, bar and its band node's li1).
proc vetrama::place::pad_groups {sym} {
    set opts [pad_options $sym]
    set padable {}
    foreach o $opts { lappend padable {*}[pad_slots [dict get $sym cols] $o] }
    set padable [lsort -integer -unique $padable]
    set slots {}
    set c 0
    foreach col [dict get $sym cols] {
        if {[dict get $col kind] eq "slot" && $c in $padable} { lappend slots $c }
        incr c
    }
    set free [concat [vetrama::route::diff_shapes $sym n {}] [vetrama::route::diff_shapes $sym p {}]]
    set padded [concat [vetrama::route::diff_shapes $sym n $slots] [vetrama::route::diff_shapes $sym p $slots]]
    set g0 [vetrama::route::new_grid $sym]
    set groups [dict create base [vetrama::route::gate_shapes $sym $g0]]
    foreach s $slots { dict set groups K,$s,0 {}; dict set groups K,$s,1 {} }
    foreach a $free b $padded {
        set c [lindex $a 3]
        if {$a eq $b} { dict lappend groups base $a; continue }
        dict lappend groups K,$c,0 $a
        dict lappend groups K,$c,1 $b
    }
    set lh [expr {[vetrama::tpl::get li_w_um] / 2.0}]
    set b0 [vetrama::tpl::get bandli_y0_um]; set b1 [vetrama::tpl::get bandli_y1_um]
    set ngate [llength [dict get $groups base]]
    set i 0
    foreach isl [dict get $sym islands] o $opts {
        foreach c $o {
            set g [vetrama::route::set_pad $g0 $i $isl $c]
            # The island's own pad alone: gate_shapes lists the columns' poly first, then the pads.
            dict set g pads [dict create $i [pad_col $c]]
            set pad [lrange [vetrama::route::gate_shapes $sym $g] [llength [vetrama::route::gate_shapes $sym $g0]] end]
            lappend pad [list li locali [lindex $isl 0] [pad_col $c] -$lh [pad_col $c] $lh $b0 $b1]
            dict set groups P,$i,$c $pad
        }
        incr i
    }
    return $groups
}

# cross_lows A B CTX: returns the lower bounds {to from gap} that the rule distances between the
# shapes of A and those of B (or between those of A alone if B is "self") put on column centres,
# as solve does, the largest for each pair of columns; CTX holds the shapes that may join two
# pieces of one net.
proc vetrama::place::cross_lows {a b ctx} {
    set tab [spacing_table]
    set self [expr {$b eq "self"}]
    if {$self} { set b $a }
    # The spans {left right y0 y1} of each net's shapes of each class in CTX (bridged pieces).
    foreach sh $ctx {
        lassign $sh cs ts ns sl sdl sr sdr sy0 sy1
        lappend span($ns,$cs) [list $sl $sr $sy0 $sy1]
    }
    set out {}
    set na [llength $a]; set nb [llength $b]
    # The rule distance of every pair of classes that interact, per class of A.
    foreach ca [lsort -unique [lmap sh $a {lindex $sh 0}]] {
        set sd [dict create]
        dict for {k v} $tab { lassign [split $k ,] x y; if {$x eq $ca} { dict set sd $y $v } }
        set sfor($ca) $sd
    }
    for {set i 0} {$i < $na} {incr i} {
        set sa [lindex $a $i]
        lassign $sa ca ta na_ al adl ar adr ay0 ay1
        set sd $sfor($ca)
        for {set j [expr {$self ? $i + 1 : 0}]} {$j < $nb} {incr j} {
            set sb [lindex $b $j]
            if {![dict exists $sd [lindex $sb 0]]} { continue }
            lassign $sb cb tb nb_ bl bdl br bdr by0 by1
            set s [dict get $sd $cb]
            set ygap [expr {$by0 - $ay1}]; set g2 [expr {$ay0 - $by1}]
            if {$g2 > $ygap} { set ygap $g2 }
            if {$ygap >= $s - 1e-9} { continue }
            if {$ar < $bl} {
                set from $ar; set to $bl; set gap [expr {$s + $adr - $bdl}]; set l $sa; set r $sb
            } elseif {$br < $al} {
                set from $br; set to $al; set gap [expr {$s + $bdr - $adl}]; set l $sb; set r $sa
            } else { continue }
            if {$na_ eq $nb_ && ($ta eq "none" || $tb eq "none")} { continue }
            if {$na_ ne "" && $na_ eq $nb_ && $ca eq $cb && $ygap < 0} {
                set yb0 [expr {max($ay0, $by0) + 1e-9}]; set yb1 [expr {min($ay1, $by1) - 1e-9}]
                set lr [lindex $l 5]; set rl [lindex $r 3]
                set hit 0
                foreach sp $span($na_,$ca) {
                    lassign $sp sl sr sy0 sy1
                    if {$sl <= $lr && $sr >= $rl && $sy0 <= $yb0 && $sy1 >= $yb1} { set hit 1; break }
                }
                if {$hit} { continue }
            }
            if {![info exists most($to,$from)] || $gap > $most($to,$from)} { set most($to,$from) $gap }
        }
    }
    # Only the largest gap between two columns counts.
    set out {}
    foreach k [lsort [array names most]] { lassign [split $k ,] to from; lappend out [list $to $from $most($k)] }
    return $out
}

# edges SHAPES NCOLS: returns {lefts rights}: per column, the smallest centre x the shapes' distance
# from the left edge allows, and how far right of the centre they reach with their edge distance.
proc vetrama::place::edges {shapes ncols} {
    set l [lrepeat $ncols 0.0]; set r [lrepeat $ncols 0.0]
    foreach s $shapes {
        lassign $s cls type net cl dl cr dr
        set e [edge_um $cls]
        if {$e - $dl > [lindex $l $cl]} { lset l $cl [expr {$e - $dl}] }
        if {$dr + $e > [lindex $r $cr]} { lset r $cr [expr {$dr + $e}] }
    }
    return [list $l $r]
}

# plan_context SYM: returns what plan_width needs of SYM, worked out once: its groups, their edges
# and a cache of the bounds between pairs of groups.
proc vetrama::place::plan_context {sym} {
    set groups [pad_groups $sym]
    set n [llength [dict get $sym cols]]
    set ed [dict create]
    dict for {k shapes} $groups { dict set ed $k [edges $shapes $n] }
    return [dict create sym $sym groups $groups edges $ed pairs [dict create] ncols $n \
        opts [pad_options $sym] kkeys [dict keys $groups K,*]]
}

# plan_width CTXVAR PLAN: returns {width xs right_um}: the width (um, whole sites) of the placement in the
# plan context named CTXVAR (from plan_context; its cache grows) with the pads of PLAN and no
# wire, its column centres (um, from the left edge, not centred in the sites) and its right edge
# before rounding to sites (um, with the edge distance). PLAN may give
# the first islands only: the width is then a lower bound of every plan that begins so (the
# contacts of a slot a later pad may take count as beside a pad: shortened, they push less).
proc vetrama::place::plan_width {ctxvar plan} {
    upvar 1 $ctxvar ctx
    set groups [dict get $ctx groups]
    set n [dict get $ctx ncols]
    set later {}
    if {[llength $plan] < [llength [dict get $ctx opts]]} {
        foreach o [lrange [dict get $ctx opts] [llength $plan] end] { lappend later {*}[lmap p $o {pad_col $p}] }
    }
    set pcs [pad_slots [dict get [dict get $ctx sym] cols] $plan]
    set keys [list base]
    foreach k [dict get $ctx kkeys] {
        lassign [split $k ,] - c f
        if {($c in $pcs || $c in $later) == $f} { lappend keys $k }
    }
    set i 0
    foreach c $plan { lappend keys P,$i,$c; incr i }
    set nk [llength $keys]
    for {set a 0} {$a < $nk} {incr a} {
        set ka [lindex $keys $a]
        for {set b $a} {$b < $nk} {incr b} {
            set kb [lindex $keys $b]
            # Kept as {to {from gap} ...}.
            if {![dict exists $ctx pairs $ka|$kb]} {
                set tfg {}
                foreach k [pair_lows $groups $ka $kb] { lappend tfg [lindex $k 0] [lrange $k 1 2] }
                dict set ctx pairs $ka|$kb $tfg
            }
            foreach {to fg} [dict get $ctx pairs $ka|$kb] { lappend into($to) $fg }
        }
    }
    set lefts [lrepeat $n 0.0]; set rights [lrepeat $n 0.0]
    foreach k $keys {
        lassign [dict get $ctx edges $k] l r
        set lefts [lmap a $lefts b $l {expr {$b > $a ? $b : $a}}]
        set rights [lmap a $rights b $r {expr {$b > $a ? $b : $a}}]
    }
    set g [vetrama::tpl::get grid_um]
    set xs {}
    set right 0.0
    for {set c 0} {$c < $n} {incr c} {
        set x [lindex $lefts $c]
        if {$c > 0 && [lindex $xs end] > $x} { set x [lindex $xs end] }
        if {[info exists into($c)]} {
            foreach fg $into($c) {
                set y [expr {[lindex $xs [lindex $fg 0]] + [lindex $fg 1]}]
                if {$y > $x} { set x $y }
            }
        }
        set x [expr {round($x / $g) * $g}]
        lappend xs $x
        set xr [expr {$x + [lindex $rights $c]}]
        if {$xr > $right} { set right $xr }
    }
    set site [vetrama::tpl::get site_w_um]
    return [list [expr {int(ceil($right / $site - 1e-6)) * $site}] $xs $right]
}

# pair_lows GROUPS KA KB: returns the column bounds (cross_lows) between shape groups KA and KB of
# GROUPS (those within KA if KA is KB).
proc vetrama::place::pair_lows {groups ka kb} {
    set base [dict get $groups base]
    set A [dict get $groups $ka]
    if {$ka eq $kb} { return [cross_lows $A self [concat $base $A]] }
    set B [dict get $groups $kb]
    return [cross_lows $A $B [concat $base $A $B]]
}

# plan_pad_cost CTXVAR PLAN: returns what the pads of PLAN are likely to cost the routing of the
# placement in the plan context CTXVAR: the sum of each pad's estimate (pad_cost_near, worked out
# once per column: the contacts' wires and through-straps it pushes away or blocks), the
# tie-break of plans as narrow.
proc vetrama::place::plan_pad_cost {ctxvar plan} {
    upvar 1 $ctxvar ctx
    set k 0
    foreach c [lmap p $plan {pad_col $p}] {
        if {![dict exists $ctx padcost $c]} {
            if {![dict exists $ctx grid0]} { dict set ctx grid0 [vetrama::route::new_grid [dict get $ctx sym]] }
            dict set ctx padcost $c [vetrama::route::pad_cost_near [dict get $ctx grid0] $c]
        }
        incr k [dict get $ctx padcost $c]
    }
    return $k
}

# best_plans CTXVAR KEEP BOUND STEPSVAR ?SLACK?: returns {plans complete slack}: up to KEEP pad plans of the placement in
# the plan context CTXVAR, as {width xs plan}, narrowest first, of those as narrow the ones whose
# pads block least first (plan_pad_cost), then in the order found, none wider than BOUND, and 1 if
# the search ran to its end (else the plans are the best it reached): a depth-first branch and
# bound over the islands (each island's pad columns in turn), a partial plan dropped as soon as
# its width (a lower bound, plan_width) passes BOUND or the widest of KEEP plans found, a complete
# plan as wide as the widest kept kept only if its pads block less. Each width worked out takes
# one from the count in STEPSVAR; none left ends it. SLACK: up to SLACK more complete plans the
# search met that are as narrow as the narrowest kept but not kept, as {width xs plan right_um},
# the least content first (right_um: their right edge before rounding to sites; the most room
# left for wires in the same sites), of those as narrow the ones whose pads block least first.
proc vetrama::place::best_plans {ctxvar keep bound stepsvar {slack 0}} {
    upvar 1 $ctxvar ctx $stepsvar steps
    set islands [dict get [dict get $ctx sym] islands]
    set opts [dict get $ctx opts]
    set found {}; set met {}
    set stack [list {}]
    while {[llength $stack] && $steps > 0} {
        set plan [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        set i [llength $plan]
        set limit [expr {[llength $found] >= $keep ? [lindex $found end 0] : $bound}]
        set kids {}
        foreach c [lindex $opts $i] {
            if {![pad_fits $islands $plan $i $c]} { continue }
            set p2 [concat $plan [list $c]]
            lassign [plan_width ctx $p2] w xs right
            incr steps -1
            if {$w > $limit + 1e-6} { continue }
            if {[llength $p2] == [llength $islands]} {
                if {$slack} { lappend met [list $w $xs $p2 $right [plan_pad_cost ctx $p2]] }
                lappend found [list $w $xs $p2 [plan_pad_cost ctx $p2]]
                set found [lrange [lsort -real -index 0 [lsort -integer -index 3 $found]] 0 [expr {$keep - 1}]]
                set limit [expr {[llength $found] >= $keep ? [lindex $found end 0] : $bound}]
            } else {
                lappend kids [list $w $p2]
            }
        }
        # Depth first, the narrowest partial plan next.
        foreach k [lreverse [lsort -real -index 0 $kids]] { lappend stack [lindex $k 1] }
    }
    set more {}
    if {$slack && [llength $found]} {
        set kept [lmap f $found {lindex $f 2}]
        foreach m [lsort -real -index 3 [lsort -integer -index 4 $met]] {
            if {[llength $more] >= $slack} { break }
            if {[lindex $m 0] > [lindex $found 0 0] + 1e-6 || [lindex $m 2] in $kept} { continue }
            lappend more [lrange $m 0 3]
        }
    }
    return [list $found [expr {![llength $stack]}] $more]
}

# plan_within CTXVAR WIDTH_UM STEPSVAR: returns 1 if the placement in the plan context CTXVAR has a
# pad plan no wider than WIDTH_UM or none can be ruled out before the count in STEPSVAR (plan
# widths worked out) is spent, 0 if every plan is wider: best_plans' search with WIDTH_UM as its
# bound.
proc vetrama::place::plan_within {ctxvar width_um stepsvar} {
    upvar 1 $ctxvar ctx $stepsvar steps
    if {![llength [dict get [dict get $ctx sym] islands]]} { return [expr {[lindex [plan_width ctx {}] 0] <= $width_um + 1e-6}] }
    lassign [best_plans ctx 1 $width_um steps] found done
    return [expr {[llength $found] || !$done}]
}
