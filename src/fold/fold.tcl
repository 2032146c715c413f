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

# fold CELL: returns the list of finger dicts of CELL.
proc vetrama::fold::fold {cell} {
    set devs [dict get $cell devices]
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
        set tot [total_w_um $d]
        set wmin [finger_min_um [dict get $d type]]
        # Fewer fingers when the shared count would make them too narrow.
        while {$n > [min_fingers $d] && $tot / $n < $wmin - 1e-9} { incr n -1 }
        foreach w [finger_widths $tot $n] {
            lappend fingers [dict create id f$id dev [dict get $d name] type [dict get $d type] \
                d [dict get $d d] s [dict get $d s] g [dict get $d g] w $w l [dict get $d l]]
            incr id
        }
    }
    return $fingers
}
