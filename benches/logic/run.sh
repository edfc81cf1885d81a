#!/bin/sh
set -u
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
status=0

iverilog -g2012 -Wall -s matlo_seq_tb -o "$out/matlo_seq_tb.vvp" \
  benches/logic/matlo_seq_tb.sv benches/logic/matlo_analog.sv rtl/matlo_seq.sv || exit 1
iverilog -g2012 -Wall -s matlo_seq_reset -o "$out/matlo_seq_reset.vvp" \
  benches/logic/matlo_seq_reset.sv rtl/matlo_seq.sv || exit 1

vvp -n "$out/matlo_seq_tb.vvp" > "$out/bench.log" 2>&1 || status=1
vvp -n "$out/matlo_seq_reset.vvp" > "$out/reset.log" 2>&1 || status=1
cat "$out/bench.log" "$out/reset.log"

# a missing figure fails the bench
grep -q '^failures = [0-9][0-9]*$' "$out/bench.log" || status=1
grep -q '^unknown_outputs = [0-9][0-9]*$' "$out/reset.log" || status=1
exit $status
