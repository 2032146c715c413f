# Aligning the N and P gate sequences into shared gate columns.
#
# A row sequence is the gate nets of a trail cover in order. Two gates with the
# same net, one from each row, may share a column (one poly through both
# diffusions); the alignment with the most shared columns is a longest common
# subsequence. Unshared gates get a column of their own.

namespace eval vetrama::order {}

# row_gates COVER FINGERS: returns the gates of a trail cover as a list of {fid net trail}.
proc vetrama::order::row_gates {cover fingers} {
    set out {}
    set t 0
    foreach trail $cover {
        foreach {net fid} [lrange $trail 0 end-1] {
            lappend out [list $fid [dict get $fingers $fid g] $t]
        }
        incr t
    }
    return $out
}

# merge NG PG: returns the shared-column alignment of gate lists NG and PG as a list of {n_index p_index} (-1 where a row has no gate).
proc vetrama::order::merge {ng pg} {
    set a [llength $ng]; set b [llength $pg]
    # L(i,j): longest common subsequence of ng[i..] and pg[j..].
    for {set i $a} {$i >= 0} {incr i -1} {
        for {set j $b} {$j >= 0} {incr j -1} {
            if {$i == $a || $j == $b} { set L($i,$j) 0; continue }
            if {[lindex $ng $i 1] eq [lindex $pg $j 1]} {
                set L($i,$j) [expr {$L([expr {$i+1}],[expr {$j+1}]) + 1}]
            } else {
                set x $L([expr {$i+1}],$j); set y $L($i,[expr {$j+1}])
                set L($i,$j) [expr {$x > $y ? $x : $y}]
            }
        }
    }
    set out {}; set i 0; set j 0
    set last ""
    while {$i < $a || $j < $b} {
        if {$i < $a && $j < $b && [lindex $ng $i 1] eq [lindex $pg $j 1] \
                && $L($i,$j) == $L([expr {$i+1}],[expr {$j+1}]) + 1} {
            set last [lindex $ng $i 1]
            lappend out [list $i $j]; incr i; incr j
            continue
        }
        # Either row's gate may come first where both keep the alignment as long: the N row's,
        # unless only the P row's has the gate net of the column before (one gate island then
        # serves both, as einvn's enable beside its inverter).
        set nfirst [expr {$j == $b || ($i < $a && $L([expr {$i+1}],$j) >= $L($i,[expr {$j+1}]))}]
        if {$nfirst && $i < $a && $j < $b && $L([expr {$i+1}],$j) == $L($i,[expr {$j+1}]) \
                && [lindex $pg $j 1] eq $last && [lindex $ng $i 1] ne $last} {
            set nfirst 0
        }
        if {$nfirst} {
            set last [lindex $ng $i 1]
            lappend out [list $i -1]; incr i
        } else {
            set last [lindex $pg $j 1]
            lappend out [list -1 $j]; incr j
        }
    }
    return $out
}

# crossing NCOVER PCOVER MERGE FD RAILS: returns an estimate of the most signal nets crossing one
# gate column: every net spans from its first to its last appearance (contact or gate) in the
# aligned rows.
proc vetrama::order::crossing {ncover pcover merge fd rails} {
    # Column of every finger.
    set colof [dict create]
    set k 0
    foreach pair $merge {
        lassign $pair i j
        if {$i >= 0} { dict set colof n$i $k }
        if {$j >= 0} { dict set colof p$j $k }
        incr k
    }
    set lo [dict create]; set hi [dict create]
    foreach r {n p} cover [list $ncover $pcover] {
        set gi 0
        foreach trail $cover {
            set prev -1
            foreach {net fid} $trail {
                if {$fid eq ""} { set here [expr {$prev + 0.5}] } else {
                    set here [dict get $colof $r$gi]
                    set gnet [dict get $fd $fid g]
                    if {$gnet ni $rails} {
                        if {![dict exists $lo $gnet] || $here < [dict get $lo $gnet]} { dict set lo $gnet $here }
                        if {![dict exists $hi $gnet] || $here > [dict get $hi $gnet]} { dict set hi $gnet $here }
                    }
                    set here [expr {$here - 0.5}]
                    if {$prev >= 0} { set here [expr {($prev + [dict get $colof $r$gi]) / 2.0}] }
                    incr gi
                }
                if {$net ni $rails} {
                    if {![dict exists $lo $net] || $here < [dict get $lo $net]} { dict set lo $net $here }
                    if {![dict exists $hi $net] || $here > [dict get $hi $net]} { dict set hi $net $here }
                }
                if {$fid ne ""} { set prev [dict get $colof $r[expr {$gi - 1}]] }
            }
        }
    }
    set best 0
    for {set c 0} {$c < $k} {incr c} {
        set x [expr {$c + 0.25}]
        set n 0
        dict for {net a} $lo { if {$a <= $x && [dict get $hi $net] >= $x} { incr n } }
        if {$n > $best} { set best $n }
    }
    return $best
}

# split_columns MERGE NG PG FD: returns alignment MERGE (from merge) with its gate columns of one
# row alone paired up: in each run of such columns, the N row's k-th with the P row's k-th (both
# rows keep their order), one column each: a split column where their nets differ (its N half and
# its P half cut in the band, each joined by a poly strap to the gates of its net beside it), a
# shared one where they agree. A P gate wider than a high strap's notch allows (pdiff_y1 -
# strap_pdiff_y0) is never split.
proc vetrama::order::split_columns {merge ng pg fd} {
    set wmax [expr {[vetrama::tpl::get pdiff_y1_um] - [vetrama::tpl::get strap_pdiff_y0_um] + 1e-6}]
    set out {}
    set run {}
    foreach pair [concat $merge [list {x x}]] {
        lassign $pair i j
        if {$i ne "x" && ($i < 0 || $j < 0)} { lappend run $pair; continue }
        # The run ends: pair its N-only and P-only columns in order while the P gate fits.
        set ns {}; set ps {}
        foreach r $run { lassign $r a b; if {$a >= 0} { lappend ns $a } else { lappend ps $b } }
        set k 0
        while {$k < [llength $ns] && $k < [llength $ps]} {
            set a [lindex $ns $k]; set b [lindex $ps $k]
            if {[lindex $ng $a 1] ne [lindex $pg $b 1] && [dict get $fd [lindex $pg $b 0] w] > $wmax} { break }
            incr k
        }
        if {$k == 0} {
            lappend out {*}$run
        } else {
            for {set x 0} {$x < $k} {incr x} { lappend out [list [lindex $ns $x] [lindex $ps $x]] }
            foreach a [lrange $ns $k end] { lappend out [list $a -1] }
            foreach b [lrange $ps $k end] { lappend out [list -1 $b] }
        }
        set run {}
        if {$i ne "x"} { lappend out $pair }
    }
    return $out
}
