#!/bin/sh
set -eu

# highest oscillator rate of each corner, above the vco bench's top band
case "${SIGNOFF_CORNER:-}" in
  typical) clock_high=480e6 ;;
  fast) clock_high=640e6 ;;
  slow) clock_high=400e6 ;;
  *) echo "divider: no clock rate for corner '${SIGNOFF_CORNER:-}'" >&2; exit 1 ;;
esac

# the deck with the corner's models, cells and clock
deck="$SIGNOFF_DIR/divider.sp"
{
  head -n 1 benches/divider.sp
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".param clock_high=$clock_high"
  tail -n +2 benches/divider.sp | grep -v '^\.include cells/'
} > "$deck"

cd "$SIGNOFF_DIR"
status=0
ngspice -b divider.sp > divider.log 2>&1 || status=$?
grep -E '^[a-z0-9_]+ = ' divider.log || true
if [ "$status" -ne 0 ]; then
  echo "divider: ngspice exited with $status, see $SIGNOFF_DIR/divider.log" >&2
  exit 1
fi
