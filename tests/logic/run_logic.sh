#!/usr/bin/env bash
# Run the SAR logic testbench on RTL and gates
set -u
cd "$(dirname "$0")/../.."

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
MODELS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
FLAGS=(-g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s tb_sar_logic)
status=0
total_failures=0

# Build the gate-level netlist
echo "run_logic: synthesising"
make -s build/logic/sar_logic.gl.v || exit 1

# Simulate one view
run_view() {
  local view=$1
  shift
  echo "run_logic: $view"
  if ! iverilog "${FLAGS[@]}" -o "build/logic/tb_$view.vvp" tests/logic/tb_sar_logic.sv "$@" \
      "$MODELS/primitives.v" "$MODELS/sky130_fd_sc_hd.v"; then
    echo "run_logic: $view does not compile"
    status=1
    return
  fi
  vvp -n "build/logic/tb_$view.vvp" | tee "build/logic/tb_$view.log"
  local summary
  summary=$(grep -E '^tb_sar_logic: [0-9]+ passed, [0-9]+ failed' "build/logic/tb_$view.log")
  if [[ -z $summary ]]; then
    echo "run_logic: $view did not finish"
    status=1
    return
  fi
  local failed
  failed=$(sed -E 's/.* ([0-9]+) failed/\1/' <<<"$summary")
  total_failures=$((total_failures + failed))
  echo "run_logic: $view ${summary#tb_sar_logic: }"
}

run_view rtl rtl/sar_delay.sv rtl/sar_logic.sv
run_view gates build/logic/sar_logic.gl.v

echo "failures $total_failures"
if ((total_failures > 0 || status != 0)); then
  exit 1
fi
