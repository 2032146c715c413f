#!/bin/bash
# orfs_make.sh ROOT CONFIG NETLIST WORK [MAKE ARGUMENTS...]: runs ORFS's make ($FLOW_HOME/Makefile)
# on the design config CONFIG of the checkout ROOT, with the synthesised NETLIST and the work
# folder WORK, as every run of the block does. run_orfs.sh runs the flow through it, and the
# check block-setup (src/verify/block_setup.tcl) reads the variables a run uses through it
# (ORFS's print-VAR targets): one command line, so what is checked is what runs.
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
root=$1 config=$2 netlist=$3 work=$4; shift 4
exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL TMPDIR=/tmp \
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" VETRAMA_ROOT="$root" VB_NETLIST="$netlist" \
    WORK_HOME="$work" NUM_CORES="${NUM_CORES:-$(nproc)}" "$@"
