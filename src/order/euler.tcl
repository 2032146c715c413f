# Euler trails through one diffusion row.
#
# The row graph has the diffusion nets as vertices and the fingers of one
# device type as edges. A cover of its edges by the fewest trails gives the
# fewest diffusion breaks; each trail is a list net f net f ... net, where f is
# a finger id. Covers are drawn at random (seeded, so builds repeat) from the
# Euler circuits of the graph completed by a virtual vertex.

namespace eval vetrama::order {
    variable seed 1
    variable JOIN 1
    # How many covers joined where like gates meet (alike_joins) net_split_covers adds.
    variable ALIKE 8
}

# rand_int N: returns a pseudo-random integer in [0, N) from the module's seeded LCG.
proc vetrama::order::rand_int {n} {
    variable seed
    set seed [expr {($seed * 1103515245 + 12345) % 2147483648}]
    return [expr {($seed >> 8) % $n}]
}

# set_seed TEXT: seeds the generator from TEXT (the cell name); returns the seed.
proc vetrama::order::set_seed {text} {
    variable seed
    set seed 7
    foreach c [split $text ""] { set seed [expr {($seed * 31 + [scan $c %c]) % 2147483648}] }
    return $seed
}

# shuffle LIST: returns LIST in a pseudo-random order.
proc vetrama::order::shuffle {list} {
    for {set i [expr {[llength $list] - 1}]} {$i > 0} {incr i -1} {
        set j [rand_int [expr {$i + 1}]]
        set t [lindex $list $i]; lset list $i [lindex $list $j]; lset list $j $t
    }
    return $list
}

# components ADJ: returns the connected components (lists of vertices) of adjacency dict ADJ (v -> {edge other ...}).
proc vetrama::order::components {adj} {
    set seen [dict create]; set comps {}
    foreach v [lsort [dict keys $adj]] {
        if {[dict exists $seen $v]} { continue }
        set comp {}; set stack [list $v]; dict set seen $v 1
        while {[llength $stack]} {
            set u [lindex $stack end]; set stack [lrange $stack 0 end-1]
            lappend comp $u
            foreach {e w} [dict get $adj $u] {
                if {![dict exists $seen $w]} { dict set seen $w 1; lappend stack $w }
            }
        }
        lappend comps $comp
    }
    return $comps
}

# random_cover FINGERS RAILS ?INNER?: returns one minimal trail cover of the fingers' row graph;
# trails prefer to start and end on RAILS, or with INNER 1 the trail of a component whose nets all
# have even degree starts and ends on one of its other nets (a net contacted at both ends and
# inside: nand2_2's n1 B VGND B n1 A Y A n1).
proc vetrama::order::random_cover {fingers rails {inner 0}} {
    set adj [dict create]
    foreach f $fingers {
        set id [dict get $f id]; set a [dict get $f s]; set b [dict get $f d]
        dict lappend adj $a $id $b
        dict lappend adj $b $id $a
    }
    # Virtual vertex '*' joined to every odd vertex, and twice to one vertex of each even component.
    set vedges {}
    set k 0
    foreach comp [components $adj] {
        set odd {}
        foreach v $comp { if {[llength [dict get $adj $v]] / 2 % 2} { lappend odd $v } }
        if {[llength $odd] == 0} {
            set pick {}
            foreach v $comp { if {($v in $rails) != $inner} { lappend pick $v } }
            if {![llength $pick]} { set pick $comp }
            set v [lindex $pick [rand_int [llength $pick]]]
            set odd [list $v $v]
        }
        foreach v $odd {
            set e v[incr k]
            dict lappend adj $v $e *
            dict lappend adj * $e $v
        }
    }
    # Hierholzer from '*', choosing edges at random.
    foreach v [dict keys $adj] {
        set pairs {}
        foreach {e w} [dict get $adj $v] { lappend pairs [list $e $w] }
        dict set adj $v [shuffle $pairs]
    }
    set used [dict create]
    set stack [list [list * ""]]
    set circuit {}
    while {[llength $stack]} {
        lassign [lindex $stack end] v via
        set moved 0
        set lst [dict get $adj $v]
        while {[llength $lst]} {
            lassign [lindex $lst 0] e w
            set lst [lrange $lst 1 end]
            if {[dict exists $used $e]} { continue }
            dict set used $e 1
            dict set adj $v $lst
            lappend stack [list $w $e]
            set moved 1
            break
        }
        if {!$moved} {
            dict set adj $v {}
            lappend circuit [list $v $via]
            set stack [lrange $stack 0 end-1]
        }
    }
    # circuit is a list of {vertex edge-used-to-arrive}; cut it at '*'.
    set trails {}; set cur {}
    foreach step $circuit {
        lassign $step v via
        if {$v eq "*"} {
            if {[llength $cur]} { lappend trails $cur }
            set cur {}
            continue
        }
        if {[llength $cur] == 0} {
            lappend cur $v
        } else {
            lappend cur $prev_edge $v
        }
        set prev_edge $via
        if {[string match v* $via]} { set prev_edge "" }
    }
    if {[llength $cur]} { lappend trails $cur }
    return [orient_trails $trails $rails]
}

# orient_trails TRAILS RAILS: returns TRAILS shuffled, each reversed at random; trails that meet
# on the same net are joined (they share that contact, no diffusion break).
proc vetrama::order::orient_trails {trails rails} {
    set out {}
    foreach t [shuffle $trails] {
        if {[rand_int 2]} { set t [lreverse $t] }
        if {$::vetrama::order::JOIN && [llength $out] && [lindex $out end end] eq [lindex $t 0]} {
            lset out end [concat [lindex $out end] [lrange $t 1 end]]
        } else {
            lappend out $t
        }
    }
    return $out
}

# split_at_rail COVER RAILS: returns COVER with one trail cut at an inner rail contact (one more
# trail: a diffusion break that lets another trail sit between the halves), or COVER if none can be cut.
proc vetrama::order::split_at_rail {cover rails} {
    set cuts {}
    set ti 0
    foreach t $cover {
        for {set i 2} {$i < [llength $t] - 1} {incr i 2} {
            if {[lindex $t $i] in $rails} { lappend cuts [list $ti $i] }
        }
        incr ti
    }
    if {![llength $cuts]} { return $cover }
    lassign [lindex $cuts [rand_int [llength $cuts]]] ti i
    set t [lindex $cover $ti]
    set parts [list [lrange $t 0 $i] [lrange $t $i end]]
    return [orient_trails [concat [lreplace $cover $ti $ti] $parts] $rails]
}

# inner_covers FINGERS RAILS COUNT: returns up to COUNT distinct minimal trail covers of FINGERS
# whose even components' trails start and end on a net other than a rail (random_cover INNER), none
# if the row graph has no such component; the generator's state is kept as it was, so that every
# other cover drawn stays the same.
proc vetrama::order::inner_covers {fingers rails count} {
    variable seed
    set adj [dict create]
    foreach f $fingers {
        set id [dict get $f id]; set a [dict get $f s]; set b [dict get $f d]
        dict lappend adj $a $id $b
        dict lappend adj $b $id $a
    }
    set even 0
    foreach comp [components $adj] {
        set odd 0; set innerv 0
        foreach v $comp {
            if {[llength [dict get $adj $v]] / 2 % 2} { set odd 1 }
            if {$v ni $rails} { set innerv 1 }
        }
        if {!$odd && $innerv} { set even 1 }
    }
    if {!$even} { return {} }
    set saved $seed
    set seen [dict create]; set out {}
    for {set i 0} {$i < $count * 4 && [llength $out] < $count} {incr i} {
        set c [random_cover $fingers $rails 1]
        set key [join $c |]
        if {[dict exists $seen $key]} { continue }
        dict set seen $key 1
        lappend out $c
    }
    set seed $saved
    return $out
}

# covers FINGERS RAILS COUNT: returns up to COUNT distinct minimal trail covers of FINGERS.
proc vetrama::order::covers {fingers rails count} {
    if {![llength $fingers]} { return [list {}] }
    set seen [dict create]; set out {}
    for {set i 0} {$i < $count * 4 && [llength $out] < $count} {incr i} {
        set c [random_cover $fingers $rails]
        if {$i % 3 == 2} { set c [split_at_rail $c $rails] }
        set key [join $c |]
        if {[dict exists $seen $key]} { continue }
        dict set seen $key 1
        lappend out $c
    }
    return $out
}

# net_pieces COVER NET: returns the pieces of COVER's trails cut wherever a trail passes NET
# inside it (each piece a trail net f net ... net).
proc vetrama::order::net_pieces {cover net} {
    set parts {}
    foreach t $cover {
        set cur [list [lindex $t 0]]
        for {set i 1} {$i < [llength $t]} {incr i 2} {
            lappend cur [lindex $t $i] [lindex $t [expr {$i + 1}]]
            if {[lindex $t [expr {$i + 1}]] eq $net && $i + 1 < [llength $t] - 1} {
                lappend parts $cur
                set cur [list $net]
            }
        }
        lappend parts $cur
    }
    return $parts
}

# rejoins PIECES NET: returns the covers made of PIECES (at most four) with some of them joined
# two by two end to end at NET (every way of pairing them, none joined included), each trail
# in the direction its piece had or reversed so that the two meet at NET.
proc vetrama::order::rejoins {pieces net} {
    set n [llength $pieces]
    if {$n > 4} { return [list $pieces] }
    set out [list $pieces]
    for {set a 0} {$a < $n} {incr a} {
        for {set b 0} {$b < $n} {incr b} {
            if {$a == $b} { continue }
            set pa [lindex $pieces $a]; set pb [lindex $pieces $b]
            # A piece ending at NET followed by one starting at NET (either may be reversed).
            if {[lindex $pa end] ne $net} { set pa [lreverse $pa] }
            if {[lindex $pb 0] ne $net} { set pb [lreverse $pb] }
            if {[lindex $pa end] ne $net || [lindex $pb 0] ne $net} { continue }
            set rest {}
            for {set k 0} {$k < $n} {incr k} { if {$k != $a && $k != $b} { lappend rest [lindex $pieces $k] } }
            set joined [concat $pa [lrange $pb 1 end]]
            foreach more [rejoins $rest $net] { lappend out [concat [list $joined] $more] }
        }
    }
    return $out
}

# alike_joins PIECES NET GATE: returns the trails of PIECES (a cover cut at NET, net_pieces) joined
# again at NET wherever the gates on both sides of the NET contact are of one net (GATE: finger
# id -> gate net): the pieces grouped by the gate nets beside their ends at NET, each group one
# trail (a piece ending at NET, every piece with both ends at NET, a piece starting at NET; a
# group of more pieces with one end there makes more trails). Parallel stacks sharing their inner
# node then stand with their like gates side by side, as hd's einvp_4 (its four enables in one
# run, its four data devices in another), and one island serves each run.
proc vetrama::order::alike_joins {pieces net gate} {
    set groups [dict create]
    foreach pc $pieces {
        set keys {}
        if {[lindex $pc 0] eq $net} { lappend keys [dict get $gate [lindex $pc 1]] }
        if {[lindex $pc end] eq $net} { lappend keys [dict get $gate [lindex $pc end-1]] }
        dict lappend groups [lsort -unique $keys] $pc
    }
    set out {}
    dict for {key grp} $groups {
        if {$key eq ""} { lappend out {*}$grp; continue }
        # Pieces with one end at NET, turned to end there; pieces with both ends there.
        set ones {}; set mids {}
        foreach pc $grp {
            if {[lindex $pc 0] eq $net && [lindex $pc end] eq $net} { lappend mids $pc; continue }
            lappend ones [expr {[lindex $pc end] eq $net ? $pc : [lreverse $pc]}]
        }
        set chain [expr {[llength $ones] ? [lindex $ones 0] : [lindex $mids 0]}]
        foreach pc [expr {[llength $ones] ? $mids : [lrange $mids 1 end]}] { set chain [concat $chain [lrange $pc 1 end]] }
        if {[llength $ones] > 1} { set chain [concat $chain [lrange [lreverse [lindex $ones 1]] 1 end]] }
        lappend out $chain
        foreach {a b} [lrange $ones 2 end] {
            lappend out [expr {$b eq "" ? $a : [concat $a [lrange [lreverse $b] 1 end]]}]
        }
    }
    return $out
}

# orientations TRAILS: returns TRAILS (at most three) in every order, each trail either way round
# (the identity alone for more).
proc vetrama::order::orientations {trails} {
    set n [llength $trails]
    if {$n > 3} { return [list $trails] }
    set out {}
    foreach perm [permutations $n] {
        for {set flip 0} {$flip < (1 << $n)} {incr flip} {
            set t {}
            set k 0
            foreach i $perm {
                set tr [lindex $trails $i]
                lappend t [expr {$flip >> $k & 1 ? [lreverse $tr] : $tr}]
                incr k
            }
            lappend out $t
        }
    }
    return $out
}

# net_split_covers FINGERS RAILS COUNT: returns up to COUNT distinct covers of FINGERS cut at an
# inner net that a trail passes inside it, their pieces joined again in every way at that net and
# ordered every way (up to three trails: which trail meets the diffusion break beside the next
# decides where a pad may stand in the break), for the placements with split columns: the enable
# gates of parallel tri-state stacks sharing their inner node come out beside one another, as hd's
# einvp_2 has them; then up to ALIKE more, the same covers' pieces joined where like gates meet at
# the net (alike_joins: four stacks' enables in one run, as hd's einvp_4), in every order and
# either way round. The generator's state is kept as it was, so that every other cover drawn stays
# the same.
proc vetrama::order::net_split_covers {fingers rails count} {
    variable seed
    variable ALIKE
    if {![llength $fingers]} { return {} }
    set saved $seed
    # Covers that differ only in which of identical fingers stands where are one.
    set same [dict create]
    foreach f $fingers { dict set same [dict get $f id] [dict get $f g]/[dict get $f w] }
    set seen [dict create]; set out {}
    for {set i 0} {$i < 8 && [llength $out] < $count} {incr i} {
        set c [random_cover $fingers $rails]
        set nets {}
        foreach t $c { for {set k 2} {$k < [llength $t] - 1} {incr k 2} { if {[lindex $t $k] ni $rails} { lappend nets [lindex $t $k] } } }
        foreach net [lsort -unique $nets] {
            foreach s [rejoins [net_pieces $c $net] $net] {
                foreach perm [permutations [llength $s]] {
                    set t [lmap k $perm {lindex $s $k}]
                    set key [lmap tr $t {lmap x $tr {expr {[dict exists $same $x] ? [dict get $same $x] : $x}}}]
                    if {[dict exists $seen $key]} { continue }
                    dict set seen $key 1
                    lappend out $t
                }
            }
        }
    }
    set out [lrange $out 0 [expr {$count - 1}]]
    # Then, beyond COUNT, the same covers' pieces joined where like gates meet at the net
    # (alike_joins), in every order and either way round: the covers above join at most two
    # pieces, and a net inside more than three stacks is cut into more than four.
    set gate [dict create]
    foreach f $fingers { dict set gate [dict get $f id] [dict get $f g] }
    set seed $saved
    set alike {}
    for {set i 0} {$i < 8 && [llength $alike] < $ALIKE} {incr i} {
        set c [random_cover $fingers $rails]
        set nets {}
        foreach t $c { for {set k 2} {$k < [llength $t] - 1} {incr k 2} { if {[lindex $t $k] ni $rails} { lappend nets [lindex $t $k] } } }
        foreach net [lsort -unique $nets] {
            foreach t [orientations [alike_joins [net_pieces $c $net] $net $gate]] {
                set key [lmap tr $t {lmap x $tr {expr {[dict exists $same $x] ? [dict get $same $x] : $x}}}]
                if {[dict exists $seen $key]} { continue }
                dict set seen $key 1
                lappend alike $t
            }
        }
    }
    set seed $saved
    return [concat $out [lrange $alike 0 [expr {$ALIKE - 1}]]]
}

# permutations N: returns the orders of 0..N-1 (N <= 3; the identity alone for more).
proc vetrama::order::permutations {n} {
    switch -- $n {
        2 { return {{0 1} {1 0}} }
        3 { return {{0 1 2} {0 2 1} {1 0 2} {1 2 0} {2 0 1} {2 1 0}} }
        default { set id {}; for {set k 0} {$k < $n} {incr k} { lappend id $k }; return [list $id] }
    }
}
