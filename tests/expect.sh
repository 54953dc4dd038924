passed=0
failed=0

# want is a line of the output, or "exit N" for a failure with exactly that status and a reason on
# stderr; a missing binary (127) or a crash (above 128) never counts as the expected failure
expect() {
  local what=$1 want=$2
  shift 2
  local output errors status
  errors=$(mktemp)
  output=$("$@" 2> "$errors")
  status=$?
  case "$want" in
    "exit "*)
      if [ $status -eq "${want#exit }" ] && [ -s "$errors" ]; then passed=$((passed + 1)); rm -f "$errors"; return; fi ;;
    *)
      if [ $status -eq 0 ] && grep -qx -- "$want" <<<"$output"; then passed=$((passed + 1)); rm -f "$errors"; return; fi ;;
  esac
  failed=$((failed + 1))
  echo "FAIL $what (exit $status)"
  cat - "$errors" <<<"$output" | sed 's/^/     /'
  rm -f "$errors"
}
