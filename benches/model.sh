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
