# tclsh flow/scripts/free_routings.tcl CELL WIDTH_UM LEF: the experiment behind docs/engine.md's
# "what keeps the three-input gates above hd's width": CELL (its netlist in build/netlist, as
# bin/vetrama wrote it) routed by the pad-plan search with no pin access kept at all (every plan
# of its placements no wider than WIDTH_UM without wires, both net orders, both adjacency costs,
# met1 over other pins' li1 dear or free), and each distinct routing no wider than WIDTH_UM written
# to LEF as a macro (pins and obstructions on li1, mcon and met1, the rails), for
# flow/scripts/pin_access.sh: OpenROAD's pin access says which of them it can reach. Prints the
# count of plans, routings tried and distinct routings written.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root src/synth.tcl]
# No access kept: every pin's access is left to the block router.
proc vetrama::route::check_access {g sym} { return $g }
lassign $argv cellname target outlef

# lef_rects RECTS TYPE LAYER NETS KEEP: returns the LEF lines of the rectangles of RECTS ({type net
# x0 y0 x1 y1}) of Magic type TYPE whose net is (KEEP 1) or is not (KEEP 0) in NETS, on LEF LAYER.
proc lef_rects {rects type layer nets keep} {
    set out ""
    foreach r $rects {
        lassign $r t net
        if {$t ne $type || ($net in $nets) != $keep} { continue }
        append out "        RECT [join [lmap v [lrange $r 2 5] {format %.3f $v}] { }] ;\n"
    }
    return [expr {$out eq "" ? "" : "      LAYER $layer ;\n$out"}]
}

# macro NAME WIDTH RECTS PINS: returns the LEF macro NAME of a routing's drawn li1, mcon and met1.
proc macro {name width rects pins} {
    set h [vetrama::tpl::get row_h_um]
    set s "MACRO $name\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  SIZE [format %.3f $width] BY [format %.3f $h] ;\n  SYMMETRY X Y ;\n  SITE [vetrama::tpl::get site_name] ;\n"
    set rm [expr {[vetrama::tpl::get rail_m1_w_um] / 2.0}]
    set rl [expr {[vetrama::tpl::get rail_li_w_um] / 2.0}]
    foreach {p use y} [list VGND GROUND 0.0 VPWR POWER $h] {
        append s "  PIN $p\n    DIRECTION INOUT ;\n    USE $use ;\n    PORT\n      LAYER met1 ;\n"
        append s "        RECT 0 [format %.3f [expr {$y - $rm}]] [format %.3f $width] [format %.3f [expr {$y + $rm}]] ;\n"
        append s "      LAYER li1 ;\n        RECT 0 [format %.3f [expr {$y - $rl}]] [format %.3f $width] [format %.3f [expr {$y + $rl}]] ;\n    END\n  END $p\n"
    }
    foreach p $pins {
        append s "  PIN $p\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n"
        append s [lef_rects $rects locali li1 [list $p] 1] [lef_rects $rects metal1 met1 [list $p] 1] "    END\n  END $p\n"
    }
    append s "  OBS\n" [lef_rects $rects locali li1 $pins 0] [lef_rects $rects metal1 met1 $pins 0]
    append s [lef_rects $rects viali mcon {} 0] "  END\nEND $name\n\n"
    return $s
}

set cell [vetrama::netlist::check [vetrama::netlist::read [file join $root build/netlist/$cellname.spice] $cellname]]
set fingers [vetrama::fold::fold $cell]
set syms [vetrama::plan_syms $cell $fingers [vetrama::candidates $cell $fingers 24] [dict get $vetrama::PLAN placements]]
set vetrama::route::ACCESS 0
set vetrama::route::LOWTRACK 1
set plans {}
set steps 4000
foreach sym $syms {
    set ctx [vetrama::place::plan_context $sym]
    lassign [vetrama::place::best_plans ctx 30 1e9 steps] found done
    foreach f $found {
        lassign $f w xs plan
        if {$w <= $target + 1e-6} { lappend plans [list $sym $plan $xs $w] }
    }
}
set seen [dict create]
set lef "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
set n 0; set tried 0
foreach e $plans {
    lassign $e sym plan xs w
    foreach adj $vetrama::route::ADJS {
        foreach pin [list $vetrama::route::PIN_COST 0] {
            set k 0
            foreach order [vetrama::net_orders $sym 2] {
                dict set vetrama::route::COST adj $adj
                dict set vetrama::route::COST pin $pin
                incr tried
                if {[catch {vetrama::route::route $sym $order $k $plan $xs $w -1} g]} { incr k; continue }
                incr k
                lassign [vetrama::evaluate $cellname $sym $g] cost shapes cxs width
                if {$width > $target + 1e-6} { continue }
                set rects {}
                foreach s $shapes {
                    if {[lindex $s 1] in {locali metal1 viali}} { lappend rects [vetrama::draw::absolute $s $cxs] }
                }
                set key [lsort $rects]
                if {[dict exists $seen $key]} { continue }
                dict set seen $key 1
                incr n
                append lef [macro "free__[string map {_ {}} $cellname]r${n}_1" $width $rects [dict get $sym pins]]
            }
        }
    }
}
set f [open $outlef w]
puts -nonewline $f "${lef}END LIBRARY\n"
close $f
puts "$cellname: [llength $plans] plans at most $target um, $tried routings, $n distinct at most $target um written to $outlef"
