#!/bin/sh
# Runs the model built by model/build.sh.
# usage: sh model/run.sh DIR +params=FILE +mode=MODE [plusargs]
set -eu

if [ $# -lt 1 ] || [ ! -x "$1/model_top" ]; then
    echo "usage: sh model/run.sh DIR +params=FILE +mode=MODE [plusargs] (DIR from model/build.sh)" >&2
    exit 2
fi

dir=$1
shift
exec "$dir/model_top" +verilator+quiet "$@"
