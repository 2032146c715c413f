# The frame every vetrama cell shares: rails, wells, implants, boundary and
# power ports, all read from the template (tech/template.tcl).

namespace eval vetrama::frame {
    namespace import ::vetrama::paint::*
}

# t NAME: returns the template value NAME.
proc vetrama::frame::t {name} { return [vetrama::tpl::get $name] }

# rails W_UM: paints the li1 and met1 rails and one mcon per site; returns nothing.
proc vetrama::frame::rails {w} {
    set h [t row_h_um]
    set lw [expr {[t rail_li_w_um] / 2.0}]
    set mw [expr {[t rail_m1_w_um] / 2.0}]
    set c [expr {[t mcon_um] / 2.0}]
    foreach y [list 0 $h] {
        rect locali 0 [expr {$y - $lw}] $w [expr {$y + $lw}]
        rect metal1 0 [expr {$y - $mw}] $w [expr {$y + $mw}]
        for {set x [t rail_mcon_off_um]} {$x < $w} {set x [expr {$x + [t site_w_um]}]} {
            rect viali [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
        }
    }
}

# wells W_UM: paints the nwell (past both side edges) and a pwell marker for VNB; returns nothing.
proc vetrama::frame::wells {w} {
    set e [t nwell_xext_um]
    rect nwell [expr {-$e}] [t nwell_y0_um] [expr {$w + $e}] [t nwell_y1_um]
    rect pwell 0 0 $w [t nwell_y0_um]
}

# implants W_UM KIND: sets the implant mask hints; returns nothing. Logic and fill cells: nsdm below
# imp_y, psdm above, both reaching tap_strip past the row edge as the tap's strips do. Tap cells: the same polarity in strips at both row edges, psdm around the p tap
# and nsdm around the n tap between them.
proc vetrama::frame::implants {w kind} {
    set h [t row_h_um]
    if {$kind eq "tap"} {
        set s [t tap_strip_um]
        set p1 [t tap_psdm_y1_um]
        property dimension MASKHINTS_NSDM 0 [um [expr {-$s}]] [um $w] [um $s] \
            0 [um $p1] [um $w] [um [expr {$h - $s}]]
        property dimension MASKHINTS_PSDM 0 [um $s] [um $w] [um $p1] \
            0 [um [expr {$h - $s}]] [um $w] [um [expr {$h + $s}]]
    } else {
        set s [t tap_strip_um]
        set y [t imp_y_um]
        property dimension MASKHINTS_NSDM 0 [um [expr {-$s}]] [um $w] [um $y]
        property dimension MASKHINTS_PSDM 0 [um $y] [um $w] [um [expr {$h + $s}]]
    }
}

# npc_strip W_UM: sets the npc mask hint of a logic cell: one strip across the cell over the
# gate-contact licon row (abutting cells' strips meet, as npc.2 wants); returns nothing.
proc vetrama::frame::npc_strip {w} {
    property dimension MASKHINTS_NPC 0 [um [t npc_y0_um]] [um $w] [um [t npc_y1_um]]
}

# boundary W_UM CLASS: sets FIXED_BBOX and the LEF properties; returns nothing.
proc vetrama::frame::boundary {w class} {
    property dimension FIXED_BBOX 0 0 [um $w] [um [t row_h_um]]
    property LEFclass $class
    property LEFsite [t site_name]
    property LEFsymmetry "X Y"
}

# power_ports W_UM: labels VGND/VPWR on the met1 rails and VPB/VNB on the wells as ports; returns nothing.
proc vetrama::frame::power_ports {w} {
    set h [t row_h_um]
    set mw [expr {[t rail_m1_w_um] / 2.0}]
    port_label VGND metal1 0 [expr {-$mw}] $w $mw inout ground
    port_label VPWR metal1 0 [expr {$h - $mw}] $w [expr {$h + $mw}] inout power
    set e [t nwell_xext_um]
    port_label VPB nwell 0 [t nwell_y0_um] $w [t nwell_y1_um] inout power
    port_label VNB pwell 0 0 $w [t nwell_y0_um] inout ground
}

# port_label NAME LAYER X0 Y0 X1 Y1 CLASS USE: makes a labelled port on LAYER; returns nothing.
proc vetrama::frame::port_label {name layer x0 y0 x1 y1 class use} {
    text_label $name $layer $x0 $y0 $x1 $y1
    port make
    port class $class
    port use $use
}

# port_order PINS: numbers the edit cell's ports 1, 2, ... in the order of PINS (a schematic's
# .subckt line), whatever order they were made in, so that its extracted netlist, GDS and LEF list
# them as the schematic and the released netlists do; returns nothing.
proc vetrama::frame::port_order {pins} {
    set i 0
    foreach p $pins { port $p index [incr i] }
}

# new_cell NAME: starts an empty edit cell NAME (discarding any loaded one); returns nothing.
proc vetrama::frame::new_cell {name} {
    catch {cellname delete $name}
    load $name -silent
    tech unlock *
    select top cell
    erase *
}
