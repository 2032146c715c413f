#!/usr/bin/env tclsh
# tech_lef.tcl KIT.tlef: prints the kit's technology LEF with vetrama's SITE (from
# tech/template.tcl) added after the kit's own SITE definitions. Read at run time; the
# result goes to build/platform/, never into the repository.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tech template.tcl]

# site_text: returns the LEF SITE block of the template's site.
proc site_text {} {
    set n [vetrama::tpl::get site_name]
    return [format "SITE %s\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE %.3f BY %.3f ;\nEND %s\n" \
        $n [vetrama::tpl::get site_w_um] [vetrama::tpl::get row_h_um] $n]
}

# with_site TEXT: returns TEXT with the SITE inserted before its first LAYER statement.
proc with_site {text} {
    if {![regexp -indices -line {^LAYER } $text at]} {
        puts stderr "vetrama: tech LEF: no LAYER statement in the kit technology LEF"
        exit 1
    }
    set i [lindex $at 0]
    return "[string range $text 0 [expr {$i - 1}]][site_text]\n[string range $text $i end]"
}

set f [open [lindex $argv 0]]; set text [read $f]; close $f
puts -nonewline [with_site $text]
