#!/bin/sh
# Compiles the logic and the real-number model into DIR (Verilator).
# usage: sh model/build.sh DIR
set -eu

if [ $# -ne 1 ]; then
    echo "usage: sh model/build.sh DIR" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
dir=$1
mkdir -p "$dir"
rm -f "$dir/model_top"

# the package first, then the blocks
sources="$root/model/model_params.sv $(ls "$root"/rtl/*.sv) \
$(ls "$root"/model/*.sv | grep -v '/model_params.sv$')"

# One translation unit and no precompiled headers, which for a model this small costs about
# a quarter less compiler time than the split build. -Og compiles the model's unit in about
# 40 % less time than -O1, and a corner's 77 runs then take about 1.3 s more.
verilator --binary --timing --sched-zero-delay -O3 --x-assign fast --x-initial fast \
    -Wno-fatal -Wno-lint -Wno-style -Wno-UNOPTFLAT \
    --top-module model_top -Mdir "$dir/obj" -o "$dir/model_top" \
    -CFLAGS -Og -MAKEFLAGS VM_PARALLEL_BUILDS=0 -j 1 \
    $sources > "$dir/build.log" 2>&1 || {
    tail -40 "$dir/build.log" >&2
    echo "ERROR: model build failed, see $dir/build.log" >&2
    exit 1
}
test -x "$dir/model_top"
