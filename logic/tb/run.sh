#!/bin/bash
set -uo pipefail
cd "$(dirname "$0")/../.."
work=${SIGNOFF_DIR:-build/logic_tb}
mkdir -p "$work"
status=0

# Compile and simulate one bench (sources, then plusargs after --), which must print its figure.
run() {
  local name=$1 figure=$2 sources=() plusargs=()
  shift 2
  while (($#)) && [[ $1 != -- ]]; do sources+=("$1"); shift; done
  (($#)) && shift
  plusargs=("$@")
  if ! iverilog -g2012 -o "$work/$name.vvp" "${sources[@]}" >"$work/$name.log" 2>&1; then
    cat "$work/$name.log" >&2
    echo "logic: $name does not compile" >&2
    status=1
    return
  fi
  vvp -n "$work/$name.vvp" "${plusargs[@]}" >>"$work/$name.log" 2>&1
  local code=$?
  grep -v '\$finish called' "$work/$name.log"
  if ((code != 0)) || ! grep -q "^$figure = [0-9][0-9]*$" "$work/$name.log"; then
    echo "logic: $name stopped without printing $figure (exit $code)" >&2
    status=1
  fi
}

run reset unknown_outputs logic/kp_seq.sv logic/tb/kp_seq_reset.sv
run bench failures logic/kp_seq.sv model/kp_pixel_model.sv model/kp_ramp.sv logic/tb/kp_seq_bench.sv \
  -- +kp_model=tests/cases/kp_model_tt.par
exit $status
