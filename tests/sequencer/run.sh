#!/bin/sh
# self-checking Icarus run of eq_sequencer around the equalizer's model, prints failures and unknown_outputs
set -e
cd "$(dirname "$0")/../.."
mkdir -p build/tests
iverilog -g2012 -o build/tests/eq_sequencer_tb.vvp rtl/eq_sequencer.sv model/eq_model.sv \
  tests/sequencer/eq_sequencer_tb.sv
vvp -n build/tests/eq_sequencer_tb.vvp
