# openroad router_drc.tcl: the detailed router's own DRC (drt::check_drc) on a routed block.
# Env: VB_ODB, VB_REPORT; optional damage VB_SHIFT_MASTER and VB_SHIFT_UM: the instance of
# that master nearest the core's centre is moved by VB_SHIFT_UM in x first (in memory only).
# Prints "shifted INST (MASTER) at (X, Y)" for a damage, then "violations N".
read_db $::env(VB_ODB)

# shift_nearest MASTER DX_UM: moves the instance of MASTER nearest the core centre by DX_UM;
# returns a description of it, or an empty string if the block has none.
proc shift_nearest {master dx} {
    set block [ord::get_db_block]
    set core [$block getCoreArea]
    set cx [expr {([$core xMin] + [$core xMax]) / 2}]
    set cy [expr {([$core yMin] + [$core yMax]) / 2}]
    set best ""; set bd 0
    foreach i [$block getInsts] {
        if {[[$i getMaster] getName] ne $master} continue
        lassign [$i getLocation] x y
        set d [expr {hypot($x - $cx, $y - $cy)}]
        if {$best eq "" || $d < $bd} { set best $i; set bd $d }
    }
    if {$best eq ""} { return "" }
    set u [$block getDbUnitsPerMicron]
    lassign [$best getLocation] x y
    $best setLocation [expr {$x + round($dx * $u)}] $y
    return [format "%s (%s) at (%.3f, %.3f)" [$best getName] $master [expr {$x / double($u)}] [expr {$y / double($u)}]]
}

if {[info exists ::env(VB_SHIFT_MASTER)]} {
    set what [shift_nearest $::env(VB_SHIFT_MASTER) $::env(VB_SHIFT_UM)]
    if {$what eq ""} { puts "vetrama: vblock: no instance of $::env(VB_SHIFT_MASTER)"; exit 1 }
    puts "shifted $what"
}
drt::check_drc -output_file $::env(VB_REPORT)
set n 0
set f [open $::env(VB_REPORT)]
foreach line [split [read $f] \n] { if {[string match "violation type:*" [string trim $line]]} { incr n } }
close $f
puts "violations $n"
