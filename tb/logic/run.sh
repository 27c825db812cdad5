#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh -- builds and runs the sequencer's logic bench and reset test
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:?run.sh: SIGNOFF_DIR is not set}
cells=${PDK_ROOT:?run.sh: PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
params=$root/model/params_tt.txt
design=("$root/model/zanotch_model.sv" "$root/rtl/sequencer.sv")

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

[ -f "$params" ] || fail "$params is missing"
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
failures=$(figure failures logic_bench.log)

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

grep -E '^(FAIL|note:)' logic_bench.log || true
sed -n '/^check /,/^ready_when_settled /p' logic_bench.log
grep -h '^unknown:' reset_test_enable_*.log || true
echo "failures = $failures"
echo "unknown_outputs = $unknown"
