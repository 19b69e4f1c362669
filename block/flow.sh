#!/usr/bin/env bash
# ======================================================================
# flow.sh    demonstrator block through OpenROAD-flow-scripts
# ======================================================================

set -euo pipefail

cd "$(dirname "${BASH_SOURCE[0]}")/.."

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
WORK=$PWD/build/block
RESULTS=$WORK/results/ihp-sg13g2/emitcells_block/base
REPORTS=$WORK/reports/ihp-sg13g2/emitcells_block/base

fail() {
    echo "block: $*" >&2
    exit 1
}

# ----------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------

[[ -f $FLOW_HOME/Makefile ]] || fail "no OpenROAD-flow-scripts at FLOW_HOME=$FLOW_HOME"
for tool in openroad yosys klayout; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done

# ----------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------

# Each run starts from synthesis, so no stage is taken from an earlier
# build of other views. The calling make's flags and job server stay out
# of the flow's own make.
rm -rf "$WORK"
mkdir -p "$WORK"

# KLayout's settings, Yosys's history, temporary files and the GUI's
# runtime folder, which OpenROAD needs to draw the pictures, stay in the
# work folder too.
export KLAYOUT_HOME=$WORK/klayout
export XDG_STATE_HOME=$WORK/state
export XDG_CACHE_HOME=$WORK/cache
export TMPDIR=$WORK/tmp
export XDG_RUNTIME_DIR=$WORK/runtime
mkdir -p "$KLAYOUT_HOME" "$XDG_STATE_HOME" "$XDG_CACHE_HOME" "$TMPDIR"
mkdir -m 700 "$XDG_RUNTIME_DIR"

start=${EPOCHREALTIME/./}
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
    make -C "$FLOW_HOME" --no-print-directory \
        DESIGN_CONFIG="$PWD/block/config.mk" \
        FLOW_HOME="$FLOW_HOME" \
        WORK_HOME="$WORK" \
        ${NUM_CORES:+NUM_CORES=$NUM_CORES} \
        finish > "$WORK/flow.log" 2>&1 \
    || { tail -n 40 "$WORK/flow.log" >&2; fail "the flow failed, see build/block/flow.log"; }
elapsed=$(( ${EPOCHREALTIME/./} - start ))

# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------

for name in 6_final.odb 6_final.gds 6_final.v 6_final.spef 6_final.sdc; do
    [[ -s $RESULTS/$name ]] || fail "the flow wrote no $name"
    cp "$RESULTS/$name" "$WORK/$name"
done

# OpenROAD writes PNG where its Qt has no WebP, under the WebP name.
picture=
for name in final_all.webp final_all.webp.png; do
    if [[ -s $REPORTS/$name ]]; then
        picture=$REPORTS/$name
    fi
done
[[ -n $picture ]] || fail "the flow drew no picture of the routed block"
cp "$picture" "$WORK/6_final.${picture##*.}"

printf 'block: flow %d.%d s wall, %s cores\n' \
    $(( elapsed / 1000000 )) $(( elapsed % 1000000 / 100000 )) "${NUM_CORES:-$(nproc)}"
