#!/usr/bin/env bash
# pontune_cal from RTL to the filled layout by the stock OpenROAD flow, in the folder given (default build/flow)
set -euo pipefail

here="$(cd "$(dirname "$0")" && pwd)"
work="${1:-build/flow}"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results

# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long.
export TMPDIR=/tmp

# The flow stops at finish. Its lvs target fails as installed, so it is not run.
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$PWD" \
    NUM_CORES=2 finish
