#!/usr/bin/env bash
# Logic bench and reset test of the sequencer, in Icarus; builds into the run folder.
set -euo pipefail

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

# self-checking bench around the model
iverilog -g2012 -Wall -o "$out/logic_tb.vvp" rtl/ilm_sequencer.sv model/ilmdice_model.sv tb/ilmdice_logic_tb.sv
vvp -n "$out/logic_tb.vvp"

# reset test of the sequencer alone
RESET_TEST_WORK="$out" tb/reset_test.sh
