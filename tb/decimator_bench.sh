#!/usr/bin/env bash
# ============================================================================
# decimator_bench.sh -- build and run the decimator testbench
# ============================================================================
# SD2_MODEL names the modulator model that feeds the decimator.
set -euo pipefail

model=${SD2_MODEL:-model/sd2_model.sv}
out=${SIGNOFF_DIR:-build/decimator/bench}

# ---------------------------------------------------------------- tools and sources
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "decimator_bench: $tool not found" >&2; exit 1; }
done
for source in rtl/sinc3_decimator.sv tb/sinc3_decimator_tb.sv "$model"; do
    [ -f "$source" ] || { echo "decimator_bench: $source not found" >&2; exit 1; }
done
mkdir -p "$out"

# ---------------------------------------------------------------- build and run
# The testbench goes first so that its timescale reaches the other modules.
iverilog -g2012 -Wall -Wno-timescale -s sinc3_decimator_tb -o "$out/sinc3_decimator_tb.vvp" \
    tb/sinc3_decimator_tb.sv rtl/sinc3_decimator.sv "$model"
vvp -n "$out/sinc3_decimator_tb.vvp" >"$out/bench.log"
cat "$out/bench.log"

# ---------------------------------------------------------------- summary
for figure in words failures unknown_outputs; do
    count=$(grep -cE "^$figure = [0-9]+$" "$out/bench.log" || true)
    if [ "$count" != 1 ]; then
        echo "decimator_bench: no single '$figure = N' line in $out/bench.log" >&2
        exit 1
    fi
done
if grep -qE '^words = 0$' "$out/bench.log"; then
    echo "decimator_bench: no word was checked" >&2
    exit 1
fi
