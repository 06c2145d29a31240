#!/bin/sh
# Logic bench: the self-checking testbench around the model (Verilator), then
# the gate-level reset test (Yosys onto sky130_fd_sc_hd, Icarus).
# Run from the project's root; works in $SIGNOFF_DIR when set.
set -u

root=$(pwd)
work=${SIGNOFF_DIR:-}
if [ -z "$work" ]; then
    work=$(mktemp -d /tmp/logic_bench.XXXXXX) || exit 1
fi
mkdir -p "$work/tb" "$work/syn" || exit 1
export TMPDIR=/tmp

fail() {
    echo "ERROR: $1" >&2
    exit 1
}

[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
liberty=$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
[ -f "$liberty" ] || fail "no liberty at $liberty"
for tool in verilator yosys iverilog vvp; do
    command -v $tool > /dev/null || fail "$tool not found"
done

# testbench around the model, one translation unit, which costs less compiler time than a split build
models=$(ls "$root"/model/*.sv | grep -v -e '/model_params.sv$' -e '/model_top.sv$')
verilator --binary --timing --sched-zero-delay -O3 --x-assign fast --x-initial fast \
    -Wno-fatal -Wno-lint -Wno-style -Wno-UNOPTFLAT \
    --top-module logic_tb -Mdir "$work/tb/obj" -o "$work/tb/logic_tb" \
    -CFLAGS -O1 -MAKEFLAGS VM_PARALLEL_BUILDS=0 -j 1 \
    "$root/model/model_params.sv" "$root"/rtl/*.sv $models "$root/tb/logic_tb.sv" \
    > "$work/tb/build.log" 2>&1 || fail "testbench build failed, see $work/tb/build.log"

[ -f "$root/tb/misses" ] || fail "no list of misses at $root/tb/misses"
"$work/tb/logic_tb" +verilator+quiet +cases="$root/tests/cases" +misses="$root/tb/misses" \
    > "$work/tb/run.log" 2>&1
status=$?
grep -v -e 'Verilog \$finish' -e '^failures = ' -e '^listed_misses = ' "$work/tb/run.log"
[ $status -eq 0 ] || fail "testbench stopped with status $status, see $work/tb/run.log"
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/tb/run.log")
[ -n "$failures" ] || fail "testbench printed no failure count"
misses=$(sed -n 's/^listed_misses = \([0-9][0-9]*\)$/\1/p' "$work/tb/run.log")
[ -n "$misses" ] || fail "testbench printed no count of listed misses"

# gate-level reset test, without the power-gating cells that the flow keeps out too
cat > "$work/syn/synth.ys" <<YOSYS
read_slang $(echo "$root"/rtl/*.sv) --top clockgen_logic
synth -top clockgen_logic -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean
stat -liberty $liberty
write_verilog -noattr -noexpr $work/syn/clockgen_logic.v
YOSYS
yosys -q -l "$work/syn/synth.log" "$work/syn/synth.ys" > /dev/null 2>&1 \
    || fail "synthesis failed, see $work/syn/synth.log"
if grep -q '\\\$_' "$work/syn/clockgen_logic.v"; then
    fail "unmapped cells left in $work/syn/clockgen_logic.v"
fi

iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/syn/reset.vvp" -s reset_tb \
    "$root/tb/reset_tb.v" "$work/syn/clockgen_logic.v" \
    "$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v" \
    > "$work/syn/iverilog.log" 2>&1 || fail "reset test build failed, see $work/syn/iverilog.log"
vvp -n "$work/syn/reset.vvp" > "$work/syn/reset.log" 2>&1 || fail "reset test did not run, see $work/syn/reset.log"
unknowns=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$work/syn/reset.log")
[ -n "$unknowns" ] || fail "reset test printed no count"

echo "failures = $failures"
echo "listed_misses = $misses"
echo "reset_unknowns = $unknowns"

# CPU of every child: the second line of times holds their user and system time
times > "$work/times.txt"
awk 'NR == 2 {
    total = 0
    for (i = 1; i <= 2; i++) {
        split($i, part, "m")
        sub("s", "", part[2])
        total += part[1] * 60 + part[2]
    }
    printf "cpu_s = %.1f\n", total
}' "$work/times.txt"
