#!/usr/bin/env bash
# ==============================================================================
# run.sh  Sequencer bench and reset test in Icarus
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
out="${SIGNOFF_DIR:-build/tb}"
mkdir -p "$out"

# ---- compile -----------------------------------------------------------------
iverilog -g2012 -Wall -s seq_tb -o "$out/seq_tb.vvp" rtl/seq.sv tb/seq_model.sv tb/seq_tb.sv
iverilog -g2012 -Wall -s seq_reset_tb -o "$out/seq_reset_tb.vvp" rtl/seq.sv tb/seq_reset_tb.sv

# ---- run ---------------------------------------------------------------------
# A run counts only if vvp exits cleanly, reaches its last line and prints its
# figure once; otherwise the log goes to stderr and no figure is printed.
run() {
    local top=$1 figure=$2 log="$out/$1.log"
    if ! vvp -n "$out/$top.vvp" > "$log" 2>&1; then
        cat "$log" >&2
        echo "run.sh: $top stopped with an error" >&2
        exit 1
    fi
    if ! grep -qx "$top: end of run" "$log" || [ "$(grep -cE "^$figure = [0-9]+\$" "$log")" != 1 ]; then
        cat "$log" >&2
        echo "run.sh: $top did not finish with one '$figure' line" >&2
        exit 1
    fi
}
run seq_tb failures
run seq_reset_tb unknown_outputs

cat "$out/seq_tb.log" "$out/seq_reset_tb.log"
