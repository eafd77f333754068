#!/usr/bin/env bash
# The logic bench (signoff's command bench "logic", and make logic): chop_ctrl's tests in Icarus.
#   1. the synthesis (make netlist) again, and its SPICE against the committed cells/chop_ctrl.spice that the
#      channel simulates: a difference is a failed check (make synth brings the two together);
#   2. the reset test, tb/reset_tb.sv, on the RTL and on the gate-level netlist with the kit's hd models;
#   3. the self-checking bench around the model, tb/chop_tb.sv, on the RTL and on the gate-level netlist;
#   4. the interface bench's expected edges (tb/interface_ref.sv on the RTL) again, against the committed
#      benches/interface_expected.txt: a difference is a failed check (make interface-ref brings them together).
# Prints "failures = N" (the self-checking bench's failed checks on both, plus a netlist difference and an
# expected-edges difference) and
# "unknown_outputs = N" (the reset test's unknown output samples on both). Exits non-zero when a tool is
# missing, a compile or a run fails, or a count is missing from a log.
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/logic
rm -rf "$out"; mkdir -p "$out"
for tool in iverilog vvp yosys; do
  command -v "$tool" >/dev/null || { echo "run_logic: $tool is missing" >&2; exit 1; }
done
hd="${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
gates="-DGATES -DFUNCTIONAL -DUNIT_DELAY=#1 $hd/primitives.v $hd/sky130_fd_sc_hd.v build/synth/chop_ctrl.v"

make -s netlist >"$out/netlist.log" 2>&1 || { cat "$out/netlist.log" >&2; echo "run_logic: make netlist failed" >&2; exit 1; }
netlist_diff=0
if ! cmp -s build/synth/chop_ctrl.spice cells/chop_ctrl.spice; then
  netlist_diff=1
  echo "FAIL: build/synth/chop_ctrl.spice differs from cells/chop_ctrl.spice (the channel simulates another netlist; make synth)"
fi

# count NAME LOG: the number on the log's line "NAME = N"; fails when there is not exactly one
count() {
  local n
  n=$(grep -E "^$1 = [0-9]+$" "$2" | awk '{print $3}')
  [ "$(printf '%s\n' "$n" | grep -c .)" = 1 ] || { echo "run_logic: no single '$1 = N' line in $2" >&2; exit 1; }
  echo "$n"
}

# run NAME SOURCES...: compile and run one bench; its log is $out/NAME.log
run() {
  local name=$1; shift
  iverilog -g2012 -o "$out/$name.vvp" "$@" >"$out/$name.compile.log" 2>&1 \
    || { cat "$out/$name.compile.log" >&2; echo "run_logic: $name does not compile" >&2; exit 1; }
  vvp -n "$out/$name.vvp" >"$out/$name.log" 2>&1 \
    || { tail -20 "$out/$name.log" >&2; echo "run_logic: $name failed to run" >&2; exit 1; }
  grep -E '^(FAIL|unknown:)' "$out/$name.log" | sed "s/^/$name: /" || true
}

run reset_rtl rtl/chop_ctrl.sv tb/reset_tb.sv
run reset_gates $gates tb/reset_tb.sv
run chop_rtl rtl/chop_ctrl.sv model/clamp_model.sv tb/chop_tb.sv
run chop_gates $gates model/clamp_model.sv tb/chop_tb.sv

iverilog -g2012 -o "$out/interface_ref.vvp" rtl/chop_ctrl.sv tb/interface_ref.sv >"$out/interface_ref.compile.log" 2>&1 \
  || { cat "$out/interface_ref.compile.log" >&2; echo "run_logic: interface_ref does not compile" >&2; exit 1; }
vvp -n "$out/interface_ref.vvp" +out="$out/interface_expected.txt" >"$out/interface_ref.log" 2>&1 \
  || { tail -20 "$out/interface_ref.log" >&2; echo "run_logic: interface_ref failed to run" >&2; exit 1; }
expected_diff=0
if ! cmp -s "$out/interface_expected.txt" benches/interface_expected.txt; then
  expected_diff=1
  echo "FAIL: $out/interface_expected.txt differs from benches/interface_expected.txt (the interface bench compares with other edges; make interface-ref)"
fi

unknown=$(( $(count unknown_outputs "$out/reset_rtl.log") + $(count unknown_outputs "$out/reset_gates.log") ))
failures=$(( $(count failures "$out/chop_rtl.log") + $(count failures "$out/chop_gates.log") + netlist_diff + expected_diff ))
for name in reset_rtl reset_gates chop_rtl chop_gates; do
  echo "$name: $(grep -E '^(checks|failures|unknown_outputs) = ' "$out/$name.log" | tr '\n' ' ')"
done
echo "failures = $failures"
echo "unknown_outputs = $unknown"
