#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh -- sequencer logic bench on RTL and gates, reset test
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:?run.sh: SIGNOFF_DIR is not set}
cells=${PDK_ROOT:?run.sh: PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
params=$root/model/params_tt.txt
netlist=$root/build/synth/sequencer.v
design=("$root/model/zanotch_model.sv" "$root/rtl/sequencer.sv")
gates=("$root/model/zanotch_model.sv" "$netlist")

fail() {
    echo "run.sh: $*" >&2
    exit 1
}

# step LOG COMMAND...: runs a command into its log, and shows the log's end
# if it fails. Lines that read as figures are left out of what is shown, so
# a failed run prints none.
step() {
    local log=$1
    shift
    if ! "$@" > "$log" 2>&1; then
        tail -n 20 "$log" | grep -v ' = ' >&2 || true
        fail "'$1' failed, see $log"
    fi
}

# figure NAME LOG: the value of the one 'NAME = N' line in LOG
figure() {
    local values
    values=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2")
    [ "$(printf '%s' "$values" | grep -c '^')" -eq 1 ] || fail "no single '$1 = N' line in $2"
    printf '%s\n' "$values"
}

# cases LOG: the check table's name and case count on each row
cases() {
    sed -n '/^check /,/^ready_when_settled /p' "$1" | awk 'NR > 1 { print $1, $2 }'
}

[ -f "$params" ] || fail "$params is missing"
[ -f "$netlist" ] || fail "$netlist is missing (make build/synth/sequencer.v)"
[ "$netlist" -nt "$root/rtl/sequencer.sv" ] || fail "$netlist is older than rtl/sequencer.sv"
grep -q '^module sequencer(' "$netlist" || fail "$netlist holds no module sequencer"
grep -q 'sg13g2_dfrbpq_1' "$netlist" || fail "$netlist holds no kit flops"
! grep -Eq '^[[:space:]]*(always|initial)' "$netlist" || fail "$netlist is not mapped to kit cells"
cd "$work"

# ---------------------------------------------------------------------------
# Verilator bench
# ---------------------------------------------------------------------------

# The kit's cell models carry specify blocks, which Verilator ignores.
step verilator_build.log \
    verilator --binary --timing -j 2 -Wno-SPECIFYIGN -Wno-ZERODLY \
    --top-module logic_bench --Mdir logic_bench.obj -o logic_bench \
    "-DPARAMETER_FILE=\"$params\"" \
    "$root/tb/logic/logic_bench.sv" "${design[@]}" \
    "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"
step logic_bench.log logic_bench.obj/logic_bench
rtl_failures=$(figure failures logic_bench.log)

# ---------------------------------------------------------------------------
# Gate-level bench in Icarus
# ---------------------------------------------------------------------------

# The same bench around the synthesised netlist. The cells' models have zero
# delay (Icarus ignores their specify blocks), so the bench moves enable and
# rst_n at least 1 ns from either clk edge and samples 1 ps after each edge,
# on a 1 ps time step.
step logic_bench_gates_build.log \
    iverilog -g2012 -s logic_bench -o logic_bench_gates.vvp \
    "-DPARAMETER_FILE=\"$params\"" \
    "$root/tb/logic/logic_bench.sv" "${gates[@]}" \
    -l "$cells/sg13g2_stdcell.v" -l "$cells/sg13g2_udp.v"
step logic_bench_gates.log vvp -n logic_bench_gates.vvp
gate_failures=$(figure failures logic_bench_gates.log)

# Every check must have run as many cases on the gates as on the RTL
rtl_cases=$(cases logic_bench.log)
gate_cases=$(cases logic_bench_gates.log)
[ "$(printf '%s\n' "$rtl_cases" | grep -c ' [1-9][0-9]*$')" -eq 9 ] \
    || fail "the RTL bench ran no case of some check, see logic_bench.log"
[ "$rtl_cases" = "$gate_cases" ] \
    || fail "the gate-level bench ran other cases than the RTL bench, see logic_bench_gates.log"

# ---------------------------------------------------------------------------
# Icarus reset test
# ---------------------------------------------------------------------------

# The cells' ifnone paths draw 'sorry' lines from Icarus, and the build
# goes on with exit status 0.
step reset_test_build.log \
    iverilog -g2012 -s reset_test -o reset_test.vvp \
    "-DPARAMETER_FILE=\"$params\"" \
    "$root/tb/logic/reset_test.sv" "${design[@]}" \
    -l "$cells/sg13g2_stdcell.v" -l "$cells/sg13g2_udp.v"

unknown=0
for enable in 0 1; do
    step "reset_test_enable_$enable.log" vvp -n reset_test.vvp "+enable=$enable"
    count=$(figure unknown_outputs "reset_test_enable_$enable.log")
    unknown=$((unknown + count))
done

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

for log in logic_bench.log logic_bench_gates.log; do
    echo "$log:"
    grep -E '^(FAIL|note:)' "$log" || true
    sed -n '/^check /,/^ready_when_settled /p' "$log"
done
grep -h '^unknown:' reset_test_enable_*.log || true
echo "rtl_failures = $rtl_failures"
echo "gate_failures = $gate_failures"
echo "failures = $((rtl_failures + gate_failures))"
echo "unknown_outputs = $unknown"
