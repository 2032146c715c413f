# yosys -c synth.tcl: synthesis of vblock onto the vetrama cells. Env: VB_LIB (Liberty, read
# as black boxes), VB_VERILOG (the design), VB_MAP (map_gates.v), VB_OUT (netlist),
# VB_RENAME (optional file of "from to" cell-name pairs, applied last: missing cells are
# replaced by their nearest drive, or, for the hd run, vetrama names by sky130_fd_sc_hd names),
# VB_TIE ("cell hi lo" pin names of the tie cell, default vetrama__conb_1 HI LO).
# map_module MOD MUX: maps the simple gates of module MOD onto the cells (non-inverting mux MUX).
proc map_module {mod mux} {
    yosys abc -g AND,NAND,OR,NOR,XOR,XNOR,ANDNOT,ORNOT,MUX,NMUX $mod
    yosys techmap -D MUXCELL=$mux -map $::env(VB_MAP) $mod
}

yosys read_liberty -lib $::env(VB_LIB)
yosys read_verilog $::env(VB_VERILOG)
yosys hierarchy -top vblock
yosys proc
yosys opt
yosys techmap
yosys opt -fast
map_module vrot  vetrama__mux2_1
map_module vtree vetrama__mux2t_1
map_module vmuxi vetrama__mux2_1
map_module vbus  vetrama__mux2_1
yosys flatten
yosys hilomap -hicell vetrama__conb_1 HI -locell vetrama__conb_1 LO
yosys opt_clean -purge
if {[info exists ::env(VB_RENAME)] && $::env(VB_RENAME) ne ""} {
    set f [open $::env(VB_RENAME)]
    foreach {from to} [read $f] { yosys chtype -map $from $to }
    close $f
}
yosys hierarchy -check -top vblock
yosys stat
yosys write_verilog -noattr -noexpr $::env(VB_OUT)
