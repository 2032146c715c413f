# Magic batch: draws the LVS test cell vlvs_nfet (one nfet, W 0.42 L 0.15, ports D G S VNB)
# with the project's paint procs into $VV_OUT/vlvs_nfet.mag. Test data, not a library cell.
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
foreach f {tech/template.tcl src/views/paint.tcl src/views/frame.tcl} { source [file join $root $f] }
namespace import vetrama::paint::*
set out $::env(VV_OUT)
vetrama::frame::new_cell vlvs_nfet
rect pwell -0.30 -0.40 1.20 0.80
rect ndiffusion 0.00 0.00 0.87 0.42
rect poly 0.36 -0.13 0.51 0.55
rect ndcontact 0.10 0.125 0.27 0.295
rect ndcontact 0.60 0.125 0.77 0.295
rect locali 0.10 0.045 0.27 0.375
rect locali 0.60 0.045 0.77 0.375
# Ports made in the schematic's order (its .subckt line: D G S VNB), as the LVS criterion wants.
vetrama::frame::port_label D locali 0.60 0.045 0.77 0.375 inout signal
vetrama::frame::port_label G poly 0.36 0.42 0.51 0.55 input signal
vetrama::frame::port_label S locali 0.10 0.045 0.27 0.375 inout signal
vetrama::frame::port_label VNB pwell -0.30 -0.40 1.20 -0.20 inout ground
file mkdir $out
cd $out
save vlvs_nfet
quit -noprompt
