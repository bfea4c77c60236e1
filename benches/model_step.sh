#!/bin/sh
# row 1's high-range load step on the whole circuit, then on the model with this corner's parameters
set -e
root=$(pwd)
dir=$SIGNOFF_DIR

# step_high's deck on this corner's header and cells
{
  echo "* high-range load step for the model's agreement"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  for part in spice/eq_cell.spice spice/eq_core.spice benches/eq_sequencer.inc benches/eq_engine.inc \
      benches/testbench.inc tests/cases/patterns/step_high.inc benches/step_high.sp; do
    sed -e '/^\.include/d' -e '/^\.end$/d' -e "s#\$ROOT#$root#g" "$part"
  done
  echo ".param vdd=$SIGNOFF_VDD vref=$SIGNOFF_VREF"
  echo ".end"
} > "$dir/circuit.sp"

# ngspice can end a failed transient with status 0, so its log is read too
if ! (cd "$dir" && ngspice -b circuit.sp > circuit.log 2>&1) ||
    grep -qiE "^error|timestep too small|simulation\(s\) aborted" "$dir/circuit.log"; then
  echo "error: the whole-circuit step failed, see $dir/circuit.log" >&2
  exit 1
fi
python3 scripts/phase_charge.py step "$dir/waves.dat" --vdd "$SIGNOFF_VDD" --step-ns 2250 --nominal-pc 1 \
  --phases-out "$dir/phases.txt" > "$dir/circuit_step.txt"

# the model at this corner, driven by the run's own loads; the start-up phases take the
# first settled load, because the model settles before its first phase
python3 scripts/model_params.py "$dir/params" > "$dir/params.log" 2>&1 ||
  { cat "$dir/params.log" >&2; exit 1; }
awk 'NR > 1 { load[NR - 2] = $3 * 1e12 } END { for (n = 0; n < NR - 1; n++) print (n < 6 ? load[6] : load[n]) }' \
  "$dir/phases.txt" > "$dir/loads.txt"
python3 scripts/model_run.py "$dir/params/eq_model.params" "$dir/loads.txt" "$dir/model.txt" \
  --range-high 1 --vdd "$SIGNOFF_VDD" > "$dir/model.log" 2>&1 || { cat "$dir/model.log" >&2; exit 1; }
awk '{ print $3 * 1e-12 }' "$dir/model.txt" > "$dir/model_rail.txt"
exec python3 scripts/phase_charge.py agreement "$dir/waves.dat" --vdd "$SIGNOFF_VDD" --step-ns 2250 \
  --model-rail "$dir/model_rail.txt"
