#!/usr/bin/env bash
# Usage: bash benches/logic/run.sh [rtl|gates]   (from the project root)
set -euo pipefail

mode=${1:-rtl}
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cells=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

case $mode in
  rtl)   design=$root/rtl/se_sequencer.sv ;;
  gates) design=$root/build/logic/se_sequencer.v ;;
  *)     echo "run.sh: unknown mode '$mode' (rtl or gates)" >&2; exit 2 ;;
esac
if [ ! -f "$design" ]; then
  echo "run.sh: $design is missing (make logic builds the gate netlist)" >&2
  exit 1
fi

if [ -n "${SIGNOFF_DIR:-}" ]; then
  out=$SIGNOFF_DIR
  mkdir -p "$out"
else
  out=$(mktemp -d /tmp/logic.XXXXXX)
fi

python3 "$root/benches/logic/cell_models.py" "$cells/sg13g2_stdcell.v" "$out/sg13g2_cells.v"

figure() {
  local name=$1 log=$2 line
  line=$(grep -E "^$name = [0-9]+$" "$log" | tail -n 1) || true
  if [ -z "$line" ]; then
    echo "run.sh: no '$name' line in $log" >&2
    return 1
  fi
  echo "${line##* }"
}

total_failures=0
for bench in tb_se_sequencer tb_se_sequencer_reset; do
  log=$out/$bench.$mode.log
  iverilog -g2012 -Wall -Wno-timescale -Wno-implicit-dimensions -s "$bench" \
    -o "$out/$bench.$mode.vvp" \
    "$root/benches/logic/$bench.sv" "$design" "$out/sg13g2_cells.v" "$cells/sg13g2_udp.v" \
    > "$out/$bench.$mode.build.log" 2>&1 || {
      cat "$out/$bench.$mode.build.log" >&2
      echo "run.sh: $bench did not compile" >&2
      exit 1
    }
  vvp -n "$out/$bench.$mode.vvp" > "$log" 2>&1 || {
    tail -n 20 "$log" >&2
    echo "run.sh: $bench did not run to the end" >&2
    exit 1
  }
  count=$(figure failures "$log")
  total_failures=$((total_failures + count))
  if [ "$bench" = tb_se_sequencer_reset ]; then
    unknown=$(figure unknown_outputs "$log")
  fi
done

echo "failures = $total_failures"
echo "unknown_outputs = $unknown"
