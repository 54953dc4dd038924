#!/bin/sh
set -eu

: "${SIGNOFF_DIR:?model: SIGNOFF_DIR is not set}"
root=$(pwd)
sh benches/fit.sh "$SIGNOFF_DIR"

# loop figures at the lock point and at both comparator thresholds, then the cold start
cd "$SIGNOFF_DIR"
for command in analyse coldstart; do
  if ! "$root/build/bin/alymodel" "$command" model.params > "$command.log" 2>&1; then
    echo "model: alymodel $command failed, see $SIGNOFF_DIR/$command.log" >&2
    exit 1
  fi
  grep -E '^[a-z0-9_]+ = ' "$command.log"
done

# jitter estimate at the slow corner only, where its row is set
# It adds two ngspice runs side by side (about 1.6 minutes, 2.7 minutes of CPU), which the other
# corners have no row for.
if [ "${SIGNOFF_CORNER:-}" = slow ]; then
  cd "$root"
  sh benches/jitter.sh
fi
