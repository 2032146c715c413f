# vetrama RC settings: the metal stack (li1, met1..met5, vias) is the kit's, unchanged, so
# the layer RC correlated for sky130hd applies: read it from ORFS at run time.
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
