#!/usr/bin/env bash
# Logic bench and reset test of eldrix_cal, in Icarus
set -uo pipefail
cd "$(dirname "$0")/.."

build=build/logic
mkdir -p "$build"

fail() {
    echo "logic_bench: $1" >&2
    exit 1
}

# A figure is printed only once both benches have compiled, run and given theirs.
compile() {
    local name=$1
    shift
    rm -f "$build/$name.vvp"
    iverilog -g2012 -Wall -o "$build/$name.vvp" "$@" || fail "$name does not compile"
}

run() {
    local name=$1 figure=$2
    vvp -n "$build/$name.vvp" > "$build/$name.log" 2>&1
    local status=$?
    grep -Ev "^$figure = " "$build/$name.log"
    [ "$status" -eq 0 ] || fail "$name stopped with status $status"
    local lines
    lines=$(grep -Ec "^$figure = [0-9]+$" "$build/$name.log")
    [ "$lines" -eq 1 ] || fail "$name printed $lines lines of $figure"
}

compile eldrix_cal_tb tests/logic/eldrix_cal_tb.sv rtl/eldrix_cal.sv model/eldrix_model.sv
compile eldrix_cal_reset_tb tests/logic/eldrix_cal_reset_tb.sv rtl/eldrix_cal.sv

run eldrix_cal_tb failures
run eldrix_cal_reset_tb reset_unknowns

grep -E "^failures = [0-9]+$" "$build/eldrix_cal_tb.log"
grep -E "^reset_unknowns = [0-9]+$" "$build/eldrix_cal_reset_tb.log"
