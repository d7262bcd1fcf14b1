#!/bin/sh
# Compile and run the sequencer's Icarus benches; print their figures.
# Exits non-zero when a compilation or a simulation fails, or a figure is missing.
# The figures (failures, reset_unknowns) are judged by signoff, not by this exit code.
set -eu
cd "$(dirname "$0")/.."
out=build/seq/tb
mkdir -p "$out"
status=0

run() {  # run NAME FIGURE: compile tb/NAME.sv with the RTL, simulate, print its figure lines
    iverilog -g2012 -Wall -I tb -s "$1" -o "$out/$1.vvp" rtl/ledcds_seq.sv "tb/$1.sv"
    if ! vvp -n "$out/$1.vvp" > "$out/$1.log" 2>&1; then
        echo "error: simulation of $1 failed; see $out/$1.log" >&2
        status=1
    fi
    grep '^FAIL' "$out/$1.log" | head -20 || true
    if ! grep -E '^[a-z_]+ = [0-9]+$' "$out/$1.log"; then
        echo "error: $1 printed no figures; see $out/$1.log" >&2
        status=1
    fi
    grep -q "^$2 = " "$out/$1.log" || { echo "error: $1 printed no $2" >&2; status=1; }
}

run ledcds_seq_tb failures
run ledcds_seq_reset_tb reset_unknowns
exit $status
