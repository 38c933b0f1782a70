#!/bin/bash
# Compiles and runs the sequencer's reset testbench in Icarus; prints reset_unknowns
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
rtl=${1:-$root/rtl/ilm_sequencer.sv}
work=${RESET_TEST_WORK:-$root/build/logic}
mkdir -p "$work"

iverilog -g2012 -Wall -s ilm_sequencer_reset_tb -o "$work/reset_tb.vvp" "$rtl" "$root/tb/ilm_sequencer_reset_tb.sv"
vvp -n "$work/reset_tb.vvp" >"$work/reset_tb.log"
cat "$work/reset_tb.log"

# the count must be there, after at least one check
grep -Eq '^reset_checks = [1-9][0-9]*$' "$work/reset_tb.log"
grep -Eq '^reset_unknowns = [0-9]+$' "$work/reset_tb.log"
