#!/bin/sh
set -eu

# both decks with the corner's models and cells
for name in divider divider_oscillator; do
  {
    head -n 1 "benches/$name.sp"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    tail -n +2 "benches/$name.sp" | grep -v '^\.include cells/'
  } > "$SIGNOFF_DIR/$name.sp"
done

# side by side, one core each
cd "$SIGNOFF_DIR"
ngspice -b divider.sp > divider.log 2>&1 &
external=$!
ngspice -b divider_oscillator.sp > divider_oscillator.log 2>&1 &
oscillator=$!
status=0
wait "$external" || status=$?
wait "$oscillator" || status=$?

for name in divider divider_oscillator; do
  grep -E '^[a-z0-9_]+ = ' "$name.log" || true
done
if [ "$status" -ne 0 ]; then
  echo "divider: an ngspice run exited with $status, see $SIGNOFF_DIR/divider.log and divider_oscillator.log" >&2
  exit 1
fi
