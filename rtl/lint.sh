#!/bin/bash
set -euo pipefail

cd "$(dirname "$0")"
build=../build/rtl
mkdir -p "$build"

# SOURCES
sources=(deser2.sv cdr_filter.sv offset_trim.sv rdac_cal.sv eye_sweep.sv prbs_check.sv
         sequencer.sv regs.sv bc_serial.sv rx_logic.sv)

# VERILATOR
verilator --lint-only -Wall --top-module rx_logic "${sources[@]}"
echo "verilator: lint clean"

# YOSYS
yosys -q -l "$build/yosys.log" -p "read_slang ${sources[*]}; hierarchy -top rx_logic; proc; check -assert; \
    synth -top rx_logic; tee -q -o $build/stat.txt stat"
cells=$(awk '/ cells$/ {print $1; exit}' "$build/stat.txt")
flops=$(grep -E '\$_(S)?DFF' "$build/stat.txt" | awk '{sum += $1} END {print sum}')
echo "yosys: check and synth clean, $cells cells, $flops flip-flops"
