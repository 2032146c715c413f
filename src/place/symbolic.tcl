# Symbolic placement: the aligned rows become a left-to-right list of
# symbolic columns, alternating contact slots and gate columns.
#
# A column is a dict {kind slot|gate n ITEM p ITEM}; an ITEM is
#   {}          no diffusion in this row
#   {D}         diffusion passes, no contact and no gate
#   {C net}     a diffusion contact of net
#   {G fid}     the gate of finger fid
# A slot holds one column, or two (end | start) where a row's diffusion breaks.

namespace eval vetrama::place {}

# node_spans COVER COLOF: returns the diffusion nodes of one row as {net lo hi kind trail}; lo..hi are the slots it may use.
proc vetrama::place::node_spans {cover colof} {
    set out {}; set t 0
    foreach trail $cover {
        set k [expr {([llength $trail] - 1) / 2}]
        for {set i 0} {$i <= $k} {incr i} {
            set net [lindex $trail [expr {2 * $i}]]
            if {$i == 0} {
                set c [dict get $colof [lindex $trail 1]]
                lappend out [list $net $c $c start $t]
            } elseif {$i == $k} {
                set c [expr {[dict get $colof [lindex $trail end-1]] + 1}]
                lappend out [list $net $c $c end $t]
            } else {
                set a [dict get $colof [lindex $trail [expr {2 * $i - 1}]]]
                set b [dict get $colof [lindex $trail [expr {2 * $i + 1}]]]
                lappend out [list $net [expr {$a + 1}] $b mid $t]
            }
        }
        incr t
    }
    return $out
}

# symbolic CELL FINGERS NCOVER PCOVER MERGE: returns the symbolic placement dict {cols islands}.
proc vetrama::place::symbolic {cell fingers ncover pcover merge} {
    set fd [dict create]
    foreach f $fingers { dict set fd [dict get $f id] $f }
    set ng [vetrama::order::row_gates $ncover $fd]
    set pg [vetrama::order::row_gates $pcover $fd]
    # Gate column of every finger, and the gate net of every column.
    set colof [dict create]; set gnet {}; set pnet {}; set gate {}
    set k 0
    foreach pair $merge {
        lassign $pair i j
        set nf [expr {$i >= 0 ? [lindex $ng $i 0] : ""}]
        set pf [expr {$j >= 0 ? [lindex $pg $j 0] : ""}]
        if {$nf ne ""} { dict set colof $nf $k }
        if {$pf ne ""} { dict set colof $pf $k }
        lappend gnet [dict get $fd [expr {$nf ne "" ? $nf : $pf}] g]
        # A split column (split_columns): its P gate's net differs from its N gate's.
        set pn ""
        if {$nf ne "" && $pf ne "" && [dict get $fd $pf g] ne [dict get $fd $nf g]} { set pn [dict get $fd $pf g] }
        lappend pnet $pn
        lappend gate [list $nf $pf]
        incr k
    }
    set m $k
    set spans [dict create n [node_spans $ncover $colof] p [node_spans $pcover $colof]]
    # Nets that need a contact wherever they appear.
    set count [dict create]
    foreach r {n p} { foreach s [dict get $spans $r] { dict incr count [lindex $s 0] } }
    set keep [concat [dict get $cell pins] $gnet $pnet]
    # Slot contents per row: slot -> list of {sub net}; sub is L (before a break) or R (after) or M.
    foreach r {n p} {
        set brk($r) {}
        set prev_end -1
        foreach s [dict get $spans $r] {
            lassign $s net lo hi kind t
            if {$kind eq "start" && $lo == $prev_end} { lappend brk($r) $lo }
            if {$kind eq "end"} { set prev_end $lo }
        }
    }
    # First pass: single-slot nodes; second: multi-slot nodes prefer aligning with the other row.
    foreach r {n p} { set place($r) {} }
    foreach pass {1 2} {
        foreach r {n p} {
            set o [expr {$r eq "n" ? "p" : "n"}]
            foreach s [dict get $spans $r] {
                lassign $s net lo hi kind t
                if {($pass == 1) != ($lo == $hi)} { continue }
                set needc [expr {$kind ne "mid" || [dict get $count $net] > 1 || $net in $keep}]
                if {!$needc} { continue }
                set at $lo
                for {set x $lo} {$x <= $hi} {incr x} {
                    if {[lsearch -exact $place($o) [list $x $net]] >= 0} { set at $x; break }
                }
                set sub M
                if {$at in $brk($r)} { set sub [expr {$kind eq "end" ? "L" : "R"}] }
                lappend place($r) [list $at $net]
                lappend placesub($r) [list $at $sub $net]
            }
        }
    }
    # Diffusion coverage: which slots and gate columns each row's strips cover.
    foreach r {n p} {
        set cov($r) [dict create]
        set cur ""
        foreach s [dict get $spans $r] {
            lassign $s net lo hi kind t
            if {$kind eq "start"} { set cur $lo }
            if {$kind eq "end"} {
                for {set x $cur} {$x <= $lo} {incr x} { dict set cov($r) s$x 1 }
                for {set x $cur} {$x < $lo} {incr x} { dict set cov($r) g$x 1 }
            }
        }
    }
    # Build the columns.
    set cols {}
    for {set k 0} {$k <= $m} {incr k} {
        set split [expr {$k in $brk(n) || $k in $brk(p)}]
        set subs [expr {$split ? {L R} : {M}}]
        foreach sub $subs {
            set col [dict create kind slot n {} p {}]
            foreach r {n p} {
                set item {}
                if {[dict exists $cov($r) s$k]} { set item {D} }
                if {$split && $k in $brk($r)} {
                    # this row's strips end at L and start at R: both are diffusion of their own strip
                    set item {D}
                }
                foreach c [expr {[info exists placesub($r)] ? $placesub($r) : {}}] {
                    lassign $c at csub net
                    if {$at != $k} { continue }
                    set want [expr {$csub eq "M" ? [lindex $subs 0] : $csub}]
                    if {$want eq $sub} { set item [list C $net] }
                }
                # In a row that breaks here, L holds only the end contact and R only the start one.
                dict set col $r $item
                if {$split && $k in $brk($r) && $sub eq "R"} { dict set col brk_$r 1 }
            }
            lappend cols $col
        }
        if {$k < $m} {
            set col [dict create kind gate n {} p {} net [lindex $gnet $k]]
            if {[lindex $pnet $k] ne ""} { dict set col pnet [lindex $pnet $k] }
            lassign [lindex $gate $k] nf pf
            foreach r {n p} f [list $nf $pf] {
                if {$f ne ""} { dict set col $r [list G $f] } elseif {[dict exists $cov($r) g$k]} { dict set col $r {D} }
            }
            lappend cols $col
        }
    }
    set islands [islands $cols $fd]
    set pins {}
    foreach p [dict get $cell pins] { if {$p ni {VPWR VGND VPB VNB}} { lappend pins $p } }
    return [dict create cols $cols islands $islands fingers $fd pins $pins]
}

# islands COLS ?FD?: returns the gate islands of symbolic columns COLS as {net {column ...}}: runs
# of gate columns of one net with nothing but a slot between them (or the two halves of a slot
# where a row breaks: their poly bar crosses the band over the break); one pad serves each island.
# Where a column is split (its P gate of another net: pnet), see split_islands (FD: the fingers).
proc vetrama::place::islands {cols {fd {}}} {
    foreach col $cols { if {[dict exists $col pnet]} { return [split_islands $cols $fd] } }
    set out {}
    set prev ""; set cur {}; set gap 0; set brkpair 0
    set idx 0
    foreach col $cols {
        if {[dict get $col kind] eq "gate"} {
            set net [dict get $col net]
            if {$net eq $prev && ($gap <= 1 || ($gap == 2 && $brkpair))} {
                lset cur 1 [concat [lindex $cur 1] $idx]
            } else {
                if {[llength $cur]} { lappend out $cur }
                set cur [list $net [list $idx]]
            }
            set prev $net; set gap 0
        } else {
            incr gap
            set brkpair [expr {$gap == 2 && ([dict exists $col brk_n] || [dict exists $col brk_p])}]
        }
        incr idx
    }
    if {[llength $cur]} { lappend out $cur }
    return $out
}

# split_islands COLS FD: returns the gate islands of columns COLS that hold split columns, as
# {net {column ...} {part ...}}: a part is f (the column's whole gate), n (a split column's N half)
# or p (its P half). As islands: runs of the parts of one net in gate columns with nothing but a
# slot (or a break's two halves) between; a run joins N halves by a low strap (strap_lo) and P
# halves by a high one (strap_hi), so it never holds both, and one with P halves joins a whole
# gate only if its P finger fits under the high strap's notch. Ordered by first column.
proc vetrama::place::split_islands {cols fd} {
    set wmax [expr {[vetrama::tpl::get pdiff_y1_um] - [vetrama::tpl::get strap_pdiff_y0_um] + 1e-6}]
    set done {}; set open [dict create]
    set gap 0; set brkpair 0; set idx 0; set seq 0
    foreach col $cols {
        if {[dict get $col kind] ne "gate"} {
            incr gap
            set brkpair [expr {$gap == 2 && ([dict exists $col brk_n] || [dict exists $col brk_p])}]
            incr idx
            continue
        }
        # The column's parts: {net part narrow} (narrow: its P gate, if any, fits the notch).
        set pf [lindex [dict get $col p] 1]
        set narrow [expr {$pf eq "" || [dict get $fd $pf w] <= $wmax}]
        if {[dict exists $col pnet]} {
            set parts [list [list [dict get $col net] n 1] [list [dict get $col pnet] p 1]]
        } else {
            set parts [list [list [dict get $col net] f $narrow]]
        }
        set near [expr {$gap <= 1 || ($gap == 2 && $brkpair)}]
        set here [dict create]
        foreach pt $parts {
            lassign $pt net part ok
            dict set here $net 1
            if {[dict exists $open $net]} {
                lassign [dict get $open $net] s cs ps oks
                set kinds [concat $ps $part]
                set fits [expr {!("n" in $kinds && "p" in $kinds) && (!("p" in $kinds) || ([lsearch -exact [concat $oks $ok] 0] < 0))}]
                if {$near && $fits} {
                    dict set open $net [list $s [concat $cs $idx] $kinds [concat $oks $ok]]
                    continue
                }
                lappend done [list $s $net $cs $ps]
            }
            dict set open $net [list [incr seq] [list $idx] [list $part] [list $ok]]
        }
        foreach net [dict keys $open] {
            if {![dict exists $here $net]} {
                lassign [dict get $open $net] s cs ps
                lappend done [list $s $net $cs $ps]
                dict unset open $net
            }
        }
        set gap 0
        incr idx
    }
    dict for {net v} $open { lassign $v s cs ps; lappend done [list $s $net $cs $ps] }
    set out {}
    foreach d [lsort -integer -index 0 [lsort -integer -index 1 [lmap d $done {list [lindex $d 2 0] {*}$d}]]] {
        lassign $d first s net cs ps
        lappend out [list $net $cs $ps]
    }
    return $out
}

# has_split SYM: returns 1 if placement SYM holds a split column.
proc vetrama::place::has_split {sym} {
    foreach col [dict get $sym cols] { if {[dict exists $col pnet]} { return 1 } }
    return 0
}

# lone_halves SYM: returns how many islands of SYM hold only halves of split columns and have no
# diffusion break or cell edge beside either end, where their pad could stand without pushing the
# columns apart (a pad on a slot between gates needs 0.42 um to the far one).
proc vetrama::place::lone_halves {sym} {
    set cols [dict get $sym cols]
    set n [llength $cols]
    set k 0
    foreach isl [dict get $sym islands] {
        if {"f" in [island_parts $isl]} { continue }
        set free 0
        foreach c [list [expr {[lindex $isl 1 0] - 1}] [expr {[lindex $isl 1 end] + 1}]] {
            if {$c <= 0 || $c >= $n - 1 || [vetrama::route::break_side $cols $c] != 0} { set free 1 }
        }
        if {!$free} { incr k }
    }
    return $k
}

# island_parts ISLAND: returns the parts of ISLAND's columns (f, n or p: split_islands), all f
# for an island of whole gates.
proc vetrama::place::island_parts {island} {
    if {[llength $island] > 2} { return [lindex $island 2] }
    return [lrepeat [llength [lindex $island 1]] f]
}

# island_split ISLAND: returns 1 if ISLAND holds a half of a split column.
proc vetrama::place::island_split {island} {
    return [expr {[llength $island] > 2 && ("n" in [lindex $island 2] || "p" in [lindex $island 2])}]
}

# part_level PART: returns the band level a poly strap to a column's PART takes: low (an N half),
# high (a P half) or mid (a whole gate: the pad's height).
proc vetrama::place::part_level {part} {
    return [dict get {n low p high f mid} $part]
}

# structure SYM: returns the columns of SYM with each finger named by what it is (type, gate net,
# W, L) instead of its id: placements that differ only in which of identical fingers stands where
# (the same layout) give the same.
proc vetrama::place::structure {sym} {
    set fd [dict get $sym fingers]
    set out {}
    foreach col [dict get $sym cols] {
        set c [dict get $col kind]
        foreach r {n p} {
            set it [dict get $col $r]
            if {[lindex $it 0] eq "G"} {
                set f [dict get $fd [lindex $it 1]]
                set it [list G [dict get $f type] [dict get $f g] [dict get $f w] [dict get $f l]]
            }
            lappend c $it
        }
        foreach k {brk_n brk_p} { if {[dict exists $col $k]} { lappend c $k } }
        lappend out $c
    }
    return $out
}

# density SYM RAILS: returns {max_crossing total_span}: the most signal nets whose terminal spans
# cross one column, and the sum of all spans (both in columns).
proc vetrama::place::density {sym rails} {
    set lo [dict create]; set hi [dict create]
    set c 0
    foreach col [dict get $sym cols] {
        set nets {}
        foreach r {n p} {
            set it [dict get $col $r]
            if {[lindex $it 0] eq "C"} { lappend nets [lindex $it 1] }
        }
        if {[dict get $col kind] eq "gate"} { lappend nets [dict get $col net] }
        if {[dict exists $col pnet]} { lappend nets [dict get $col pnet] }
        foreach n $nets {
            if {$n in $rails} { continue }
            if {![dict exists $lo $n]} { dict set lo $n $c }
            dict set hi $n $c
        }
        incr c
    }
    set cross [lrepeat $c 0]
    set total 0
    dict for {n a} $lo {
        set b [dict get $hi $n]
        incr total [expr {$b - $a}]
        for {set i $a} {$i < $b} {incr i} { lset cross $i [expr {[lindex $cross $i] + 1}] }
    }
    return [list [tcl::mathfunc::max 0 {*}$cross] $total]
}

# concat_syms A B: returns the symbolic placement of A and B side by side; their facing end slots
# become one slot where their contents agree (a shared rail contact), else a diffusion break.
proc vetrama::place::concat_syms {a b} {
    set ca [dict get $a cols]; set cb [dict get $b cols]
    set last [lindex $ca end]; set first [lindex $cb 0]
    set merge 1
    foreach r {n p} {
        set x [dict get $last $r]; set y [dict get $first $r]
        if {$x ne "" && $y ne "" && $x ne $y} { set merge 0 }
        if {($x eq "D" || $y eq "D")} { set merge 0 }
    }
    if {$merge} {
        set slot [dict create kind slot n {} p {}]
        foreach r {n p} {
            set x [dict get $last $r]
            dict set slot $r [expr {$x ne "" ? $x : [dict get $first $r]}]
            if {[dict exists $last brk_$r]} { dict set slot brk_$r 1 }
        }
        set cols [concat [lrange $ca 0 end-1] [list $slot] [lrange $cb 1 end]]
    } else {
        foreach r {n p} {
            if {[dict get $last $r] ne "" && [dict get $first $r] ne ""} { dict set first brk_$r 1 }
        }
        set cols [concat $ca [list $first] [lrange $cb 1 end]]
    }
    # Islands anew over the joined columns: a gate of A and one of B may now form one.
    set fd [dict merge [dict get $a fingers] [dict get $b fingers]]
    set islands [islands $cols $fd]
    return [dict create cols $cols islands $islands fingers $fd pins [dict get $a pins]]
}
