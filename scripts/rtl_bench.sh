#!/usr/bin/env bash
# Loop logic testbenches in Icarus
set -uo pipefail

usage() {
    echo "usage: scripts/rtl_bench.sh logic|reset OUTPUT_DIR" >&2
    exit 2
}

[ $# -eq 2 ] || usage
bench=$1
out=$2

# Pick the testbench and the figure that it must end with
case "$bench" in
    logic)
        top=ustov_logic_tb
        figure=failures
        testbench="tests/rtl/ustov_dwa_monitor.sv tests/rtl/ustov_logic_tb.sv"
        ;;
    reset)
        top=ustov_reset_tb
        figure=unknown_outputs
        testbench="tests/rtl/ustov_reset_tb.sv"
        ;;
    *)
        usage
        ;;
esac

# Check every source before anything is written
rtl=$(ls rtl/ustov_*.sv 2>/dev/null)
if [ -z "$rtl" ]; then
    echo "rtl_bench: no rtl/ustov_*.sv under $(pwd)" >&2
    exit 1
fi
sources="$rtl model/ustov_vco_model.sv model/ustov_dac_model.sv model/ustov_bench_drive.sv $testbench"
for source in $sources; do
    if [ ! -f "$source" ]; then
        echo "rtl_bench: missing source $source" >&2
        exit 1
    fi
done
for tool in iverilog vvp; do
    if ! command -v $tool >/dev/null; then
        echo "rtl_bench: $tool not found" >&2
        exit 1
    fi
done

# Compile from the sources
mkdir -p "$out"
echo "rtl_bench: compiling $top into $out/$bench.vvp"
# shellcheck disable=SC2086
if ! iverilog -g2012 -Wall -s "$top" -o "$out/$bench.vvp" $sources; then
    echo "rtl_bench: $top did not compile" >&2
    exit 1
fi

# Run it and keep the log
echo "rtl_bench: running $bench"
vvp -n "$out/$bench.vvp" | tee "$out/$bench.log"
status=${PIPESTATUS[0]}
if [ "$status" -ne 0 ]; then
    echo "rtl_bench: the $bench simulation ended with status $status" >&2
    exit 1
fi

# The figure must be the last line, so a run cut short never passes
if ! tail -n 1 "$out/$bench.log" | grep -Eq "^$figure = [0-9]+$"; then
    echo "rtl_bench: the $bench log does not end with '$figure = N'" >&2
    exit 1
fi
