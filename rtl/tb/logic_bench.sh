#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/tb}
mkdir -p "$work"

iverilog -g2012 -o "$work/ribcoil_cal_tb.vvp" "$root/rtl/ribcoil_cal.sv" \
    "$root/model/ribcoil_loop.sv" "$root/model/ribcoil_model.sv" "$root/rtl/tb/ribcoil_cal_tb.sv"
iverilog -g2012 -o "$work/ribcoil_cal_reset_tb.vvp" "$root/rtl/ribcoil_cal.sv" \
    "$root/rtl/tb/ribcoil_cal_reset_tb.sv"

# both benches run even when the first fails, and either failing fails the whole
status=0
for bench in ribcoil_cal_tb ribcoil_cal_reset_tb; do
    vvp -n "$work/$bench.vvp" > "$work/$bench.log" 2>&1 || status=1
    grep -v -e ' = ' -e '\$finish called' "$work/$bench.log" | head -n 40 || true
done

# figures
# a bench that stopped before its summary leaves both figures out, so that its rows
# read no value rather than a count that looks clean
failures=0
unknown_outputs=0
complete=1
for bench in ribcoil_cal_tb ribcoil_cal_reset_tb; do
    for figure in failures unknown_outputs; do
        value=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$work/$bench.log")
        if [ "$(printf '%s\n' "$value" | grep -c .)" -ne 1 ]; then
            echo "$bench printed no single $figure" >&2
            status=1
            complete=0
            continue
        fi
        eval "$figure=\$(( $figure + value ))"
    done
done

if [ "$complete" = 1 ]; then
    echo "failures = $failures"
    echo "unknown_outputs = $unknown_outputs"
fi
exit $status
