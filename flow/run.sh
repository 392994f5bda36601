#!/usr/bin/env bash
# ==============================================================================
# run.sh                    ormatch_logic through the stock ORFS flow
# ==============================================================================

set -euo pipefail

if [[ $# -ne 1 ]]; then
    echo "usage: flow/run.sh WORK_HOME" >&2
    exit 2
fi

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work=$(realpath -m "$1")
config=${DESIGN_CONFIG:-$here/config.mk}

# Cores from the caller, never more than the process may use. nproc itself
# would follow OMP_NUM_THREADS, which the benches' callers set to 1.
cores=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
NUM_CORES=${NUM_CORES:-$cores}
if (( NUM_CORES > cores )); then
    NUM_CORES=$cores
fi
export NUM_CORES

# Yosys's abc hangs on a long TMPDIR or where TERM is unset or dumb.
export TMPDIR=/tmp
if [[ -z ${TERM:-} || $TERM == dumb ]]; then
    export TERM=xterm
fi

mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES="$NUM_CORES"
