# shell functions of the closed-loop benches (benches/lock.sh and benches/lock_typical.sh), sourced
# from the project's root with root, work, ratio, band, vctrl and tight set

fail() {
  echo "lock: $*" >&2
  exit 1
}

# value of "name = number" in a file, or nothing
value() {
  sed -n "s/^$1 = \([^ ]*\)$/\1/p" "$2" | tail -n 1
}

need() {
  [ -n "$1" ] || fail "no $2 in $3"
}

# print_rate FILE: phi1's rate and its periods in each fb period, from the figures of alymeas rate
print_rate() {
  for name in phase_mhz phase_periods_per_fb_min phase_periods_per_fb_max; do
    figure=$(value $name "$1")
    need "$figure" $name "$1"
    case $name in
      phase_mhz) echo "phi1_mhz = $figure" ;;
      *) echo "phi1${name#phase} = $figure" ;;
    esac
  done
}

# the core's inner nets that the deck presets
. benches/core_nets.sh
core_nets xdut.xcore $(grep -o 'v(xdut\.xcore\.[a-z0-9_.]*)' benches/lock_dut.spice | sed 's/^v(xdut\.xcore\.//; s/)$//') \
  || fail "the netlist cannot take the deck's presets"

# run FOLDER DUT PREROLL_EDGES INITIAL_ERROR REFERENCE_EDGES: the deck with the corner's models, cells
# and presets, DUT transistor or settle, and no phase step
run() {
  case "$ratio" in
    4) sel5=0 sel6=0 ;;
    5) sel5=1 sel6=0 ;;
    6) sel5=0 sel6=1 ;;
    *) fail "no divide ratio $ratio" ;;
  esac
  mkdir -p "$work/$1"
  {
    head -n 1 benches/lock.sp
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/cells/alyramp.spice"
    echo ".include $root/benches/driver.spice"
    echo ".param band_code=$band vctrl_preset=$vctrl sel5_level=$sel5 sel6_level=$sel6"
    echo ".param preroll_edges=$3 initial_error=$4 phase_step=0 step_edge=$(($5 + 1)) reference_edges=$5"
    # The two-run plan's runs take reltol 1e-4, since the ten cycles need fb's rate to 0.05%: at fast
    # the core's period read 0.16% short with the default reltol against a step of 2.5 ps, and two
    # runs of the same preset that differed only in length started 0.25% apart; reltol 1e-4, as in
    # the ramp fit, gives 0.02% and costs about three times the default's time a cycle, which the
    # whole loop cannot spare.
    [ "$tight" = no ] || echo ".options reltol=1e-4"
    if [ "$2" = settle ]; then
      echo ".include $root/benches/lock_settle.spice"
      echo ".param ramp_charge=${charge_fc}f latch_delay=${latch_ps}p latch_delay_root=${root_ps}p divider_delay=${divider_ps}p"
    else
      rename < "$root/benches/lock_dut.spice"
    fi
    tail -n +2 benches/lock.sp | grep -v -e '^\.include cells/' -e '^\.include benches/'
  } > "$work/$1/lock.sp"
  status=0
  (cd "$work/$1" && ngspice -b lock.sp > lock.log 2>&1) || status=$?
  [ "$status" -eq 0 ] || fail "ngspice exited with $status, see $work/$1/lock.log"
}
