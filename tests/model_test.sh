#!/usr/bin/env bash
# Model tests
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0
names="tx_on_ns tx_seed_frac tx_grow_ns tx_off_ns tx_ring_ns rx_amp_mv rx_tank_ns rect_nut_mv
  rect_balance_mv rect_swing_mv rect_offset_mv rect_tau_ns rect_slow_ns rect_slow_frac cmp_up_mv cmp_dn_mv cmp_rise_ns cmp_fall_ns"

# compile the model and the testbench on the link stand-in
echo "compiling the link model"
if ! iverilog -g2012 -o "$work/model.vvp" "$root"/model/*.sv; then
  echo "model-test: the model does not compile"
  exit 1
fi
if ! iverilog -g2012 -o "$work/stub.vvp" "$root/model/link_model_tb.sv" "$root/tests/model_link_stub.sv"; then
  echo "model-test: the testbench does not compile on the link stand-in"
  exit 1
fi

for case in "$root"/tests/cases/model_*.params; do
  name=$(basename "$case" .params)
  echo "running $name"

  # turn every name = value line into a plusarg
  args=()
  unreadable=""
  while IFS= read -r line; do
    line=${line%%#*}
    [[ "$line" =~ ^[[:space:]]*$ ]] && continue
    if [[ "$line" =~ ^[[:space:]]*([A-Za-z0-9_]+)[[:space:]]*=[[:space:]]*(.*[^[:space:]])[[:space:]]*$ ]]; then
      args+=("+${BASH_REMATCH[1]}=${BASH_REMATCH[2]}")
    else
      unreadable="$line"
    fi
  done <"$case"
  if [ -n "$unreadable" ]; then
    echo "FAIL $name: unreadable line '$unreadable'"
    failed=$((failed + 1))
    continue
  fi
  read -r -a stimulus <<<"$(sed -n 's/^# plusargs //p' "$case")"

  # run on the model or on the stand-in
  program="$work/model.vvp"
  grep -q '^# link stand-in' "$case" && program="$work/stub.vvp"
  (cd "$work" && vvp -n "$program" "${args[@]}" "${stimulus[@]}" >"$name.log" 2>&1)
  status=$?

  # check the exit status, the parameter echo and every expected figure
  verdict=""
  fatal=$(sed -n 's/^# expect fatal //p' "$case")
  if [ -n "$fatal" ]; then
    [ "$status" -ne 0 ] || verdict+="ran to the end;"
    grep -qF -- "$fatal" "$work/$name.log" || verdict+="no message '$fatal';"
  else
    [ "$status" -eq 0 ] || verdict+="exit status $status;"
    if [ "$program" = "$work/model.vvp" ]; then
      for parameter in $names; do
        grep -q "^model parameter $parameter = " "$work/$name.log" || verdict+="$parameter not printed;"
      done
    fi
    verdict+=$(awk -v logfile="$work/$name.log" '
      BEGIN {
        while ((getline line < logfile) > 0) {
          if (match(line, /^[a-z0-9_]+ = [^ ]+$/)) {
            split(line, part, " = ")
            value[part[1]] = part[2]
            seen[part[1]] = 1
          }
        }
      }
      /^# expect / && $3 != "fatal" {
        figure = $3; target = $5
        if (!(figure in seen)) { printf "no %s;", figure; next }
        got = value[figure]
        if (target == "none") {
          if (got != "none") printf "%s = %s, expected none;", figure, got
        } else if (got !~ /^[-+0-9.eE]+$/) {
          printf "%s = %s, expected %s;", figure, got, target
        } else if (got + 0 < target - $7 || got + 0 > target + $7) {
          printf "%s = %s, expected %s +- %s;", figure, got, target, $7
        }
        checked++
      }
      END { if (checked == 0) printf "no expectation;" }
    ' "$case")
  fi

  if [ -z "$verdict" ]; then
    echo "PASS $name"
    passed=$((passed + 1))
  else
    echo "FAIL $name: $verdict"
    grep '^FAIL' "$work/$name.log" | sed 's/^/  bench: /'
    failed=$((failed + 1))
  fi
done

echo "model-test: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
