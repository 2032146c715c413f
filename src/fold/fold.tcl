# Folding: every device becomes one or more fingers no wider than its
# diffusion band. Complementary devices on the same gate net get the same
# finger count where their widths allow, so that their gates share columns.
#
# A finger is a dict {id dev type d s g w l}; w is the finger width in um.

namespace eval vetrama::fold {}

# band_max_um TYPE: returns the widest finger the template allows for device type n or p.
proc vetrama::fold::band_max_um {type} {
    return [vetrama::tpl::get [expr {$type eq "n" ? "wn_max_um" : "wp_max_um"}]]
}

# total_w_um DEV: returns the total channel width of a device (W x m).
proc vetrama::fold::total_w_um {dev} {
    return [expr {[dict get $dev w] * [dict get $dev m]}]
}

# min_fingers DEV: returns the fewest fingers that fit DEV into its band.
proc vetrama::fold::min_fingers {dev} {
    set n [expr {int(ceil([total_w_um $dev] / [band_max_um [dict get $dev type]] - 1e-9))}]
    return [expr {max($n, [dict get $dev nf])}]
}

# finger_min_um TYPE: returns the narrowest finger the engine draws for device type n or p.
proc vetrama::fold::finger_min_um {type} {
    return [vetrama::tpl::get finger_min_um]
}

# finger_widths TOTAL N: returns N finger widths on the 0.005 um grid that sum to TOTAL.
proc vetrama::fold::finger_widths {total n} {
    set units [expr {round($total * 200)}]
    set base [expr {$units / $n}]
    set extra [expr {$units - $base * $n}]
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lappend out [expr {($base + ($i < $extra ? 1 : 0)) / 200.0}]
    }
    return $out
}

# fits DEV N: returns 1 if DEV splits into N fingers each no narrower than finger_min_um and no
# wider than its band, else 0.
proc vetrama::fold::fits {dev n} {
    set ws [lsort -real [finger_widths [total_w_um $dev] $n]]
    set type [dict get $dev type]
    return [expr {[lindex $ws 0] >= [finger_min_um $type] - 1e-9 && [lindex $ws end] <= [band_max_um $type] + 1e-9}]
}

# um_text X: returns X (um) as text with two or three decimals (0.52, 1.04, 0.425).
proc vetrama::fold::um_text {x} {
    return [regsub {(\.[0-9][0-9])0$} [format %.3f $x] {\1}]
}

# foldable_um TYPE: returns, as text, the total widths that fold into legal fingers of device type n
# or p: n fingers take n x finger_min_um .. n x the band, and from the count where these ranges
# meet every wider W folds ("W <= 0.52 or 0.84..1.04 or ... or W >= 2.10" for N).
proc vetrama::fold::foldable_um {type} {
    set lo [finger_min_um $type]; set hi [band_max_um $type]
    set parts [list "W <= [um_text $hi]"]
    if {$hi <= $lo + 1e-9} { return [lindex $parts 0] }
    for {set n 2} {1} {incr n} {
        if {$n * $hi >= ($n + 1) * $lo - 1e-9} {
            lappend parts "W >= [um_text [expr {$n * $lo}]]"
            return [join $parts " or "]
        }
        lappend parts "[um_text [expr {$n * $lo}]]..[um_text [expr {$n * $hi}]]"
    }
}

# refuse CELL DEV: raises the named error of a device that no finger count folds into fingers of
# finger_min_um .. its band; does not return.
proc vetrama::fold::refuse {cell dev} {
    set type [dict get $dev type]
    set n [min_fingers $dev]
    set ws [lsort -real [finger_widths [total_w_um $dev] $n]]
    set what [expr {$n == 1 ? "1 finger" : [lindex $ws 0] == [lindex $ws end] ? "$n fingers" : "the narrowest of $n fingers"}]
    set why [format "%s would be %s um, below the %s um minimum finger (the kit's models have no narrower bin)" \
        $what [um_text [lindex $ws 0]] [um_text [finger_min_um $type]]]
    if {$n > 1} {
        append why [format ", %d finger%s would be wider than the %s band's %s um" [expr {$n - 1}] \
            [expr {$n > 2 ? "s" : ""}] [string toupper $type] [um_text [band_max_um $type]]]
    }
    vetrama::netlist::fail [dict get $cell name] [format "device %s: W=%s um cannot be folded: %s (%s widths that fold: %s)" \
        [dict get $dev name] [um_text [total_w_um $dev]] $why [string toupper $type] [foldable_um $type]]
}

# fold CELL: returns the list of finger dicts of CELL; refuses (named error) a device that cannot
# be folded into fingers of finger_min_um .. its band.
proc vetrama::fold::fold {cell} {
    set devs [dict get $cell devices]
    foreach d $devs {
        if {![fits $d [min_fingers $d]]} { refuse $cell $d }
    }
    # The finger count each gate net asks for: the most any device on it needs.
    set want [dict create]
    foreach d $devs {
        set g [dict get $d g]
        set n [min_fingers $d]
        if {![dict exists $want $g] || [dict get $want $g] < $n} { dict set want $g $n }
    }
    set fingers {}
    set id 0
    foreach d $devs {
        set n [dict get $want [dict get $d g]]
        # Fewer fingers when the shared count would make them too narrow (min_fingers always fits).
        while {$n > [min_fingers $d] && ![fits $d $n]} { incr n -1 }
        foreach w [finger_widths [total_w_um $d] $n] {
            lappend fingers [dict create id f$id dev [dict get $d name] type [dict get $d type] \
                d [dict get $d d] s [dict get $d s] g [dict get $d g] w $w l [dict get $d l]]
            incr id
        }
    }
    return $fingers
}
