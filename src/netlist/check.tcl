# Checking a cell dictionary before synthesis: every refusal names the cell,
# the device or net, and the cause.

namespace eval vetrama::netlist {
    variable POWER_PINS {VPWR VGND VPB VNB}
}

# nets_of CELL KEYS: returns a dict net -> list of device names touching it through terminals KEYS.
proc vetrama::netlist::nets_of {cell keys} {
    set out [dict create]
    foreach d [dict get $cell devices] {
        foreach k $keys { dict lappend out [dict get $d $k] [dict get $d name] }
    }
    return $out
}

# check CELL: returns CELL unchanged if the engine can synthesise it; raises a named error otherwise.
proc vetrama::netlist::check {cell} {
    variable POWER_PINS
    set name [dict get $cell name]
    set pins [dict get $cell pins]
    foreach p $POWER_PINS {
        if {$p ni $pins} { fail $name "missing power pin $p (pins are: [join $pins {, }])" }
    }
    if {[llength [dict get $cell devices]] == 0} { fail $name "no transistors" }
    set diff [nets_of $cell {d s}]
    set gates [nets_of $cell {g}]
    foreach d [dict get $cell devices] {
        set dn [dict get $d name]
        set t [dict get $d type]
        set wantb [expr {$t eq "n" ? "VNB" : "VPB"}]
        if {[dict get $d b] ne $wantb} {
            fail $name "device $dn: body on [dict get $d b], must be $wantb"
        }
        if {[dict get $d l] < 0.15 - 1e-9} { fail $name "device $dn: L=[dict get $d l] below 0.15" }
        set w [expr {[dict get $d w] / [dict get $d nf]}]
        if {$w < [vetrama::tpl::get w_min_um] - 1e-9} {
            fail $name "device $dn: W=[dict get $d w] per finger is below [vetrama::tpl::get w_min_um] (diff/tap.2)"
        }
        set wf [vetrama::fold::finger_min_um $t]
        if {$w < $wf - 1e-9} {
            fail $name "device $dn: W=$w per finger is below $wf: the kit's ngspice models have no bin below it"
        }
        set ds [list [dict get $d d] [dict get $d s]]
        if {"VPWR" in $ds && "VGND" in $ds} {
            fail $name "device $dn: connects VPWR to VGND through its channel"
        }
        foreach n $ds {
            if {$n in {VPB VNB}} { fail $name "device $dn: diffusion on body pin $n" }
        }
        set rail [expr {$t eq "n" ? "VPWR" : "VGND"}]
        if {$rail in $ds} {
            fail $name "device $dn: a [expr {$t eq "n" ? "n" : "p"}]fet on $rail cannot reach that rail from its diffusion row"
        }
        set g [dict get $d g]
        if {$g in $POWER_PINS} {
            fail $name "device $dn: gate tied to supply rail $g (not taken: vetrama draws gates on signal nets only)"
        }
        if {![dict exists $diff $g] && $g ni $pins} {
            fail $name "device $dn: gate net $g is floating (no pin and no device drives it)"
        }
    }
    foreach p $pins {
        if {$p in {VPB VNB}} { continue }
        if {![dict exists $diff $p] && ![dict exists $gates $p]} {
            fail $name "pin $p connects to no device"
        }
    }
    return $cell
}
