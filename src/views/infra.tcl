# Infrastructure cells drawn from the template: the tap cell and the fill cells.

namespace eval vetrama::infra {
    namespace import ::vetrama::paint::*
}

# t NAME: returns the template value NAME.
proc vetrama::infra::t {name} { return [vetrama::tpl::get $name] }

# tap_contact TYPE CTYPE Y0 Y1 RAIL_Y: paints one tap diffusion with its licon and the li1 to its rail; returns nothing.
proc vetrama::infra::tap_contact {type ctype y0 y1 rail_y} {
    set x0 [t tap_x0_um]; set x1 [t tap_x1_um]
    rect $type $x0 $y0 $x1 $y1
    set ym [expr {($y0 + $y1) / 2.0}]
    set c [expr {[t licon_um] / 2.0}]
    rect $ctype $x0 [expr {$ym - $c}] $x1 [expr {$ym + $c}]
    set e [t li_enc1_um]
    if {$rail_y < $ym} {
        rect locali $x0 $rail_y $x1 [expr {$ym + $c + $e}]
    } else {
        rect locali $x0 [expr {$ym - $c - $e}] $x1 $rail_y
    }
}

# tap NAME: draws the one-site well tap cell; returns its width in um.
proc vetrama::infra::tap {name} {
    set w [t site_w_um]
    vetrama::frame::new_cell $name
    vetrama::frame::rails $w
    vetrama::frame::wells $w
    tap_contact psubstratepdiff psubstratepcontact [t ptap_y0_um] [t ptap_y1_um] 0
    tap_contact nsubstratendiff nsubstratencontact [t ntap_y0_um] [t ntap_y1_um] [t row_h_um]
    vetrama::frame::implants $w tap
    vetrama::frame::boundary $w {CORE WELLTAP}
    vetrama::frame::power_ports $w
    return $w
}

# fill NAME SITES: draws a fill cell SITES wide that keeps rails, wells and implants continuous; returns its width in um.
proc vetrama::infra::fill {name sites} {
    set w [expr {$sites * [t site_w_um]}]
    vetrama::frame::new_cell $name
    vetrama::frame::rails $w
    vetrama::frame::wells $w
    vetrama::frame::implants $w logic
    vetrama::frame::boundary $w {CORE SPACER}
    vetrama::frame::power_ports $w
    return $w
}
