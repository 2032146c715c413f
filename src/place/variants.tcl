# Layout variants of a routed cell, chosen on the compacted geometry: where a pad stands on its
# column and how its li1 lies, and whether a band node's li1 stands beside its column's centre
# (src/route/shapes.tcl: pad_variant, band_offset). None changes what connects to what, so they
# are chosen after routing, by the width they give.

namespace eval vetrama::place {
    # At most `rounds` rounds of trying the variants on the chain that sets the width, and at most
    # `tries` compactions in all.
    variable VARIANTS {rounds 4 tries 24}
    # 1 if refine_variants may also shift pads beside their gate columns (u+, u-): only aside from
    # the search (shift_aside in src/synth.tcl), whose layout is kept only if a whole site narrower,
    # so that a cell it does not narrow keeps the layout it had.
    variable PADSHIFT 0
}

# base_pairs SHAPES: returns what right_from needs of SHAPES, worked out once: the shapes, their
# pair bounds (low_pairs) grouped by the two columns they join, largest gap first, and what
# low_pairs reads of them (lp_prep).
proc vetrama::place::base_pairs {shapes} {
    set by [dict create]
    foreach {key to entry} [pairs_of $shapes] {
        dict lappend by $to,[lindex $entry 0] [list [lindex $entry 1] $key $entry]
    }
    set tf [dict create]
    dict for {k es} $by { dict set tf $k [lsort -real -decreasing -index 0 $es] }
    return [dict create shapes $shapes tf $tf prep [lp_prep $shapes]]
}

# right_from BASE SHAPES NCOLS: returns the right edge (um, before rounding) of SHAPES compacted,
# from the pair bounds of BASE (base_pairs of shapes that differ from SHAPES in a few, listed in
# the same order): only the pairs with a changed shape, or of two pieces of a net with a changed
# shape, are worked out again (as the full compaction does them); of the others, between two
# columns only the largest bound counts.
proc vetrama::place::right_from {base shapes ncols} {
    set old [dict get $base shapes]
    if {[llength $old] != [llength $shapes]} {
        return [lindex [right_edge $shapes [lindex [solve $shapes $ncols] 0]] 0]
    }
    lassign [changes $old $shapes] marked extra redo
    set low [dict create]
    dict for {k es} [dict get $base tf] {
        foreach e $es {
            lassign $e gap key entry
            lassign [split $key ,] i j
            if {[lindex $marked $i] || [lindex $marked $j] || [dict exists $redo $key]} { continue }
            dict lappend low [lindex [split $k ,] 0] $entry
            break
        }
    }
    foreach {key to entry} [low_pairs $shapes $marked $extra [dict get $base prep]] { dict lappend low $to $entry }
    set xs [lindex [solve_lows [bases $shapes $ncols] $low $ncols] 0]
    return [lindex [right_edge $shapes $xs] 0]
}

# with_variant G KIND KEY VALUE: returns G with variant KIND (pad or boff) of KEY set to VALUE
# ("" or 0 for the default).
proc vetrama::place::with_variant {g kind key value} {
    set field [dict get {pad padvar boff boff} $kind]
    if {![dict exists $g $field]} { dict set g $field [dict create] }
    if {$value eq "" || $value == 0} {
        dict unset g $field $key
    } else {
        dict set g $field $key $value
    }
    # A pad shifted beside its gate column (u+, u-) takes its column's band node with it.
    if {$kind eq "pad"} {
        set pc [dict get $g pads $key]
        set was [expr {[dict exists $g boff $pc] ? [dict get $g boff $pc] : ""}]
        if {$value in {u+ u-}} {
            if {![dict exists $g boff]} { dict set g boff [dict create] }
            dict set g boff $pc [vetrama::route::pad_gate_shift_um $value]
        } elseif {$was ne ""} {
            dict unset g boff $pc
        }
    }
    return $g
}

# refine_variants SYM G: returns G with the variants (vetrama::route::variant_options) that make
# placement SYM's routing narrower: round after round, each variant with a shape on the chain of
# rule distances that sets the width is tried in turn, and a value kept where the right edge moves
# left (at most `tries` compactions); kept only if the cell ends a whole site narrower than with none (a cell no narrower keeps
# its default layout). With PADSHIFT, pads shifted beside their gate columns too (u+, u-).
proc vetrama::place::refine_variants {sym g} {
    variable PADSHIFT
    variable VARIANTS
    set opts [vetrama::route::variant_options $sym $g $PADSHIFT]
    if {![llength $opts]} { return $g }
    set site [vetrama::tpl::get site_w_um]
    set n [llength [dict get $sym cols]]
    set shapes0 [vetrama::route::shapes $sym $g]
    set r0 [lindex [right_edge $shapes0 [lindex [solve $shapes0 $n] 0]] 0]
    set best $r0; set cur $g
    set tries [dict get $VARIANTS tries]
    for {set round 0} {$round < [dict get $VARIANTS rounds] && $tries > 0} {incr round} {
        set shapes [vetrama::route::shapes $sym $cur]
        set base [base_pairs $shapes]
        set chain {}
        foreach i [critical $shapes $n] {
            lassign [lindex $shapes $i] cls type net cl dl cr
            for {set c $cl} {$c <= $cr} {incr c} { lappend chain $c }
        }
        set moved 0
        foreach o $opts {
            lassign $o kind key alts
            set col [expr {$kind eq "pad" ? [dict get $cur pads $key] : $key}]
            if {$col ni $chain} { continue }
            set field [dict get {pad padvar boff boff} $kind]
            set now [expr {[dict exists $cur $field $key] ? [dict get $cur $field $key] : ""}]
            foreach v [concat {""} $alts] {
                if {$v eq $now || $tries <= 0} { continue }
                incr tries -1
                set g2 [with_variant $cur $kind $key $v]
                set r [right_from $base [vetrama::route::shapes $sym $g2] $n]
                if {$r < $best - 1e-6} { set best $r; set cur $g2; set moved 1; break }
            }
            if {$moved} { break }
        }
        if {!$moved} { break }
    }
    if {ceil($best / $site - 1e-6) < ceil($r0 / $site - 1e-6)} { return $cur }
    return $g
}
