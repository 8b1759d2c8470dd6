#!/usr/bin/env bash
set -eu

cd "$(dirname "$0")/.."
root=$(pwd)

if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
    mkdir -p "$work"
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

# COMPILE
iverilog -g2012 -o "$work/tb_kaosa_ctrl.vvp" \
    "$root/rtl/kaosa_ctrl.sv" "$root/benches/logic/tb_kaosa_ctrl.sv"
iverilog -g2012 -o "$work/tb_kaosa_ctrl_reset.vvp" \
    "$root/rtl/kaosa_ctrl.sv" "$root/benches/logic/tb_kaosa_ctrl_reset.sv"

# SIMULATE
# Both benches end by count, so the time-out only guards against a hung simulator.
cd "$work"
timeout 600 vvp -n tb_kaosa_ctrl.vvp > tb_kaosa_ctrl.log
timeout 600 vvp -n tb_kaosa_ctrl_reset.vvp > tb_kaosa_ctrl_reset.log
grep -h '^miss \|^unknown ' tb_kaosa_ctrl.log tb_kaosa_ctrl_reset.log >&2 || true

# FIGURES
# A missing line or a bench that made no check is an error, never a zero.
figure() {
    local name=$1 log=$2 value
    value=$(sed -n "s/^$name = \([0-9][0-9]*\)\$/\1/p" "$log" | tail -n 1)
    if [ -z "$value" ]; then
        echo "logic.sh: no '$name' line in $log" >&2
        exit 1
    fi
    echo "$value"
}

failures=$(figure failures tb_kaosa_ctrl.log)
checks=$(figure checks tb_kaosa_ctrl.log)
unknown_outputs=$(figure unknown_outputs tb_kaosa_ctrl_reset.log)
reset_cycles=$(figure reset_cycles tb_kaosa_ctrl_reset.log)

echo "failures = $failures"
echo "checks = $checks"
echo "unknown_outputs = $unknown_outputs"
echo "reset_cycles = $reset_cycles"

if [ "$checks" -eq 0 ] || [ "$reset_cycles" -eq 0 ]; then
    echo "logic.sh: a bench ran no check" >&2
    exit 1
fi
