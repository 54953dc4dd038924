#!/bin/sh
# Icarus reset test of alyramp_ctrl; prints unknown_outputs and fails if the test cannot run
set -u

work=${SIGNOFF_DIR:-build/logic_reset}
mkdir -p "$work" || exit 1

for tool in iverilog vvp; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "logic_reset: $tool not found" >&2
    exit 1
  fi
done

iverilog -g2012 -Wall -Wno-timescale -o "$work/logic_reset.vvp" tb/logic_reset_tb.sv rtl/*.sv || exit 1
vvp -n "$work/logic_reset.vvp" > "$work/logic_reset.log" 2>&1
status=$?
cat "$work/logic_reset.log"
if [ $status -ne 0 ]; then
  echo "logic_reset: simulation exited with $status" >&2
  exit 1
fi

if ! grep -Eq '^unknown_outputs = [0-9]+$' "$work/logic_reset.log"; then
  echo "logic_reset: no unknown_outputs line in the log" >&2
  exit 1
fi
