#!/usr/bin/env bash
# Command bench "logic": the test-mode controller's two Icarus benches on the
# RTL (iverilog -g2012): tb/tm_ctrl_tb.sv, self-checking against a reference
# model, and tb/tm_ctrl_reset_tb.sv, outputs unknown after reset. Runs from the
# project root; works in $SIGNOFF_DIR if set, else build/logic. Prints
#   failures = N          mismatches of the self-checking bench
#   unknown_outputs = N   output bits seen x or z in the reset test
# and exits non-zero when a bench fails to build or run or prints no figure.
set -euo pipefail

ROOT=$(pwd)
test -f "$ROOT/rtl/tm_ctrl.sv" || { echo "logic.sh: run from the project root" >&2; exit 2; }
WORK=${SIGNOFF_DIR:-$ROOT/build/logic}
mkdir -p "$WORK"

# run NAME TB FIGURE: build and run one bench; print its one FIGURE line.
run() {
  local name=$1 tb=$2 figure=$3 lines
  rm -f "$WORK/$name.vvp" "$WORK/$name.log"
  if ! iverilog -g2012 -o "$WORK/$name.vvp" "$ROOT/rtl/tm_ctrl.sv" "$ROOT/$tb" \
      > "$WORK/$name.build.log" 2>&1; then
    cat "$WORK/$name.build.log" >&2
    echo "logic.sh: $tb does not build" >&2
    return 1
  fi
  if ! vvp -n "$WORK/$name.vvp" > "$WORK/$name.log" 2>&1; then
    tail -20 "$WORK/$name.log" >&2
    echo "logic.sh: $tb failed to run" >&2
    return 1
  fi
  # The bench ends with the figure and then $finish; exactly one figure line.
  lines=$(grep -E "^$figure = [0-9]+$" "$WORK/$name.log" || true)
  if [[ $(grep -c . <<< "$lines") -ne 1 ]] || ! grep -q '\$finish called' "$WORK/$name.log"; then
    tail -20 "$WORK/$name.log" >&2
    echo "logic.sh: $tb printed no single '$figure = N' line, or did not finish" >&2
    return 1
  fi
  echo "$lines"
}

run tm_ctrl_tb tb/tm_ctrl_tb.sv failures
run tm_ctrl_reset_tb tb/tm_ctrl_reset_tb.sv unknown_outputs
