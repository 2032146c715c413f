# Reading the xschem LVS netlist of one cell into a cell dictionary.
#
# A cell is a dict:
#   name    cell name
#   pins    ordered list of pin names (from .subckt)
#   dirs    dict pin -> I/O/B (from *.PININFO, B when absent)
#   devices list of device dicts {name type d g s b w l nf m}
#           type is n or p; w and l in um (total W over all fingers).

namespace eval vetrama::netlist {
    # The device models the engine knows, and which diffusion row each goes to.
    variable MODELS {sky130_fd_pr__nfet_01v8 n sky130_fd_pr__pfet_01v8 p}
}

# fail CELL MESSAGE: raises a vetrama error naming the cell; does not return.
proc vetrama::netlist::fail {cell msg} {
    return -code error -errorcode VETRAMA "vetrama: $cell: $msg"
}

# value_um TEXT: returns a SPICE length in um (bare numbers are um, as the kit's models use scale=1u).
proc vetrama::netlist::value_um {text} {
    set t [string tolower [string trim $text "'\"{} "]]
    if {[regexp {^([-+0-9.e]+)(u|n|m|p)?m?$} $t -> num suf]} {
        if {![string is double -strict $num]} { return "" }
        switch -- $suf {
            ""  { return [expr {double($num)}] }
            u   { return [expr {double($num)}] }
            n   { return [expr {$num * 1e-3}] }
            p   { return [expr {$num * 1e-6}] }
            m   { return [expr {$num * 1e3}] }
        }
    }
    return ""
}

# logical_lines TEXT: returns the netlist's lines with '+' continuations joined and comments dropped.
proc vetrama::netlist::logical_lines {text} {
    set out {}
    foreach raw [split $text \n] {
        set line [string trimright $raw]
        if {[string match {\**} [string trimleft $line]] && ![string match {\*.PININFO*} $line]} { continue }
        if {[string match {+*} $line] && [llength $out]} {
            lset out end "[lindex $out end] [string range $line 1 end]"
        } elseif {[string trim $line] ne ""} {
            lappend out $line
        }
    }
    return $out
}

# read FILE CELL: returns the cell dict of subcircuit CELL in the SPICE file FILE.
proc vetrama::netlist::read {file cell} {
    variable MODELS
    if {![file readable $file]} { fail $cell "netlist $file not readable" }
    set f [open $file]; set text [::read $f]; close $f
    set inside 0
    set pins {}; set dirs [dict create]; set devices {}
    foreach line [logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            if {[lindex $words 1] eq $cell} {
                set inside 1
                set pins [lrange $words 2 end]
            }
            continue
        }
        if {!$inside} { continue }
        if {$key eq ".ends"} { set inside 2; break }
        if {[string match {\*.pininfo} $key]} {
            foreach pd [lrange $words 1 end] {
                lassign [split $pd :] p d
                dict set dirs $p [string toupper $d]
            }
            continue
        }
        if {[string index $key 0] ne "x"} {
            fail $cell "unsupported netlist element '[lindex $words 0]' (only sky130 MOSFET subcircuit instances are allowed)"
        }
        # X<name> d g s b model params...
        set nodes {}; set params [dict create]; set model ""
        foreach w [lrange $words 1 end] {
            if {[string first = $w] > 0} {
                lassign [split $w =] k v
                dict set params [string tolower $k] $v
            } elseif {$model eq "" && [llength $nodes] < 4} {
                lappend nodes $w
            } else {
                set model $w
            }
        }
        set name [lindex $words 0]
        if {$model eq "" && [llength $nodes] == 4} { set model [lindex $nodes end]; set nodes [lrange $nodes 0 2] }
        if {![dict exists $MODELS $model]} {
            fail $cell "device $name: unknown device '$model' (vetrama knows [join [dict keys $MODELS] {, }])"
        }
        if {[llength $nodes] != 4} { fail $cell "device $name: expected 4 terminals, found [llength $nodes]" }
        set dev [dict create name $name type [dict get $MODELS $model] model $model]
        foreach k {d g s b} n $nodes { dict set dev $k $n }
        foreach {k def} {w "" l 0.15 nf 1 m 1 mult 1} {
            set v [expr {[dict exists $params $k] ? [dict get $params $k] : $def}]
            if {$v eq ""} { fail $cell "device $name: no W given" }
            if {$k in {w l}} {
                set u [value_um $v]
                if {$u eq ""} { fail $cell "device $name: cannot read $k=$v" }
                set v $u
            }
            dict set dev $k $v
        }
        set m [expr {[dict get $dev m] * [dict get $dev mult]}]
        dict unset dev mult
        dict set dev m $m
        lappend devices $dev
    }
    if {$inside == 0} { fail $cell "no .subckt $cell in $file" }
    foreach p $pins { if {![dict exists $dirs $p]} { dict set dirs $p B } }
    return [dict create name $cell pins $pins dirs $dirs devices $devices]
}
