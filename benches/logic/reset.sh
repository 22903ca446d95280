#!/usr/bin/env bash
# ascr2r logic reset test in Icarus
set -euo pipefail
out="${SIGNOFF_DIR:-build}/reset_tb"
echo "compiling the reset test"
iverilog -g2012 -Wall -o "$out" rtl/ascr2r_logic.sv benches/logic/reset_tb.sv
echo "running the reset test"
vvp -n "$out"
