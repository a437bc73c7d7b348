#!/usr/bin/env bash
# Run the SAR logic testbench on RTL and gates
# With --figures it prints failures and reset_unknowns for sign-off and exits 0 when
# every run finished, so that a count above zero fails the row and not the run.
set -u
cd "$(dirname "$0")/../.."

figures_only=0
if [[ ${1:-} == --figures ]]; then
  figures_only=1
elif [[ $# -gt 0 ]]; then
  echo "usage: tests/logic/run_logic.sh [--figures]" >&2
  exit 2
fi

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
MODELS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
FLAGS=(-g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s tb_sar_logic)
OUT=${SIGNOFF_DIR:-build/logic}
VECTORS=$PWD/build/logic/vectors.txt
status=0
total_failures=0
total_unknowns=0

# Build the gate-level netlist and the model's vectors
echo "run_logic: synthesising and writing the model's vectors"
make -s build/logic/sar_logic.gl.v build/logic/vectors.txt || exit 1
mkdir -p "$OUT" || exit 1

# Simulate one view from one power-up
run_view() {
  local view=$1 powerup=$2
  shift 2
  local name=${view}_$powerup
  echo "run_logic: $view, power-up by $powerup"
  if ! iverilog "${FLAGS[@]}" -o "$OUT/tb_$name.vvp" tests/logic/tb_sar_logic.sv "$@" \
      "$MODELS/primitives.v" "$MODELS/sky130_fd_sc_hd.v"; then
    echo "run_logic: $view does not compile"
    status=1
    return
  fi
  vvp -n "$OUT/tb_$name.vvp" "+vectors=$VECTORS" "+powerup=$powerup" >"$OUT/tb_$name.log" 2>&1
  grep -E '^(FAIL|tb_sar_logic:)' "$OUT/tb_$name.log" | grep -v '^tb_sar_logic: [0-9]* unknown' | head -40
  local summary unknowns
  summary=$(grep -E '^tb_sar_logic: [0-9]+ passed, [0-9]+ failed$' "$OUT/tb_$name.log")
  unknowns=$(grep -E '^tb_sar_logic: reset_unknowns [0-9]+$' "$OUT/tb_$name.log")
  if [[ -z $summary || -z $unknowns ]]; then
    echo "run_logic: $name did not finish (see $OUT/tb_$name.log)"
    tail -n 5 "$OUT/tb_$name.log"
    status=1
    return
  fi
  total_failures=$((total_failures + $(sed -E 's/.* ([0-9]+) failed/\1/' <<<"$summary")))
  total_unknowns=$((total_unknowns + ${unknowns##* }))
  echo "run_logic: $name ${summary#tb_sar_logic: }, ${unknowns#tb_sar_logic: }"
}

for powerup in pd clk; do
  run_view rtl "$powerup" rtl/sar_delay.sv rtl/sar_logic.sv
  run_view gates "$powerup" build/logic/sar_logic.gl.v
done

if ((status != 0)); then
  echo "run_logic: a run failed"
  exit 1
fi
echo "failures = $total_failures"
echo "reset_unknowns = $total_unknowns"
if ((figures_only == 0 && (total_failures > 0 || total_unknowns > 0))); then
  exit 1
fi
exit 0
