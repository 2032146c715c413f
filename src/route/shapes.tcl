# Turning a symbolic placement and its routed grid into shapes.
#
# A shape is a list {cls type net cL dxL cR dxR y0 y1}: its left edge is
# dxL um from the centre of symbolic column cL, its right edge dxR um from the
# centre of column cR; cls is the rule class used by the compactor (diff,
# poly, licon, pclicon, li, mcon, m1, gate) and type the Magic layer painted.

namespace eval vetrama::route {
    # How many inputs memo keeps the results of, per kind (the layout variants try one change at a
    # time on a routing, and go back to it).
    variable MEMO_KEEP 4
}

# t NAME: returns the template value NAME (read from the template's table, as tpl::get does;
# a name it lacks goes to tpl::get for its error).
proc vetrama::route::t {name} {
    if {[info exists ::vetrama::tpl::V($name)]} { return $::vetrama::tpl::V($name) }
    return [vetrama::tpl::get $name]
}

# row_y R: returns the y (um) of grid row R: N, B, Q, R or P for vias and met1, L (the low P
# track, li1 only) for li1 (worked out once per row: the template does not change).
proc vetrama::route::row_y {r} {
    variable ROW_Y
    if {[info exists ROW_Y($r)]} { return $ROW_Y($r) }
    lassign [t m1_rows_um] yn yb yq yr yp
    if {$r eq "L"} { return [set ROW_Y($r) [expr {([t lowli_y0_um] + [t lowli_y1_um]) / 2.0}]] }
    return [set ROW_Y($r) [dict get [list N $yn B $yb Q $yq R $yr P $yp] $r]]
}

# li_span_um R1 R2: returns {y0 y1} of the li1 a wire from grid row R1 up or down to row R2 takes
# in one column (the band's li1 channel, the low track's li1 band, or the row's centre).
proc vetrama::route::li_span_um {r1 r2} {
    set ys {}
    foreach r [list $r1 $r2] {
        switch -- $r {
            B { lappend ys [t bandli_y0_um] [t bandli_y1_um] }
            L { lappend ys [t lowli_y0_um] [t lowli_y1_um] }
            default { lappend ys [row_y $r] }
        }
    }
    return [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

# gate_len_um SYM COL: returns the gate length (um) of gate column COL.
proc vetrama::route::gate_len_um {sym col} {
    set l 0
    foreach r {n p} {
        set item [dict get $col $r]
        if {[lindex $item 0] eq "G"} {
            set l [expr {max($l, [dict get [dict get $sym fingers] [lindex $item 1] l])}]
        }
    }
    return $l
}

# diff_shapes SYM ROW PADCOLS ?LOWCOLS?: returns the diffusion, transistor and contact shapes of ROW
# (n or p); contacts in PADCOLS (slots holding a gate-contact pad) keep their straps clear of the
# pad, P contacts in LOWCOLS (slots a low track wire of another net passes) clear of the wire.
# Kept for the placement last asked (the search draws one placement's shapes many times over, for
# other wires and variants): diff_shapes_of of the same placement, row and sets of columns.
proc vetrama::route::diff_shapes {sym row padcols {lowcols {}}} {
    variable DIFF_SYM
    variable DIFF_MEMO
    if {![info exists DIFF_SYM] || $DIFF_SYM ne $sym} {
        array unset DIFF_MEMO
        set DIFF_SYM $sym
    }
    # Only whether a column is in PADCOLS or LOWCOLS counts.
    set key [list $row [lsort -unique $padcols] [lsort -unique $lowcols]]
    if {![info exists DIFF_MEMO($key)]} { set DIFF_MEMO($key) [diff_shapes_of $sym $row $padcols $lowcols] }
    return $DIFF_MEMO($key)
}

# diff_shapes_of SYM ROW PADCOLS LOWCOLS: returns diff_shapes of SYM, ROW, PADCOLS and LOWCOLS,
# worked out.
proc vetrama::route::diff_shapes_of {sym row padcols lowcols} {
    set cols [dict get $sym cols]
    set fd [dict get $sym fingers]
    set out {}
    set dtype [expr {$row eq "n" ? "ndiffusion" : "pdiffusion"}]
    set ctype [expr {$row eq "n" ? "ndcontact" : "pdcontact"}]
    set ttype [expr {$row eq "n" ? "scntransistor" : "scptransistor"}]
    set rail [expr {$row eq "n" ? "VGND" : "VPWR"}]
    set cenc [expr {[t licon_um] / 2.0 + [t licon_diff_enc_um]}]
    # Collect strips: runs of columns with diffusion in this row and no break between.
    set strips {}; set cur {}
    set c 0
    foreach col $cols {
        set item [dict get $col $row]
        if {$item eq "" || [dict exists $col brk_$row]} {
            if {[llength $cur]} { lappend strips $cur }
            set cur {}
        }
        if {$item ne ""} { lappend cur $c }
        incr c
    }
    if {[llength $cur]} { lappend strips $cur }
    foreach strip $strips {
        # Width of each anchor's diffusion: its gate's W, else the wider neighbouring gate.
        set ws {}
        foreach c $strip {
            set item [dict get [lindex $cols $c] $row]
            lappend ws [expr {[lindex $item 0] eq "G" ? [dict get $fd [lindex $item 1] w] : 0}]
        }
        set n [llength $strip]
        # A contact or plain diffusion between two gates is as wide as the narrower of them; a wider
        # gate gets its own full-width diffusion for poly.7 beside it (see gate_ext below).
        set h {}
        for {set i 0} {$i < $n} {incr i} {
            set w [lindex $ws $i]
            if {$w == 0} {
                set nb {}
                for {set j [expr {$i - 1}]} {$j >= 0} {incr j -1} { if {[lindex $ws $j] > 0} { lappend nb [lindex $ws $j]; break } }
                for {set j [expr {$i + 1}]} {$j < $n} {incr j} { if {[lindex $ws $j] > 0} { lappend nb [lindex $ws $j]; break } }
                set w [tcl::mathfunc::min {*}$nb]
            }
            lappend h $w
        }
        set prev ""
        set ext7 [t diff_ext_um]
        for {set i 0} {$i < $n} {incr i} {
            set c [lindex $strip $i]
            set col [lindex $cols $c]
            set item [dict get $col $row]
            set hh [lindex $h $i]
            lassign [row_band $row $hh] y0 y1
            switch -- [lindex $item 0] {
                G {
                    set hl [expr {[gate_len_um $sym $col] / 2.0}]
                    lappend out [list gate $ttype "" $c -$hl $c $hl $y0 $y1]
                    # Full-width diffusion poly.7 beyond each side where the neighbour is narrower.
                    foreach d {-1 1} {
                        set j [expr {$i + $d}]
                        if {$j < 0 || $j >= $n || [lindex $h $j] >= $hh} { continue }
                        if {$d < 0} {
                            lappend out [list diffx $dtype "" $c [expr {-$hl - $ext7}] $c -$hl $y0 $y1]
                        } else {
                            lappend out [list diffx $dtype "" $c $hl $c [expr {$hl + $ext7}] $y0 $y1]
                        }
                    }
                    set ext $hl
                }
                C {
                    set net [lindex $item 1]
                    lappend out [list paint $dtype "" $c -$cenc $c $cenc $y0 $y1]
                    lappend out {*}[contact_shapes $row $c $net $hh $ctype [expr {$c in $padcols}] [expr {$c in $lowcols}]]
                    set ext $cenc
                }
                default { set ext 0 }
            }
            if {$prev ne ""} {
                lassign $prev pc pext ph
                lassign [row_band $row [expr {min($ph, $hh)}]] y0 y1
                lappend out [list paint $dtype "" $pc $pext $c -$ext $y0 $y1]
            }
            set prev [list $c $ext $hh]
        }
        # The strip as a whole is what other strips keep their distance from.
        lassign [row_band $row [tcl::mathfunc::max {*}$h]] y0 y1
        set first [lindex $strip 0]; set last [lindex $strip end]
        lappend out [list diff "" "" $first -$cenc $last $cenc $y0 $y1]
    }
    return $out
}

# row_band ROW H: returns {y0 y1} of a diffusion H um wide in ROW, against its rail side (worked
# out once per ROW and H).
proc vetrama::route::row_band {row h} {
    variable ROW_BAND
    if {[info exists ROW_BAND($row,$h)]} { return $ROW_BAND($row,$h) }
    if {$row eq "n"} { return [set ROW_BAND($row,$h) [list [t ndiff_y0_um] [expr {[t ndiff_y0_um] + $h}]]] }
    return [set ROW_BAND($row,$h) [list [expr {[t pdiff_y1_um] - $h}] [t pdiff_y1_um]]]
}

# contact_shapes ROW C NET H CTYPE PAD ?LOW?: returns the licon and li1 strap shapes of one
# diffusion contact; PAD is 1 if an upright gate-contact pad shares its column, LOW 1 if a low P
# track wire of another net passes in or beside its column (a P strap then starts above it).
proc vetrama::route::contact_shapes {row c net h ctype pad {low 0}} {
    set e1 [t licon_diff_enc1_um]
    set le [t li_enc1_um]
    set hw [expr {[t licon_um] / 2.0}]
    if {$row eq "n"} {
        set y0 [expr {$net eq "VGND" ? [t ncon_y0_um] : [t ncon_y0_free_um]}]
        set y1 [expr {min([t ncon_y1_um], [t ndiff_y0_um] + $h - $e1)}]
        if {$pad} { set y1 [expr {min($y1, [t pcpoly_y0_um] - [t li_space_um] - $le)}] }
        set l0 [expr {$net eq "VGND" ? 0 : $y0 - $le}]
        set l1 [expr {$y1 + $le}]
    } else {
        set y1 [expr {$net eq "VPWR" ? [t pcon_y1_um] : [t pcon_y1_free_um]}]
        set y0 [expr {max([t pcon_y0_um], [t pdiff_y1_um] - $h + $e1)}]
        if {$pad} { set y0 [expr {max($y0, [t pcpoly_y1_um] + [t li_space_um] + $le)}] }
        if {$low} { set y0 [expr {max($y0, [t pcon_y0_low_um])}] }
        set l0 [expr {$y0 - $le}]
        set l1 [expr {$net eq "VPWR" ? [t row_h_um] : $y1 + $le}]
    }
    return [list [list licon $ctype $net $c -$hw $c $hw $y0 $y1] [list li locali $net $c -$hw $c $hw $l0 $l1]]
}

# gate_shapes SYM G: returns the poly of every gate column, island bars and gate-contact pads
# (those of a recent call again where SYM and G's pads and pad variants are the same).
proc vetrama::route::gate_shapes {sym g} {
    return [memo gate_shapes [list $sym {*}[g_fields $g {pads padvar}]] {gate_shapes_of $sym $g}]
}

# gate_shapes_of SYM G: returns gate_shapes of SYM and G, worked out.
proc vetrama::route::gate_shapes_of {sym g} {
    set cols [dict get $sym cols]
    set out {}
    set pp0 [t pcpoly_y0_um]; set pp1 [t pcpoly_y1_um]
    set c 0
    foreach col $cols {
        if {[dict get $col kind] eq "gate"} {
            set hl [expr {[gate_len_um $sym $col] / 2.0}]
            set y0 [expr {[lindex [dict get $col n] 0] eq "G" ? [t poly_y0_um] : $pp0}]
            set y1 [expr {[lindex [dict get $col p] 0] eq "G" ? [t poly_y1_um] : $pp1}]
            if {[dict exists $col pnet]} {
                # A split column: its N half up to the low strap's top, its P half down to the high
                # strap's bottom (poly.2 apart).
                lappend out [list poly polysilicon [dict get $col net] $c -$hl $c $hl $y0 [t strap_lo_y1_um]]
                lappend out [list poly polysilicon [dict get $col pnet] $c -$hl $c $hl [t strap_hi_y0_um] $y1]
            } else {
                lappend out [list poly polysilicon [dict get $col net] $c -$hl $c $hl $y0 $y1]
            }
        }
        incr c
    }
    set ph [expr {[t pcpoly_w_um] / 2.0}]
    set lh [expr {[t licon_um] / 2.0}]
    set lih [expr {$lh + [t li_enc1_um]}]
    set islands [dict get $sym islands]
    dict for {idx pc} [dict get $g pads] {
        lassign [lindex $islands $idx] net cs
        # A pad on a slot beside its island leans toward the island. Variants (pad_variant): a
        # pad on a slot stands on the slot's centre (c) instead; one on a gate column stands
        # upright (u: li1 0.08 above and below its licon, none beside it), so that a wire may pass
        # its side nearer.
        set var [pad_variant $g $idx]
        set sh 0.0
        if {$var eq "b"} {
            # On the slot beside a diffusion break, standing in the break (between the two strips'
            # end contacts, above and below their diffusion).
            set sh [expr {[break_side $cols $pc] * [t break_um] / 2.0}]
        } elseif {$var in {u+ u-}} {
            # Upright on its gate column and shifted beside it (its poly still over the gate's).
            set sh [pad_gate_shift_um $var]
        } elseif {$var ne "c"} {
            if {$pc < [lindex $cs 0]} { set sh [t pad_shift_um] }
            if {$pc > [lindex $cs end]} { set sh [expr {-[t pad_shift_um]}] }
        }
        lappend out [list poly polysilicon $net $pc [expr {$sh - $ph}] $pc [expr {$sh + $ph}] $pp0 $pp1]
        lappend out [list pclicon pcontact $net $pc [expr {$sh - $lh}] $pc [expr {$sh + $lh}] [t pc_y0_um] [t pc_y1_um]]
        if {[dict get [lindex $cols $pc] kind] eq "slot" || $var in {u u+ u-}} {
            # On a slot the li1 pad stands upright (li.5 in y); that slot's straps are shortened for it.
            lappend out [list li locali $net $pc [expr {$sh - $lh}] $pc [expr {$sh + $lh}] $pp0 $pp1]
            # In a break, the band's li1 joins it to its column's node.
            if {$var eq "b"} {
                set lih2 [expr {[t li_w_um] / 2.0}]
                lappend out [list li locali $net $pc [expr {min(-$lih2, $sh - $lh)}] $pc [expr {max($lih2, $sh + $lh)}] [t bandli_y0_um] [t bandli_y1_um]]
            }
        } else {
            lappend out [list li locali $net $pc [expr {$sh - $lih}] $pc [expr {$sh + $lih}] [t bandli_y0_um] [t bandli_y1_um]]
        }
        set isl [lindex $islands $idx]
        if {[vetrama::place::island_split $isl]} {
            lappend out {*}[strap_shapes $sym $isl $pc $sh]
            continue
        }
        set lo [expr {min($pc, [lindex $cs 0])}]
        set hi [expr {max($pc, [lindex $cs end])}]
        if {$lo < $hi} {
            set dl [expr {$lo == $pc ? $sh - $ph : -[gate_len_um $sym [lindex $cols $lo]] / 2.0}]
            set dh [expr {$hi == $pc ? $sh + $ph : [gate_len_um $sym [lindex $cols $hi]] / 2.0}]
            lappend out [list poly polysilicon $net $lo $dl $hi $dh $pp0 $pp1]
        }
    }
    return $out
}

# level_span_um LEVEL: returns {y0 y1} of a poly strap at LEVEL: low, mid (the pad's height) or high.
proc vetrama::route::level_span_um {level} {
    switch -- $level {
        low { return [list [t strap_lo_y0_um] [t strap_lo_y1_um]] }
        high { return [list [t strap_hi_y0_um] [t strap_hi_y1_um]] }
        default { return [list [t pcpoly_y0_um] [t pcpoly_y1_um]] }
    }
}

# strap_shapes SYM ISLAND PC SH: returns the poly straps of an island that holds halves of split
# columns, its pad at column PC (shifted SH um): between each two of its columns a strap at the
# level of the halves it joins (low for N halves, high for P halves, the pad's height between
# whole gates), and from a pad beyond either end a strap to that end at its part's level.
proc vetrama::route::strap_shapes {sym isl pc sh} {
    lassign $isl net cs
    set parts [vetrama::place::island_parts $isl]
    set cols [dict get $sym cols]
    set ph [expr {[t pcpoly_w_um] / 2.0}]
    set out {}
    for {set k 1} {$k < [llength $cs]} {incr k} {
        set a [lindex $cs [expr {$k - 1}]]; set b [lindex $cs $k]
        set pa [lindex $parts [expr {$k - 1}]]; set pb [lindex $parts $k]
        set level [expr {"n" in [list $pa $pb] ? "low" : ("p" in [list $pa $pb] ? "high" : "mid")}]
        lassign [level_span_um $level] y0 y1
        lappend out [list poly polysilicon $net $a [expr {-[gate_len_um $sym [lindex $cols $a]] / 2.0}] \
            $b [expr {[gate_len_um $sym [lindex $cols $b]] / 2.0}] $y0 $y1]
    }
    if {$pc < [lindex $cs 0] || $pc > [lindex $cs end]} {
        set end [expr {$pc < [lindex $cs 0] ? 0 : [llength $cs] - 1}]
        set e [lindex $cs $end]
        lassign [level_span_um [vetrama::place::part_level [lindex $parts $end]]] y0 y1
        set hl [expr {[gate_len_um $sym [lindex $cols $e]] / 2.0}]
        # A strap below or above the pad's height reaches the pad's centre (where it overlaps the
        # pad: no further, for the diffusion beyond); at the pad's height it spans the pad.
        set far [expr {$y0 == [t pcpoly_y0_um] ? $ph : [t poly_w_um] / 2.0}]
        if {$pc < $e} {
            lappend out [list poly polysilicon $net $pc [expr {$sh - $far}] $e $hl $y0 $y1]
        } else {
            lappend out [list poly polysilicon $net $e -$hl $pc [expr {$sh + $far}] $y0 $y1]
        }
    }
    return $out
}

# memo NAME INPUTS SCRIPT: returns the result of SCRIPT (run in the caller) for INPUTS (a list of
# what it reads), kept for the last MEMO_KEEP INPUTS of NAME: INPUTS that hold, element for element,
# what an entry stored (compared as strings: the same objects compare at once) take its result.
proc vetrama::route::memo {name inputs script} {
    variable MEMO
    variable MEMO_KEEP
    if {![info exists MEMO($name)]} { set MEMO($name) {} }
    foreach entry $MEMO($name) {
        lassign $entry in out
        if {[llength $in] != [llength $inputs]} { continue }
        set same 1
        foreach a $in b $inputs { if {$a ne $b} { set same 0; break } }
        if {$same} { return $out }
    }
    set out [uplevel 1 $script]
    set MEMO($name) [lrange [linsert $MEMO($name) 0 [list $inputs $out]] 0 [expr {$MEMO_KEEP - 1}]]
    return $out
}

# g_fields G FIELDS: returns, per field of FIELDS, {1 value} if grid G has it, else {0 {}}.
proc vetrama::route::g_fields {g fields} {
    set out {}
    foreach f $fields { lappend out [expr {[dict exists $g $f] ? [list 1 [dict get $g $f]] : {0 {}}}] }
    return $out
}

# wire_shapes G: returns the li1, mcon and met1 shapes of the routed nets (those of a recent grid
# again where the parts of G they are drawn from are the same: the layout variants redraw one
# routing many times).
proc vetrama::route::wire_shapes {g} {
    return [memo wire_shapes [g_fields $g {occ cols wires stubs access vias boff}] {wire_shapes_of $g}]
}

# wire_shapes_of G: returns wire_shapes of G, worked out.
proc vetrama::route::wire_shapes_of {g} {
    set out {}
    set lh [expr {[t li_w_um] / 2.0}]
    set mh [expr {[t m1_w_um] / 2.0}]
    set ch [expr {[t mcon_um] / 2.0}]
    set b0 [t bandli_y0_um]; set b1 [t bandli_y1_um]
    set lo0 [t lowli_y0_um]; set lo1 [t lowli_y1_um]
    foreach r {N B Q R P L} { set Y($r) [row_y $r] }
    set cols [dict get $g cols]
    # band_offset's table: a column's offset, else 0.0.
    set boff [expr {[dict exists $g boff] ? [dict get $g boff] : {}}]
    # Every li1 node in use that is not a contact strap.
    dict for {k net} [dict get $g occ] {
        lassign [split $k ,] c r l
        if {$l ne "li"} { continue }
        if {$r eq "B"} {
            set d [expr {[dict exists $boff $c] ? [dict get $boff $c] : 0.0}]
            lappend out [list li locali $net $c [expr {$d - $lh}] $c [expr {$d + $lh}] $b0 $b1]
        } elseif {$r eq "L"} {
            lappend out [list li locali $net $c -$lh $c $lh $lo0 $lo1]
        } else {
            switch -- $r { N { set rk n } P { set rk p } default { set rk [string tolower [string map {N n P p} $r]] } }
            if {[lindex [dict get [lindex $cols $c] $rk] 0] ne "C"} {
                set y $Y($r)
                lappend out [list li locali $net $c -$lh $c $lh [expr {$y - $lh}] [expr {$y + $lh}]]
            }
        }
    }
    # The nodes where each net's wires start or end (m1_touches).
    set touch [dict create]
    foreach w [dict get $g wires] {
        lassign $w net a b
        dict set touch $net|$a 1; dict set touch $net|$b 1
        lassign [split $a ,] c1 r1 l
        lassign [split $b ,] c2 r2
        if {$c1 > $c2} { lassign [list $c1 $c2] c2 c1 }
        if {$r1 eq $r2} {
            set y $Y($r1)
            if {$l eq "li" && $r1 eq "B"} {
                lappend out [list li locali $net $c1 -$lh $c2 $lh $b0 $b1]
            } elseif {$l eq "li" && $r1 eq "L"} {
                lappend out [list li locali $net $c1 -$lh $c2 $lh $lo0 $lo1]
            } elseif {$l eq "li"} {
                lappend out [list li locali $net $c1 -$lh $c2 $lh [expr {$y - $lh}] [expr {$y + $lh}]]
            } else {
                lappend out [list m1 metal1 $net $c1 -$mh $c2 $mh [expr {$y - $mh}] [expr {$y + $mh}]]
            }
        } else {
            set rr [lsort [list $r1 $r2]]
            if {$l eq "li"} {
                # N row up to the band, the band up to the low track or the P row, the low track up
                # to the P row; a wire through the band beside the column's centre where its band
                # node is (band_offset).
                set d [expr {"B" in $rr ? ([dict exists $boff $c1] ? [dict get $boff $c1] : 0.0) : 0.0}]
                if {"N" in $rr} {
                    lappend out [list li locali $net $c1 [expr {$d - $lh}] $c1 [expr {$d + $lh}] $Y(N) $b1]
                } else {
                    lassign [li_span_um $r1 $r2] y0 y1
                    if {"P" in $rr} { set y1 $Y(P) }
                    lappend out [list li locali $net $c1 [expr {$d - $lh}] $c1 [expr {$d + $lh}] $y0 $y1]
                }
            } else {
                set ya $Y($r1); set yb $Y($r2)
                lappend out [list m1 metal1 $net $c1 -$mh $c1 $mh [expr {min($ya,$yb)}] [expr {max($ya,$yb)}]]
            }
        }
    }
    # A pin's met1 stub (plan_access) ends on its access row: the met1 reaches half a width past
    # the row, so that the block router's track crosses it.
    if {[dict exists $g stubs]} {
        dict for {pin nodes} [dict get $g stubs] {
            foreach k $nodes {
                lassign [split $k ,] c r l
                if {$l ne "m1"} { continue }
                set y $Y($r)
                lappend out [list m1 metal1 $pin $c -$mh $c $mh [expr {$y - $mh}] [expr {$y + $mh}]]
            }
        }
    }
    set e [t m1_enc_um]; set e1 [t m1_enc1_um]
    # Room for the block router's via and its way out on every pin (compacted like met1, never drawn).
    if {[dict exists $g access]} {
        dict for {pin at} [drawn_access $g] { lappend out {*}[access_shapes $pin $at] }
    }
    foreach v [lsort -unique [dict get $g vias]] {
        lassign $v net c r
        set y $Y($r)
        lappend out [list mcon viali $net $c -$ch $c $ch [expr {$y - $ch}] [expr {$y + $ch}]]
        set ex [expr {$ch + $e1}]; set ey [expr {$ch + $e}]
        lappend out [list m1 metal1 $net $c -$ex $c $ex [expr {$y - $ey}] [expr {$y + $ey}]]
        # If the net's met1 also reaches the row the pad overhangs, fill between them at pad width
        # (a 0.095 um slot between a wire and its own pad would be a met1.2 notch).
        set sh [via_shadow $r]
        if {$sh ne "" && [dict exists $touch $net|[key $c $sh m1]]} {
            set ys $Y($sh)
            lappend out [list m1 metal1 $net $c -$ex $c $ex [expr {min($y, $ys)}] [expr {max($y, $ys)}]]
        }
    }
    return $out
}

# pad_variant G IDX: returns the variant of island IDX's pad in grid G ("" the default, c on the
# slot's centre, u upright on its gate column, u+ and u- upright and shifted right or left of it;
# see refine_variants).
proc vetrama::route::pad_variant {g idx} {
    if {[dict exists $g padvar $idx]} { return [dict get $g padvar $idx] }
    return ""
}

# pad_gate_shift_um VAR: returns how far (um) a pad of variant VAR stands right of its gate column's
# centre: u+ and u- the template's pad_gate_shift_um right and left (its poly pad still over the
# gate's poly on both sides), 0 otherwise.
proc vetrama::route::pad_gate_shift_um {var} {
    switch -- $var {
        u+ { return [t pad_gate_shift_um] }
        u- { return [expr {-[t pad_gate_shift_um]}] }
    }
    return 0.0
}

# band_offset G C: returns how far (um) the li1 of column C's band node and of the column's
# vertical li1 wires stands beside the column's centre in grid G (0 unless refine_variants moved it).
proc vetrama::route::band_offset {g c} {
    if {[dict exists $g boff $c]} { return [dict get $g boff $c] }
    return 0.0
}

# break_side COLS C: returns 1 if slot C of COLS is the left half of a diffusion break (the next
# column its right half), -1 if the right half, else 0.
proc vetrama::route::break_side {cols c} {
    set brk {}
    foreach r {n p} { lappend brk brk_$r }
    set here [lindex $cols $c]
    if {$c + 1 < [llength $cols]} {
        set next [lindex $cols [expr {$c + 1}]]
        if {[dict get $next kind] eq "slot" && ([dict exists $next brk_n] || [dict exists $next brk_p])} { return 1 }
    }
    if {$c > 0 && ([dict exists $here brk_n] || [dict exists $here brk_p]) && [dict get [lindex $cols [expr {$c - 1}]] kind] eq "slot"} { return -1 }
    return 0
}

# variant_options SYM G ?MORE?: returns the layout variants open to routed grid G of placement SYM, a
# list of {kind key alternatives}: each pad's (pad IDX: c on a slot, u on a gate column, with MORE
# also u+ and u- there) and each band
# node's li1 beside its column's centre (boff C: -band_jog, +band_jog) where nothing else stands on
# it there (no pad, no via, no pin access, no stub).
proc vetrama::route::variant_options {sym g {more 0}} {
    set cols [dict get $g cols]
    set out {}
    set padcols {}
    dict for {idx pc} [dict get $g pads] {
        lappend padcols $pc
        set slot [expr {[dict get [lindex $cols $pc] kind] eq "slot"}]
        set alts [concat [expr {$slot ? "c" : "u"}] [expr {$slot && [break_side $cols $pc] != 0 ? "b" : ""}]]
        # With MORE, a pad on its gate column may also stand upright beside it (u+, u-).
        if {$more && !$slot} { lappend alts u+ u- }
        lappend out [list pad $idx $alts]
    }
    set held {}
    foreach v [dict get $g vias] { lassign $v net c r; if {$r eq "B"} { lappend held $c } }
    dict for {pin at} [dict get $g access] { if {[lindex $at 1] eq "B"} { lappend held [lindex $at 0] } }
    if {[dict exists $g stubs]} {
        dict for {pin nodes} [dict get $g stubs] { foreach k $nodes { lappend held [lindex [split $k ,] 0] } }
    }
    set j [t band_jog_um]
    dict for {k net} [dict get $g occ] {
        lassign [split $k ,] c r l
        if {$r ne "B" || $l ne "li" || $c in $padcols || $c in $held} { continue }
        lappend out [list boff $c [list -$j $j]]
    }
    return [lsort -index 1 -dictionary [lsort -index 0 $out]]
}

# m1_touches G NET NODE: returns 1 if a met1 wire of NET starts or ends at NODE.
proc vetrama::route::m1_touches {g net node} {
    foreach w [dict get $g wires] {
        lassign $w n a b
        if {$n eq $net && ($a eq $node || $b eq $node)} { return 1 }
    }
    return 0
}

# low_cols G: returns the slots whose P contact strap must clear a low track wire of another net
# (in its column or the next); those of a recent grid again where its nodes and columns are the
# same.
proc vetrama::route::low_cols {g} {
    return [memo low_cols [g_fields $g {occ cols}] {low_cols_of $g}]
}

# low_cols_of G: returns low_cols of G, worked out.
proc vetrama::route::low_cols_of {g} {
    set out {}
    set cols [dict get $g cols]
    set n [llength $cols]
    dict for {k net} [dict get $g occ] {
        lassign [split $k ,] c r l
        if {$r ne "L"} { continue }
        for {set s [expr {$c - 1}]} {$s <= $c + 1} {incr s} {
            if {$s < 0 || $s >= $n} { continue }
            set it [dict get [lindex $cols $s] p]
            if {[lindex $it 0] eq "C" && [lindex $it 1] ne $net} { lappend out $s }
        }
    }
    return [lsort -integer -unique $out]
}

# shapes SYM G: returns every shape of the cell except the frame (rails, wells, implants).
proc vetrama::route::shapes {sym g} {
    # A slot whose band node stands beside its centre keeps its straps clear of the band as a pad's
    # slot does (the band node's li1 carries the wire on past them), and so do the slots beside an
    # upright pad (its li1 reaches into the band's margins).
    set padcols [concat [dict values [dict get $g pads]] [expr {[dict exists $g boff] ? [dict keys [dict get $g boff]] : {}}]]
    dict for {idx pc} [dict get $g pads] {
        if {[pad_variant $g $idx] in {u u+ u-}} { lappend padcols [expr {$pc - 1}] [expr {$pc + 1}] }
        # A pad standing in a diffusion break reaches the far half's contacts too.
        if {[pad_variant $g $idx] eq "b"} { lappend padcols [expr {$pc + [break_side [dict get $g cols] $pc]}] }
    }
    set low [low_cols $g]
    set fixed [concat [diff_shapes $sym n $padcols] [diff_shapes $sym p $padcols $low] [gate_shapes $sym $g]]
    set wires [wire_shapes $g]
    set wires [concat $wires [break_pad_fills $g $wires]]
    if {![dict exists $g boff] || ![dict size [dict get $g boff]]} { return [concat $fixed $wires] }
    return [concat $fixed [flush_jogs $wires [concat $fixed $wires]]]
}

# break_pad_fills G WIRES: returns the li1 that joins each pad standing in a diffusion break (pad
# variant b) to its column at the pad's full height where its net's li1 runs up or down that
# column out of the band (among WIRES): the band's li1 that joins them is lower than the pad's, and
# the wire, the pad and the join would leave a notch under li1 spacing between the wire and the pad.
proc vetrama::route::break_pad_fills {g wires} {
    set cols [dict get $g cols]
    set out {}
    set lh [expr {[t licon_um] / 2.0}]
    set lih2 [expr {[t li_w_um] / 2.0}]
    dict for {idx pc} [dict get $g pads] {
        if {[pad_variant $g $idx] ne "b" || ![dict exists $g occ [key $pc B li]]} { continue }
        set net [dict get $g occ [key $pc B li]]
        set up 0
        foreach w $wires {
            lassign $w cls type wnet cl dl cr dr y0 y1
            if {$cls eq "li" && $wnet eq $net && $cl == $pc && $cr == $pc \
                    && ($y0 < [t bandli_y0_um] - 1e-6 || $y1 > [t bandli_y1_um] + 1e-6)} { set up 1 }
        }
        if {!$up} { continue }
        set sh [expr {[break_side $cols $pc] * [t break_um] / 2.0}]
        lappend out [list li locali $net $pc [expr {min(-$lih2, $sh - $lh)}] $pc [expr {max($lih2, $sh + $lh)}] \
            [t pcpoly_y0_um] [t pcpoly_y1_um]]
    }
    return $out
}

# flush_jogs WIRES ALL: returns WIRES with every li1 wire that stands beside its column's centre
# (band_offset) reaching as far up and down as the centred li1 of its net it meets in its column
# (among ALL): the two then end flush, so their outline has no step shorter than li1's width
# (Magic's li.1 check flags one where a wire ends part-way along the other); where two such
# centred pieces stand less than li1 spacing apart one above the other, a centred li1 fills the
# gap (else a notch).
proc vetrama::route::flush_jogs {wires shapes} {
    set lh [expr {[t li_w_um] / 2.0}]
    set sp [t li_space_um]
    set out {}
    set fill {}
    foreach s $wires {
        lassign $s cls type net cl dl cr dr y0 y1
        if {$cls eq "li" && $cl == $cr && $net ne "" && abs($dl + $lh) > 1e-6 && abs($dr - $dl - 2 * $lh) < 1e-6} {
            set met {}
            foreach o $shapes {
                lassign $o ocls otype onet ocl odl ocr odr oy0 oy1
                if {$ocls ne "li" || $onet ne $net || $ocl != $cl || $ocr != $cl || abs($odl + $lh) > 1e-6 || abs($odr - $lh) > 1e-6} { continue }
                if {$oy1 < $y0 - 1e-6 || $oy0 > $y1 + 1e-6} { continue }
                set y0 [expr {min($y0, $oy0)}]; set y1 [expr {max($y1, $oy1)}]
                lappend met [list $oy0 $oy1]
            }
            set s [list $cls $type $net $cl $dl $cr $dr $y0 $y1]
            # Two centred pieces it meets that stand closer than li1 spacing one above the other
            # would leave a notch beside the wire: the gap between them is filled.
            set prev ""
            foreach m [lsort -real -index 0 $met] {
                if {$prev ne "" && [lindex $m 0] > [lindex $prev 1] + 1e-6 && [lindex $m 0] - [lindex $prev 1] < $sp - 1e-6} {
                    lappend fill [list li locali $net $cl -$lh $cl $lh [lindex $prev 1] [lindex $m 0]]
                }
                if {$prev eq "" || [lindex $m 1] > [lindex $prev 1]} { set prev $m }
            }
        }
        lappend out $s
    }
    return [concat $out $fill]
}
