#!/bin/sh
# Logic bench: the sequencer inside the column model, and its reset test
set -eu

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

iverilog -g2012 -Wall -s sequencer_tb -o "$out/sequencer_tb.vvp" \
    benches/logic/sequencer_tb.sv model/column.sv rtl/sequencer.sv
iverilog -g2012 -Wall -s reset_tb -o "$out/reset_tb.vvp" benches/logic/reset_tb.sv rtl/sequencer.sv

# run each bench, show its log and require its figure line
run() {
    status=0
    vvp -n "$out/$1.vvp" > "$out/$1.log" 2>&1 || status=$?
    cat "$out/$1.log"
    if [ "$status" -ne 0 ]; then
        echo "$1 exited with status $status" >&2
        exit 1
    fi
    if [ "$(grep -c "^$2 = [0-9][0-9]*\$" "$out/$1.log")" -ne 1 ]; then
        echo "$1 printed no single $2 line" >&2
        exit 1
    fi
}

run sequencer_tb failures
run reset_tb unknown_outputs
