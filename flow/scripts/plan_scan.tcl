# tclsh flow/scripts/plan_scan.tcl CELL WIDTH_UM ?SPICE?: the experiment behind docs/engine.md's
# "mux2t_2 and the 9-site mux": which placements of CELL (its netlist SPICE, by default the one in
# build/netlist that bin/vetrama wrote) could reach WIDTH_UM at all. Draws 60 random trail covers
# of each row and the net-split covers (the generators the search uses, seeded by "scan"), aligns
# every N cover with every P cover (pair_score, then also with split columns: split_columns), and
# for each distinct structure of at most 19 columns works out its pad plans without wires: prints
# how many structures there are, how many have a plan within WIDTH_UM (plan_within, 20000 plan
# widths each), and the four with the least content (the right edge before rounding to sites, of
# the narrowest kept plans and up to 20 more as narrow) with their rows.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root src/synth.tcl]
lassign $argv cellname target spice
if {$spice eq ""} { set spice [file join $root build/netlist/$cellname.spice] }

# rows_text SYM: returns placement SYM's two rows (contacts by net, [gate net], . diffusion with
# neither, _ no diffusion, | a break before) and its islands, as text.
proc rows_text {sym} {
    set fd [dict get $sym fingers]
    foreach r {n p} { set row($r) {} }
    foreach col [dict get $sym cols] {
        foreach r {n p} {
            set it [dict get $col $r]
            switch -- [lindex $it 0] {
                C { set s [lindex $it 1] }
                G { set s "\[[dict get $fd [lindex $it 1] g]\]" }
                D { set s . }
                default { set s _ }
            }
            lappend row($r) [expr {[dict exists $col brk_$r] ? "|$s" : $s}]
        }
    }
    return "  N: [join $row(n) { }]\n  P: [join $row(p) { }]\n  islands: [dict get $sym islands]"
}

set cell [vetrama::netlist::check [vetrama::netlist::read $spice $cellname]]
set fingers [vetrama::fold::fold $cell]
set fd [dict create]
foreach f $fingers { dict set fd [dict get $f id] $f }
vetrama::order::set_seed scan
foreach r {n p} {
    set cv($r) [vetrama::order::covers [vetrama::rows $fingers $r] $vetrama::RAILS 60]
    lappend cv($r) {*}[vetrama::order::net_split_covers [vetrama::rows $fingers $r] $vetrama::RAILS 24]
}
set seen [dict create]; set res {}; set within 0
foreach n $cv(n) {
    foreach p $cv(p) {
        set m [lindex [vetrama::pair_score $n $p $fd] 1]
        set m2 [vetrama::order::split_columns $m [vetrama::order::row_gates $n $fd] [vetrama::order::row_gates $p $fd] $fd]
        foreach mm [lsort -unique [list $m $m2]] {
            set sym [vetrama::place::symbolic $cell $fingers $n $p $mm]
            set key [vetrama::place::structure $sym]
            if {[dict exists $seen $key] || [llength [dict get $sym cols]] > 19} { continue }
            dict set seen $key 1
            if {![llength [dict get $sym islands]]} { continue }
            set ctx [vetrama::place::plan_context $sym]
            set steps 20000
            if {[vetrama::place::plan_within ctx $target steps]} { incr within }
            set steps 4000
            lassign [vetrama::place::best_plans ctx 4 1e9 steps 20] found done more
            set least 1e9
            foreach f [concat $found $more] {
                set right [lindex [vetrama::place::plan_width ctx [lindex $f 2]] 2]
                if {$right < $least} { set least $right; set plan [lindex $f 2] }
            }
            if {$least < 1e9} { lappend res [list $least $plan [rows_text $sym]] }
        }
    }
}
puts "$cellname: [dict size $seen] structures of at most 19 columns, $within with a pad plan within $target um"
foreach r [lrange [lsort -real -index 0 $res] 0 3] {
    lassign $r least plan text
    puts [format "content %.3f um (plan %s)\n%s" $least $plan $text]
}
