#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."
cases=tests/cases
. tests/expect.sh

figures() {
  python3 flow/figures.py "$cases/$1" "$cases/$2" "$cases/$3"
}

# slow the worse corner, listed first
slow=(figures flow_route.json flow_final_slow_worse.json flow_corners_slow_worse.rpt)
expect "routing, antenna and unrouted nets added" "route_violations = 6" "${slow[@]}"
expect "setup at slow" "setup_slack_ns = 0.0175" "${slow[@]}"
expect "hold at slow" "hold_slack_ns = 0.0412" "${slow[@]}"
expect "fast setup kept apart" "setup_slack_fast_ns = 1.1792" "${slow[@]}"
expect "tap cells left out of the area" "cell_area_um2 = 9441.6" "${slow[@]}"
expect "tap cells left out of the count" "cell_count = 825" "${slow[@]}"

# fast the worse corner, listed first
fast=(figures flow_route.json flow_final_fast_worse.json flow_corners_fast_worse.rpt)
expect "setup at fast" "setup_slack_ns = -0.0831" "${fast[@]}"
expect "hold at fast" "hold_slack_ns = -0.0125" "${fast[@]}"
expect "slow setup kept apart" "setup_slack_slow_ns = 0.2104" "${fast[@]}"
expect "no unrouted nets" "route_violations = 4" "${fast[@]}"

# reports that must stop the bench
expect "a missing route metrics file" "exit 1" figures no_such_file.json flow_final_slow_worse.json flow_corners_slow_worse.rpt
expect "a missing final metrics file" "exit 1" figures flow_route.json no_such_file.json flow_corners_slow_worse.rpt
expect "a missing corner report" "exit 1" figures flow_route.json flow_final_slow_worse.json no_such_file.rpt
expect "no fast corner" "exit 1" figures flow_route.json flow_final_slow_worse.json flow_corners_no_fast.rpt
expect "no unrouted net count" "exit 1" figures flow_route.json flow_final_slow_worse.json flow_corners_no_unrouted.rpt
expect "no antenna count" "exit 1" figures flow_route_no_antenna.json flow_final_slow_worse.json flow_corners_slow_worse.rpt
expect "a garbled slack" "exit 1" figures flow_route.json flow_final_slow_worse.json flow_corners_garbled.rpt
expect "a garbled violation count" "exit 1" figures flow_route_garbled.json flow_final_slow_worse.json flow_corners_slow_worse.rpt
expect "a corner with no timed path" "exit 1" figures flow_route.json flow_final_slow_worse.json flow_corners_untimed.rpt
expect "corners that disagree with the flow's worst slack" "exit 1" figures flow_route.json flow_final_slow_worse.json flow_corners_fast_worse.rpt
expect "a short command" "exit 2" python3 flow/figures.py "$cases/flow_route.json"

# the bench itself, where the flow cannot start
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
expect "no flow installed" "exit 1" env FLOW_HOME="$scratch/no_flow" SIGNOFF_DIR="$scratch/work" sh flow/flow.sh
expect "FLOW_HOME unset" "exit 1" env -u FLOW_HOME SIGNOFF_DIR="$scratch/work" sh flow/flow.sh

echo "flow: $passed passed, $failed failed"
[ $failed -eq 0 ]
