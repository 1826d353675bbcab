#!/bin/bash
set -u
cd "$(dirname "$0")/.." || exit 1
mkdir -p build

compile() {
    iverilog -g2012 -Wall -s "$1" -o "build/$1.vvp" tb/weldo_seq_tb.sv rtl/weldo_seq.sv \
        > "build/$1.compile.log" 2>&1 || { echo "compile of $1 failed, see build/$1.compile.log" >&2; exit 1; }
}

simulate() {
    vvp -n "build/$1.vvp" > "build/$1.log" 2>&1 || { echo "simulation of $1 failed, see build/$1.log" >&2; exit 1; }
}

# last figure of the given name in a log
figure() {
    grep -E "^$2 = [0-9]+$" "build/$1.log" | tail -n 1 | sed 's/.* = //'
}

compile weldo_seq_tb
compile weldo_seq_reset_tb
simulate weldo_seq_tb
simulate weldo_seq_reset_tb

failures=$(figure weldo_seq_tb failures)
unknown=$(figure weldo_seq_reset_tb unknown_outputs)
if [ -z "$failures" ] || [ -z "$unknown" ]; then
    echo "could not read the results from build/weldo_seq_tb.log and build/weldo_seq_reset_tb.log" >&2
    exit 1
fi

echo "failures = $failures"
echo "unknown_outputs = $unknown"
