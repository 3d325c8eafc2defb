#!/usr/bin/env bash
# Coupler AC test
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0

# run the AC deck on one copy of the coupler and print its failure count
count_failures() {
  local folder=$1
  cp "$root/tests/coupler_ac.spice" "$folder/"
  (cd "$folder" && ngspice -b coupler_ac.spice >run.log 2>&1)
  local line
  line=$(grep -E '^coupler failures = [0-9]+$' "$folder/run.log" | tail -n 1)
  if [ -z "$line" ]; then
    echo "unreadable"
  else
    echo "${line##* = }"
  fi
}

# check the coupler as drawn in the schematic
echo "coupler: spice/coupler.spice against the coil table"
mkdir -p "$work/clean"
cp "$root/spice/coupler.spice" "$work/clean/"
result=$(count_failures "$work/clean")
grep -E '^(L|Q|k|FAIL)' "$work/clean/run.log" | sed 's/^/  /'
if [ "$result" = "0" ]; then
  echo "PASS coupler_table"
  passed=$((passed + 1))
else
  echo "FAIL coupler_table ($result)"
  failed=$((failed + 1))
fi

# check that each planted coil fault is caught
for case in "$root"/tests/cases/coupler_*.patch; do
  name=$(basename "$case" .patch)
  mkdir -p "$work/$name/spice"
  cp "$root/spice/coupler.spice" "$work/$name/spice/"
  if ! (cd "$work/$name" && patch -s -p1 <"$case"); then
    echo "FAIL $name (patch does not apply)"
    failed=$((failed + 1))
    continue
  fi
  result=$(count_failures "$work/$name/spice")
  if [ "$result" != "0" ]; then
    echo "PASS $name (caught: $result)"
    passed=$((passed + 1))
  else
    echo "FAIL $name (not caught: $result)"
    failed=$((failed + 1))
  fi
done

echo "coupler: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
