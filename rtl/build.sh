#!/bin/sh
# Compile the d_cosim wrapper for ngspice: build/rtl/ragvane_cosim.vvp
set -e
cd "$(dirname "$0")/.."
mkdir -p build/rtl

# The wrapper comes first so that every module takes its timescale
iverilog -g2012 -Wall -Wno-timescale -s ragvane_cosim -o build/rtl/ragvane_cosim.vvp \
  rtl/ragvane_cosim.sv \
  rtl/tdc_decode.sv \
  rtl/tdc_normalise.sv \
  rtl/phase_detector.sv \
  rtl/loop_filter.sv \
  rtl/bank_encoder.sv \
  rtl/mode_sequencer.sv \
  rtl/reference_monitor.sv \
  rtl/lock_detect.sv \
  rtl/registers.sv \
  rtl/divider.sv \
  rtl/kdco_estimate.sv \
  rtl/ragvane_logic.sv
