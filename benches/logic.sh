#!/usr/bin/env bash
set -euo pipefail
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/tb_lna_trim" rtl/lna_trim.sv tests/logic/tb_lna_trim.sv
vvp -n "$out/tb_lna_trim" | tee "$out/logic.log"

# a bench that stopped early prints no totals, and that must not pass
grep -q '^failures = ' "$out/logic.log"
grep -q '^unknown_outputs = ' "$out/logic.log"
