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
failures=0
unknown_outputs=0
for bench in ribcoil_cal_tb ribcoil_cal_reset_tb; do
    for figure in failures unknown_outputs; do
        value=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$work/$bench.log")
        if [ -z "$value" ]; then
            echo "$bench printed no $figure" >&2
            status=1
            continue
        fi
        eval "$figure=\$(( $figure + value ))"
    done
done

echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
exit $status
