# openroad block_metrics.tcl: reads a routed block and writes (1) VB_OUT, "key value" lines:
# core_um2, cell_um2 (logic), tap_um2, fill_um2, ws_ns, delay_ns, count:<master> per master;
# (2) VB_PWR_V, the netlist with power pins (write_verilog -include_pwr_gnd).
# Env: VB_ODB, VB_SDC, VB_SPEF, VB_LIBS (Liberty files), VB_OUT, VB_PWR_V.
foreach l $::env(VB_LIBS) { read_liberty $l }
read_db $::env(VB_ODB)
read_sdc $::env(VB_SDC)
if {[file exists $::env(VB_SPEF)]} { read_spef $::env(VB_SPEF) }

# kind MASTER: returns tap, fill or logic for a master.
proc kind {m} {
    set t [$m getType]
    if {$t eq "CORE_WELLTAP" || [string match *tap* [$m getName]]} { return tap }
    if {$t eq "CORE_SPACER" || [string match *fill* [$m getName]]} { return fill }
    return logic
}

# areas BLOCK: returns a dict with area per kind and count per master.
proc areas {block} {
    set d [dict create logic 0.0 tap 0.0 fill 0.0]
    set u [expr {double([$block getDbUnitsPerMicron])}]
    foreach i [$block getInsts] {
        set m [$i getMaster]
        dict set d [kind $m] [expr {[dict get $d [kind $m]] + [$m getWidth] * [$m getHeight] / $u / $u}]
        dict incr d count:[$m getName]
    }
    return $d
}

# core_area BLOCK: returns the core area in um2.
proc core_area {block} {
    set r [$block getCoreArea]
    set u [expr {double([$block getDbUnitsPerMicron])}]
    return [expr {[$r dx] * [$r dy] / $u / $u}]
}

# path_delay: returns the delay (ns) of the path of the worst setup slack, input to output: its
# arrival at the output less its arrival at the input (the input delay the SDC gives it), read
# from the path itself, whatever delays the SDC sets (spec/block.tsv states them; block-setup).
proc path_delay {} {
    set path [[lindex [find_timing_paths -path_delay max -group_path_count 1] 0] path]
    return [expr {([$path arrival] - [[$path start_path] arrival]) * 1e9}]
}

set block [ord::get_db_block]
set d [areas $block]
set ws [expr {[sta::worst_slack_cmd max] * 1e9}]  ;# seconds to ns
set f [open $::env(VB_OUT) w]
puts $f [format "core_um2 %.3f" [core_area $block]]
puts $f [format "cell_um2 %.3f" [dict get $d logic]]
puts $f [format "tap_um2 %.3f" [dict get $d tap]]
puts $f [format "fill_um2 %.3f" [dict get $d fill]]
puts $f [format "ws_ns %.4f" $ws]
puts $f [format "delay_ns %.4f" [path_delay]]
foreach k [lsort [dict keys $d count:*]] { puts $f "$k [dict get $d $k]" }
close $f
write_verilog -include_pwr_gnd $::env(VB_PWR_V)
