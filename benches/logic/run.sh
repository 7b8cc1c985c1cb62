#!/usr/bin/env bash
# usage: benches/logic/run.sh bench|reset
set -euo pipefail
cd "$(dirname "$0")/../.."

case "${1:-}" in
    bench) top=tb_calibration; figure=failures; sources="benches/logic/tb_calibration.sv benches/logic/calibration_analog.sv" ;;
    reset) top=tb_reset; figure=unknown_outputs; sources="benches/logic/tb_reset.sv" ;;
    *) echo "usage: $0 bench|reset" >&2; exit 2 ;;
esac

cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
work=${SIGNOFF_DIR:-build/logic/$1}
mkdir -p "$work"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# Icarus 12 leaves the delayed signals of the cell models' timing checks undriven,
# so the netlist's flops neither reset nor switch
version=$(iverilog -V 2>/dev/null | head -n 1 | sed -n 's/^Icarus Verilog version \([0-9][0-9]*\)\..*/\1/p' || true)
if [ "${version:-0}" -lt 13 ]; then
    echo "Icarus Verilog 13 or later is needed, found: $(iverilog -V 2>/dev/null | head -n 1 || true)" >&2
    exit 1
fi

for file in $sources rtl/calibration.sv build/logic/calibration.v "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"; do
    [ -f "$file" ] || { echo "missing file: $file (make netlist builds the gate-level netlist)" >&2; exit 1; }
done

# the same cases on the RTL and on the synthesised netlist, with the kit's cell models
total=0
for view in rtl netlist; do
    case $view in
        rtl) design=rtl/calibration.sv ;;
        netlist) design=build/logic/calibration.v ;;
    esac

    # Icarus prints a 'sorry' for the edge-sensitive ifnone paths of the cell models,
    # whose specify blocks are not used here
    if ! iverilog -g2012 -s "$top" -o "$work/$view.vvp" $sources "$design" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" \
            2> "$work/$view.compile.log"; then
        grep -v "sorry: ifnone" "$work/$view.compile.log" >&2
        echo "$view: compile failed" >&2
        exit 1
    fi

    start=$EPOCHREALTIME
    if ! vvp -n "$work/$view.vvp" > "$work/$view.log" 2>&1; then
        tail -n 20 "$work/$view.log" >&2
        echo "$view: simulation failed" >&2
        exit 1
    fi
    seconds=$(awk -v start="$start" -v end="$EPOCHREALTIME" 'BEGIN { printf "%.1f", end - start }')

    count=$(sed -n "s/^$figure = \([0-9][0-9]*\)$/\1/p" "$work/$view.log")
    if [ "$(echo "$count" | wc -w)" -ne 1 ]; then
        echo "$view: no single result line '$figure = N' in $work/$view.log" >&2
        exit 1
    fi

    grep -E '^(FAIL|UNKNOWN) ' "$work/$view.log" | sed "s/^/$view: /" || true
    grep -vE '^(FAIL|UNKNOWN) |^[a-z_]+ = |\$finish' "$work/$view.log" | sed "s/^/$view: /" || true
    printf '%s: %s %s in %s s\n' "$view" "$count" "${figure//_/ }" "$seconds"
    total=$((total + count))
done

echo "$figure = $total"
