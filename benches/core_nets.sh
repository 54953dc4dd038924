# shell function of the benches that preset or kick the ramp core's inner nets (benches/lock_common.sh
# and benches/jitter.sh), sourced with SIGNOFF_NETLIST set

# core_nets PREFIX NET...: defines rename, which gives the core's inner nets under PREFIX the names of
# SIGNOFF_NETLIST, and sets extracted. The schematic names them PREFIX.x1.n, the extracted core (flat,
# with the schematic's ports) PREFIX.x1_n. A net missing from a flat core would be a new floating
# node, so every NET is looked up first.
core_nets() {
  core_prefix=$(echo "$1" | sed 's/\./\\./g')
  shift
  if grep -qi '^\.subckt ramp_core_latch' "$SIGNOFF_NETLIST"; then
    extracted=0
    rename() { cat; }
    return 0
  fi
  extracted=1
  rename() { sed -e ':a' -e "s/\\($core_prefix\\.[a-z0-9_]*\\)\\.\\([a-z0-9_]\\)/\\1_\\2/" -e 'ta'; }
  for net in "$@"; do
    flat=$(echo "$net" | tr . _)
    grep -qi "[[:space:]]$flat\([[:space:]]\|\$\)" "$SIGNOFF_NETLIST" || {
      echo "the extracted ramp core has no net $flat" >&2
      return 1
    }
  done
}
