#!/bin/sh
# Icarus testbenches of the logic: closed loop around the real-number models, and reset
cd "$(dirname "$0")/../.."
out=build/rtl
mkdir -p "$out/logs"

rtl="rtl/tdc_decode.sv rtl/tdc_normalise.sv rtl/phase_detector.sv
     rtl/loop_filter.sv rtl/bank_encoder.sv rtl/mode_sequencer.sv rtl/reference_monitor.sv
     rtl/lock_detect.sv rtl/registers.sv rtl/divider.sv rtl/kdco_estimate.sv
     rtl/ragvane_logic.sv"
models="model/oscillator_state.sv model/dco.sv model/counter.sv model/retimer.sv model/tdc.sv"

passed=0
failed=0
missed=0

# Build
if ! iverilog -g2012 -Wall -Wno-timescale -s tb_loop -o "$out/tb_loop.vvp" $models tests/rtl/tb_loop.sv $rtl ||
   ! iverilog -g2012 -Wall -Wno-timescale -s tb_reset -o "$out/tb_reset.vvp" \
       tests/rtl/tb_reset.sv rtl/ragvane_cosim.sv $rtl; then
  echo "FAIL build"
  echo "0 passed, 1 failed"
  exit 1
fi

# Each case of tests/rtl/cases
while read -r name bench args; do
  case "$name" in ''|'#'*) continue ;; esac
  log="$out/logs/$name.log"
  vvp -n "$out/$bench.vvp" +name="$name" $args > "$log" 2>&1
  if grep -q "^PASS $name" "$log" && ! grep -q "^FAIL" "$log"; then
    grep "^PASS $name" "$log"
    passed=$((passed + 1))
  elif reason=$(sed -n "s/^$name[[:space:]]\{1,\}//p" tests/rtl/misses) && [ -n "$reason" ]; then
    # A known miss stays in and is printed, but does not fail the run
    grep "^FAIL" "$log" || echo "FAIL $name: no verdict, see $log"
    echo "MISS $name (listed in tests/rtl/misses): $reason"
    missed=$((missed + 1))
  else
    grep "^FAIL" "$log" || echo "FAIL $name: no verdict, see $log"
    failed=$((failed + 1))
  fi
done < tests/rtl/cases

# A listed case that now passes must leave the list
for name in $(cut -d' ' -f1 tests/rtl/misses); do
  if grep -q "^PASS $name" "$out/logs/$name.log" 2>/dev/null; then
    echo "FAIL $name passes but is still listed in tests/rtl/misses"
    failed=$((failed + 1))
  elif [ ! -f "$out/logs/$name.log" ]; then
    echo "FAIL $name is listed in tests/rtl/misses but is no case"
    failed=$((failed + 1))
  fi
done

echo "listed misses: $missed"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
