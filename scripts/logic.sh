#!/usr/bin/env bash
# Control logic bench
#
# Usage: scripts/logic.sh [FOLDER]
# Compiles and runs the self-checking bench and the reset test on the RTL in
# FOLDER (default: $SIGNOFF_DIR, else build/logic/run), from the project's root.

set -euo pipefail

folder=${1:-${SIGNOFF_DIR:-build/logic/run}}
mkdir -p "$folder"

# Compile the self-checking bench
echo "logic: compiling benches/logic_bench.sv with rtl/tintap_ctrl.sv"
iverilog -g2012 -o "$folder/logic_bench.vvp" benches/logic_bench.sv rtl/tintap_ctrl.sv

# Run it and require both figures once
echo "logic: running the bench"
vvp -n "$folder/logic_bench.vvp" > "$folder/logic_bench.log"
cat "$folder/logic_bench.log"
for figure in checks failures; do
    if [ "$(grep -cE "^$figure = [0-9]+\$" "$folder/logic_bench.log")" -ne 1 ]; then
        echo "logic: no $figure line in $folder/logic_bench.log" >&2
        exit 1
    fi
done

# Run the reset test on the RTL
bash scripts/reset_test.sh "$folder/reset"
