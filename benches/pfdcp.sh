#!/bin/sh
set -eu

# oscillator gain of the band nearest 300 MHz, as the vco bench measures it at each corner on the
# extracted core (CI run of commit 9f31521 at typical and slow, signoff sim at fast)
case "${SIGNOFF_CORNER:-}" in
  typical) kvco=75e6 ;;
  slow) kvco=61e6 ;;
  fast) kvco=94e6 ;;
  *) echo "pfdcp: no oscillator gain for corner '${SIGNOFF_CORNER:-}'" >&2; exit 1 ;;
esac

build/bin/alymeas spur "$SIGNOFF_DIR/ripple.dat" 'v(vctrl)' 50e6 "$kvco" 6
