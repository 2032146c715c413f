# Magic batch: builds a damaged copy of the tap cell (in build/, never the source).
# Env: VV_KIND (spacing | contact), VV_TAP (tap GDS), VV_OUT (GDS path of the result).
#  spacing: wrapper tap|COPY|tap, COPY = the tap plus a met1 shape cut 0.04 um below met1.2
#           from the VGND rail; top cell dmg__spacing.
#  contact: the tap alone with its n-tap licon replaced by plain tap diffusion (the nwell
#           is then not contacted); top cell vetrama__tap_1__dmg_contact.
set here [file dirname [file normalize [info script]]]
source [file join $here vmagic.tcl]
source [file join [file dirname [file dirname $here]] tech template.tcl]
proc t {n} { return [vetrama::tpl::get $n] }
set tap vetrama__tap_1
set kind [vv::arg KIND]

# spacing_copy: builds the tap copy with the met1 spacing fault; returns its name.
proc spacing_copy {} {
    global tap
    set copy ${tap}__dmg_spacing
    vv::new_top $copy
    vv::place $tap 0 0 N
    set w [vv::width_of $tap]
    set y0 [expr {[t rail_m1_w_um] / 2.0 + [t m1_space_um] - 0.04}]
    set hgt [vetrama::tpl::snap_um [expr {[t m1_area_um2] / $w + [t grid_um]}]]
    box values 0um [format %.3fum $y0] [format %.3fum $w] [format %.3fum [expr {$y0 + $hgt}]]
    paint metal1
    vv::set_boundary 0 0 $w [t row_h_um]
    return $copy
}

if {$kind eq "spacing"} {
    vv::read_gds $tap [vv::arg TAP]
    vv::guard $tap {
        set copy [spacing_copy]
        vv::new_top dmg__spacing
        set x 0.0
        foreach c [list $tap $copy $tap] {
            vv::place $c $x 0 N
            set x [expr {$x + [vv::width_of $c]}]
        }
        vv::write_gds dmg__spacing [vv::arg OUT]
    }
} elseif {$kind eq "contact"} {
    vv::read_gds $tap [vv::arg TAP] 0
    vv::guard $tap {
        set copy ${tap}__dmg_contact
        cellname rename $tap $copy
        load $copy -silent
        tech unlock *
        select top cell
        select area nsubstratencontact
        set b [select bbox]
        if {[llength $b] != 4 || [lindex $b 2] <= [lindex $b 0]} { vv::fail "$tap: no n-tap contact to remove" }
        select clear
        box values {*}[lmap v $b {string cat $v i}] ;# select bbox is in internal units
        erase nsubstratencontact
        paint nsubstratendiff
        paint locali
        vv::write_gds $copy [vv::arg OUT]
    }
} else {
    vv::fail "harness: unknown damage $kind"
}
quit -noprompt
