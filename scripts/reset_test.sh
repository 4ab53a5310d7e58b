#!/usr/bin/env bash
# Control logic reset test
#
# Usage: scripts/reset_test.sh FOLDER [NETLIST]
# Runs benches/reset_test.sv in Icarus on the RTL, or on NETLIST with the
# kit's standard-cell models, and prints unknown_outputs.

set -euo pipefail

folder=$1
netlist=${2:-}
models=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p "$folder"

# Pick the design sources
if [ -z "$netlist" ]; then
    echo "reset test: RTL"
    sources=(rtl/tintap_ctrl.sv)
else
    echo "reset test: netlist $netlist with the kit's cell models"
    for file in "$netlist" "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v"; do
        if [ ! -f "$file" ]; then
            echo "reset test: $file is missing" >&2
            exit 1
        fi
    done
    sources=("$netlist" "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v")
fi

# Compile; the cell models' ifnone edge paths only draw 'sorry' notes from Icarus
iverilog -g2012 -o "$folder/reset_test.vvp" benches/reset_test.sv "${sources[@]}" \
    > "$folder/reset_test_compile.log" 2>&1 || {
    grep -v "sorry: ifnone" "$folder/reset_test_compile.log" >&2
    echo "reset test: compilation failed" >&2
    exit 1
}

# Run and require exactly one figure
vvp -n "$folder/reset_test.vvp" > "$folder/reset_test.log"
cat "$folder/reset_test.log"
if [ "$(grep -cE '^unknown_outputs = [0-9]+$' "$folder/reset_test.log")" -ne 1 ]; then
    echo "reset test: no unknown_outputs line in $folder/reset_test.log" >&2
    exit 1
fi
