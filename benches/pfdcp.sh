#!/bin/sh
set -eu

# oscillator gain of the band nearest 300 MHz, as the vco bench measures it at each corner on the
# extracted core (signoff sim of the vco bench on the cascode drawing: 79.7, 60.9 and 100.8 MHz/V)
case "${SIGNOFF_CORNER:-}" in
  typical) kvco=80e6 ;;
  slow) kvco=61e6 ;;
  fast) kvco=101e6 ;;
  *) echo "pfdcp: no oscillator gain for corner '${SIGNOFF_CORNER:-}'" >&2; exit 1 ;;
esac

build/bin/alymeas spur "$SIGNOFF_DIR/ripple.dat" 'v(vctrl)' 50e6 "$kvco" 6
