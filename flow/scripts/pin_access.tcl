# openroad pin_access.tcl: the router's pin access on every logic cell, three abutted copies
# in each row orientation (R0 and MX), on the platform's tracks (a necessary condition: in a
# block other neighbours can still hide a pin). Env: VB_TLEF, VB_LEF, VB_TRACKS.
# The router reports each pin it cannot reach (DRT-0073); then prints "probed N pins".
read_lef $::env(VB_TLEF)
read_lef $::env(VB_LEF)

# probe_block: returns a block with one instance per logic cell and orientation, each signal
# pin on a net of its own, on two rows of the vetrama site.
proc probe_block {} {
    set db [ord::get_db]
    set block [odb::dbBlock_create [odb::dbChip_create $db [$db getTech]] probe]
    $block setDefUnits 1000
    set site ""
    set x 2300
    foreach lib [$db getLibs] {
        if {[$lib findSite vetrama_site] ne "NULL" && $site eq ""} { set site [$lib findSite vetrama_site] }
        foreach m [$lib getMasters] {
            if {[$m getType] ne "CORE"} continue
            # three abutted copies per row (neighbours' shapes count in pin access)
            foreach {o y} {R0 2380 MX 4760} {
                foreach k {0 1 2} {
                    set i [odb::dbInst_create $block $m "[$m getName]__${o}__$k"]
                    $i setOrient $o
                    $i setLocation [expr {$x + $k * [$m getWidth]}] $y
                    $i setPlacementStatus PLACED
                }
            }
            set x [expr {$x + 3 * [$m getWidth] + 2760}]
        }
    }
    $block setDieArea [odb::new_Rect 0 0 [expr {$x + 2300}] 9520]
    set n [expr {($x - 2300) / [$site getWidth]}]
    odb::dbRow_create $block r0 $site 2300 2380 R0 HORIZONTAL $n [$site getWidth]
    odb::dbRow_create $block r1 $site 2300 4760 MX HORIZONTAL $n [$site getWidth]
    return $block
}

# connect_signals BLOCK: puts every signal pin of BLOCK on a net of its own; returns the count.
proc connect_signals {block} {
    set n 0
    foreach i [$block getInsts] {
        foreach it [$i getITerms] {
            if {[[$it getMTerm] getSigType] ne "SIGNAL"} continue
            $it connect [odb::dbNet_create $block "[$i getName]__[[$it getMTerm] getName]"]
            incr n
        }
    }
    return $n
}

set block [probe_block]
set n [connect_signals $block]
source $::env(VB_TRACKS)
set_routing_layers -signal met1-met5
catch { pin_access }
puts "probed $n pins"
