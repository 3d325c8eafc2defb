#!/usr/bin/env bash
# Measurement tests
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0

for case in "$root"/tests/cases/link_measure_*.spice "$root"/tests/cases/rx_mismatch_count_*.spice \
    "$root"/tests/cases/carrier_measure_*.spice "$root"/tests/cases/startup_measure_*.spice \
    "$root"/tests/cases/bias_loop_measure_*.spice "$root"/tests/cases/comparator_dc_*.spice \
    "$root"/tests/cases/chatter_count_*.spice "$root"/tests/cases/readiness_measure_*.spice; do
  name=$(basename "$case" .spice)
  sed "s|\$ROOT|$root|g" "$case" >"$work/$name.spice"
  (cd "$work" && ngspice -b "$name.spice" >"$name.log" 2>&1)

  # check every expected figure against the printed one
  verdict=$(awk -v logfile="$work/$name.log" '
    BEGIN {
      while ((getline line < logfile) > 0) {
        if (match(line, /^[a-z0-9_]+ = [-+0-9.eE]+$/)) {
          split(line, part, " = ")
          value[part[1]] = part[2] + 0
          seen[part[1]] = 1
        }
      }
    }
    /^\* expect / {
      figure = $3; op = $4; target = $5 + 0
      if (!(figure in seen)) { print "no " figure; bad = 1; next }
      got = value[figure]
      if (op == "=") {
        tolerance = $7 + 0
        if (got < target - tolerance || got > target + tolerance) { print figure " = " got ", expected " target; bad = 1 }
      } else if (op == ">=") {
        if (got < target) { print figure " = " got ", expected at least " target; bad = 1 }
      } else if (op == "<=") {
        if (got > target) { print figure " = " got ", expected at most " target; bad = 1 }
      } else { print "unreadable expectation: " $0; bad = 1 }
      checked++
    }
    END { if (checked == 0) { print "no expectation"; bad = 1 } if (!bad) print "ok" }
  ' "$case")
  if [ "$verdict" = "ok" ]; then
    echo "PASS $name"
    passed=$((passed + 1))
  else
    echo "FAIL $name: $(echo "$verdict" | tr '\n' ';')"
    failed=$((failed + 1))
  fi
done

echo "measure: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
