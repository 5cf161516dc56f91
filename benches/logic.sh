#!/bin/sh
# Icarus reset test of the calibration logic; prints reset_unknowns
set -eu
work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"
iverilog -g2012 -o "$work/reset.vvp" rtl/cal_ctrl.sv tests/logic/reset_tb.sv
vvp -n "$work/reset.vvp" > "$work/reset.log"
grep -E '^reset_unknowns = [0-9]+$' "$work/reset.log"
