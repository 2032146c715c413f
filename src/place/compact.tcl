# One-dimensional compaction: the x position of every symbolic column, the
# smallest that keeps every pair of shapes at its rule distance.

namespace eval vetrama::place {
    # How many shape lists pairs_of keeps with their pairs.
    variable PAIRS_KEEP 4
}

# spacing_um A B: returns the minimum x gap (um) between rule classes A and B, or "" if they do not interact.
proc vetrama::place::spacing_um {a b} {
    set t [lsort [list $a $b]]
    set tab {
        {diff diff} diff_space_um  {poly poly} poly_space_um  {diff poly} poly_diff_um  {diffx poly} poly_diff_um
        {licon poly} licon_gate_um {licon licon} licon_space_um {licon pclicon} licon_space_um
        {pclicon pclicon} licon_space_um {diff pclicon} pc_ndiff_um
        {li li} li_space_um {mcon mcon} mcon_space_um {m1 m1} m1_space_um
    }
    if {[dict exists $tab $t]} { return [vetrama::tpl::get [dict get $tab $t]] }
    return ""
}

# edge_um CLS: returns how far a shape of class CLS stays from the cell's left and right edges
# (worked out once per class, by edge_of).
proc vetrama::place::edge_um {cls} {
    variable EDGE
    if {[info exists EDGE($cls)]} { return $EDGE($cls) }
    return [set EDGE($cls) [edge_of $cls]]
}

# edge_of CLS: returns edge_um of class CLS, from the template.
proc vetrama::place::edge_of {cls} {
    switch -- $cls {
        diff { return [vetrama::tpl::get diff_edge_x_um] }
        poly { return [expr {[vetrama::tpl::get poly_space_um] / 2.0}] }
        li   { return [expr {[vetrama::tpl::get li_space_um] / 2.0}] }
        m1   { return [expr {[vetrama::tpl::get m1_space_um] / 2.0}] }
        mcon { return [expr {[vetrama::tpl::get mcon_space_um] / 2.0}] }
        default { return 0 }
    }
}

# spacing_table: returns the dict {classA,classB gap ...} of every pair of rule classes that
# interact (both orders), from spacing_um; worked out once.
proc vetrama::place::spacing_table {} {
    variable SPACING
    if {[info exists SPACING]} { return $SPACING }
    set SPACING [dict create]
    set classes {diff diffx poly licon pclicon li mcon m1 gate paint}
    foreach a $classes {
        foreach b $classes {
            set s [spacing_um $a $b]
            if {$s ne ""} { dict set SPACING $a,$b $s }
        }
    }
    return $SPACING
}

# lows SHAPES: returns the lower bounds the rule distances put on column centres, as a dict
# column -> list of {from-column gap i j} (shape I's right edge in column FROM against shape J's
# left edge), in the order of the shape pairs (i < j).
proc vetrama::place::lows {shapes} {
    set low [dict create]
    foreach {key to entry} [pairs_of $shapes] { dict lappend low $to $entry }
    return $low
}

# pairs_of SHAPES: returns low_pairs of SHAPES, kept for the last PAIRS_KEEP shapes asked (the
# search compacts the same shapes more than once: for their chain, their width and their
# variants); shapes that differ from one of those in a few shapes only (as many, in the same
# order) get its pairs with only the changed ones worked out again (changed_pairs: the same list).
proc vetrama::place::pairs_of {shapes} {
    variable PAIRS_CACHE
    variable PAIRS_KEEP
    if {![info exists PAIRS_CACHE]} { set PAIRS_CACHE {} }
    set near ""; set fewest 1e9
    foreach entry $PAIRS_CACHE {
        lassign $entry old pairs
        if {$old eq $shapes} { return $pairs }
        if {[llength $old] != [llength $shapes]} { continue }
        set k 0
        foreach a $old b $shapes { if {$a ne $b} { incr k } }
        if {$k < $fewest} { set fewest $k; set near $entry }
    }
    if {$near ne "" && $fewest * 8 <= [llength $shapes]} {
        set pairs [changed_pairs [lindex $near 0] [lindex $near 1] $shapes]
    } else {
        set pairs [low_pairs $shapes]
    }
    set PAIRS_CACHE [lrange [linsert $PAIRS_CACHE 0 [list $shapes $pairs]] 0 [expr {$PAIRS_KEEP - 1}]]
    return $pairs
}

# changes OLD SHAPES: returns {marked extra redo}: per shape of SHAPES 1 if it differs from OLD's
# (as many, in the same order), else 0; the pairs {i j ...} of unchanged pieces of a net and class
# that a changed shape has (before or after: whether a third piece bridges them may have changed;
# nothing else about a pair of unchanged shapes can), and those pairs as a dict "i,j" -> 1.
proc vetrama::place::changes {old shapes} {
    set marked {}; set nets [dict create]
    foreach a $old b $shapes {
        set ch [expr {$a ne $b}]
        lappend marked $ch
        if {$ch} { dict set nets [lindex $a 0],[lindex $a 2] 1; dict set nets [lindex $b 0],[lindex $b 2] 1 }
    }
    set i 0
    foreach b $shapes {
        set net [lindex $b 2]
        if {$net ne "" && [dict exists $nets [lindex $b 0],$net] && ![lindex $marked $i]} { lappend pieces([lindex $b 0],$net) $i }
        incr i
    }
    set extra {}; set redo [dict create]
    foreach k [array names pieces] {
        set ps $pieces($k)
        for {set x 0} {$x < [llength $ps]} {incr x} {
            for {set y [expr {$x + 1}]} {$y < [llength $ps]} {incr y} {
                lappend extra [lindex $ps $x] [lindex $ps $y]
                dict set redo [lindex $ps $x],[lindex $ps $y] 1
            }
        }
    }
    return [list $marked $extra $redo]
}

# changed_pairs OLD PAIRS SHAPES: returns low_pairs of SHAPES from the pairs PAIRS of OLD (as many
# shapes, in the same order, a few of them changed): OLD's pairs of unchanged shapes kept, the
# pairs with a changed shape (and of unchanged pieces of its net) worked out, in pair order.
proc vetrama::place::changed_pairs {old pairs shapes} {
    lassign [changes $old $shapes] marked extra redo
    set out {}
    foreach {key to entry} $pairs {
        lassign [split $key ,] i j
        if {[lindex $marked $i] || [lindex $marked $j] || [dict exists $redo $key]} { continue }
        lappend out $key $to $entry
    }
    lappend out {*}[low_pairs $shapes $marked $extra]
    return [lsort -stride 3 -index 0 -dictionary $out]
}

# lp_prep SHAPES: returns what low_pairs reads of SHAPES, as a dict: the lists of every shape's
# fields (c cls, t type, nt net, l cL, dl dxL, r cR, dr dxR, y0, y1), `byclass` (class -> its shapes
# ascending, the classes in order of first appearance) and `members` ("net,class" -> its shapes
# ascending).
proc vetrama::place::lp_prep {shapes} {
    set byclass [dict create]; set members [dict create]
    foreach f {c t nt l dl r dr y0 y1} { set F($f) {} }
    set i 0
    foreach sh $shapes {
        lassign $sh c t nt l dl r dr y0 y1
        foreach f {c t nt l dl r dr y0 y1} { lappend F($f) [set $f] }
        dict lappend byclass $c $i
        dict lappend members $nt,$c $i
        incr i
    }
    return [dict create {*}[array get F] byclass $byclass members $members]
}

# lp_patch PREP SHAPES MARKED: returns lp_prep of SHAPES from PREP, lp_prep of shapes that differ
# from SHAPES only where MARKED (0/1 per shape) is 1; or "" if a marked shape changed its class or
# net (its groups would change).
proc vetrama::place::lp_patch {prep shapes marked} {
    foreach f {c t nt l dl r dr y0 y1} { set F($f) [dict get $prep $f] }
    set i 0
    foreach m $marked {
        if {$m} {
            lassign [lindex $shapes $i] c t nt l dl r dr y0 y1
            if {$c ne [lindex $F(c) $i] || $nt ne [lindex $F(nt) $i]} { return "" }
            foreach f {t l dl r dr y0 y1} { lset F($f) $i [set $f] }
        }
        incr i
    }
    return [dict replace $prep {*}[array get F]]
}

# low_pairs SHAPES ?MARKED? ?EXTRA? ?PREP?: returns the bounds of lows as a flat list {i,j to {from
# gap ii jj} ...} per pair of shapes i < j that puts one, in pair order; with MARKED (a list of 0/1
# per shape) only the pairs with a marked shape and the pairs EXTRA (a flat list i j ..., i < j).
# PREP, lp_prep of shapes that differ from SHAPES only where MARKED is 1, spares working that out.
proc vetrama::place::low_pairs {shapes {marked {}} {extra {}} {prep {}}} {
    set tab [spacing_table]
    set out {}
    set n [llength $shapes]
    if {[llength $prep] && [llength $marked]} { set prep [lp_patch $prep $shapes $marked] }
    if {![llength $prep]} { set prep [lp_prep $shapes] }
    dict with prep {}
    # The classes each class interacts with (their shapes ascending, so that the pairs come in
    # the order i < j all the same), and the rule distance to each (sfor).
    set partners [dict create]; set sfor [dict create]
    foreach ca [dict keys $byclass] {
        set pl {}; set sd [dict create]
        foreach cb [dict keys $byclass] {
            if {[dict exists $tab $ca,$cb]} { lappend pl $cb; dict set sd $cb [dict get $tab $ca,$cb] }
        }
        dict set partners $ca $pl
        dict set sfor $ca $sd
    }
    # The pairs to look at, per first shape i: every later partner, or with MARKED those of the
    # marked shapes and the pairs EXTRA (each pair once, as i < j; in no particular order).
    if {![llength $marked]} {
        set shared [dict create]
        set i 0
        foreach ca $c {
            if {![dict exists $shared $ca]} {
                set pl {}
                foreach cb [dict get $partners $ca] { lappend pl {*}[dict get $byclass $cb] }
                dict set shared $ca [lsort -integer $pl]
            }
            set with($i) [dict get $shared $ca]
            incr i
        }
    } else {
        set i 0
        foreach m $marked {
            if {$m} {
                foreach cb [dict get $partners [lindex $c $i]] {
                    foreach j [dict get $byclass $cb] {
                        if {$j > $i} { lappend with($i) $j } elseif {$j < $i && ![lindex $marked $j]} { lappend with($j) $i }
                    }
                }
            }
            incr i
        }
        foreach {i j} $extra { lappend with($i) $j }
    }
    foreach i [lsort -integer [array names with]] {
        set ca [lindex $c $i]; set ay0 [lindex $y0 $i]; set ay1 [lindex $y1 $i]
        set al [lindex $l $i]; set ar [lindex $r $i]
        set sd [dict get $sfor $ca]
        foreach j $with($i) {
            if {$j <= $i} { continue }
            set cj [lindex $c $j]
            set s [dict get $sd $cj]
            # Only shapes whose y ranges come closer than the rule interact.
            set by0 [lindex $y0 $j]; set by1 [lindex $y1 $j]
            set ygap [expr {$by0 - $ay1}]; set g2 [expr {$ay0 - $by1}]
            if {$g2 > $ygap} { set ygap $g2 }
            if {$ygap >= $s - 1e-9} { continue }
            set bl [lindex $l $j]; set br [lindex $r $j]
            if {$ar < $bl} {
                set from $ar; set to $bl; set gap [expr {$s + [lindex $dr $i] - [lindex $dl $j]}]; set ii $i; set jj $j
            } elseif {$br < $al} {
                set from $br; set to $al; set gap [expr {$s + [lindex $dr $j] - [lindex $dl $i]}]; set ii $j; set jj $i
            } else { continue }
            set na [lindex $nt $i]; set nb [lindex $nt $j]
            # A pin's access reservation (type none, never drawn) keeps only other nets away.
            if {$na eq $nb && ([lindex $t $i] eq "none" || [lindex $t $j] eq "none")} { continue }
            # Two parts of one piece of metal joined across their whole facing height need no gap.
            if {$na ne "" && $na eq $nb && $ca eq $cj && $ygap < 0} {
                # Bridged: a third piece spans the columns from the left one's to the right one's
                # over their whole facing height.
                set yb0 [expr {max($ay0, $by0) + 1e-9}]; set yb1 [expr {min($ay1, $by1) - 1e-9}]
                set lr [lindex $r $ii]; set rl [lindex $l $jj]
                # The y spans {y0 y1 ...} of the net's pieces of this class that reach from
                # column LR to column RL (worked out once per net, class and columns).
                if {![info exists span($na,$ca,$lr,$rl)]} {
                    set ys {}
                    foreach k [dict get $members $na,$ca] {
                        if {[lindex $l $k] <= $lr && [lindex $r $k] >= $rl} { lappend ys [lindex $y0 $k] [lindex $y1 $k] }
                    }
                    set span($na,$ca,$lr,$rl) $ys
                }
                set hit 0
                foreach {sy0 sy1} $span($na,$ca,$lr,$rl) {
                    if {$sy0 <= $yb0 && $sy1 >= $yb1} { set hit 1; break }
                }
                if {$hit} { continue }
            }
            lappend out $i,$j $to [list $from $gap $ii $jj]
        }
    }
    return $out
}

# bases SHAPES NCOLS: returns the list, per column, of the smallest centre x its shapes' distance
# from the cell's left edge allows.
proc vetrama::place::bases {shapes ncols} {
    variable EDGE
    set base [lrepeat $ncols 0.0]
    foreach s $shapes {
        lassign $s cls type net cl dl
        if {![info exists EDGE($cls)]} { edge_um $cls }
        set m [expr {$EDGE($cls) - $dl}]
        if {$m > [lindex $base $cl]} { lset base $cl $m }
    }
    return $base
}

# solve_lows BASE LOW NCOLS: returns {xs why} (see solve) from the per-column edge bounds BASE and
# the pair bounds LOW (from lows).
proc vetrama::place::solve_lows {base low ncols} {
    set g [vetrama::tpl::get grid_um]
    set xs {}; set why {}
    for {set c 0} {$c < $ncols} {incr c} {
        set x [lindex $base $c]; set w {edge}
        if {$c > 0 && [lindex $xs end] > $x} { set x [lindex $xs end]; set w {order} }
        if {[dict exists $low $c]} {
            foreach lw [dict get $low $c] {
                lassign $lw from gap i j
                set y [expr {[lindex $xs $from] + $gap}]
                if {$y > $x + 1e-9} { set x $y; set w [list pair $from $i $j] }
            }
        }
        lappend xs [expr {round($x / $g) * $g}]
        lappend why $w
    }
    return [list $xs $why]
}

# solve SHAPES NCOLS: returns {xs why}: the smallest x (um, on the grid) of every column centre,
# and for each column what set it: {edge}, {order} (the column before it) or {pair FROM I J}
# (shape I's right edge in column FROM against shape J's left edge at its rule distance).
proc vetrama::place::solve {shapes ncols} {
    return [solve_lows [bases $shapes $ncols] [lows $shapes] $ncols]
}

# right_edge SHAPES XS: returns {right_um I}: the rightmost shape edge plus its edge distance, and that shape's index.
proc vetrama::place::right_edge {shapes xs} {
    variable EDGE
    set right 0.0; set at -1; set i 0
    foreach s $shapes {
        lassign $s cls type net cl dl cr dr
        if {![info exists EDGE($cls)]} { edge_um $cls }
        set r [expr {[lindex $xs $cr] + $dr + $EDGE($cls)}]
        if {$r > $right} { set right $r; set at $i }
        incr i
    }
    return [list $right $at]
}

# compact SHAPES NCOLS: returns {xs width_um}: column centres (um) and the cell width (whole sites).
proc vetrama::place::compact {shapes ncols} {
    set g [vetrama::tpl::get grid_um]
    set xs [lindex [solve $shapes $ncols] 0]
    set right [lindex [right_edge $shapes $xs] 0]
    set site [vetrama::tpl::get site_w_um]
    set sites [expr {int(ceil($right / $site - 1e-6))}]
    set width [expr {$sites * $site}]
    # Centre the content in the whole sites, on the grid.
    set shift [expr {floor(($width - $right) / 2.0 / $g) * $g}]
    set out {}
    foreach x $xs { lappend out [expr {round(($x + $shift) / $g) * $g}] }
    return [list $out $width]
}

# critical SHAPES NCOLS: returns the indices of the shapes on the chain of rule distances that
# sets the cell's width, from the right edge back to the left one.
proc vetrama::place::critical {shapes ncols} {
    lassign [solve $shapes $ncols] xs why
    lassign [right_edge $shapes $xs] right at
    set out [list $at]
    set c [lindex [lindex $shapes $at] 5]
    while {$c >= 0} {
        set w [lindex $why $c]
        switch -- [lindex $w 0] {
            edge { break }
            order { incr c -1 }
            pair { lassign $w - from i j; lappend out $j $i; set c $from }
        }
    }
    return [lsort -integer -unique $out]
}
