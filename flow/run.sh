#!/bin/bash
# The logic's flow: mudlark_ctrl (rtl/) through the kit's stock OpenROAD flow, from synthesis
# (Yosys, read_slang) to the routed, filled and extracted block (6_final.odb, .v, .spef).
#     bash flow/run.sh [WORK]        from the project's root; WORK defaults to build/flow
# The settings are flow/config.mk (corners slow and fast, 5 % derate in flow/constraint.sdc).
# The GDS is streamed by the flow into WORK/results and never committed.
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=$(mkdir -p "${1:-$ROOT/build/flow}" && cd "${1:-$ROOT/build/flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set (the folder of the stock flow)}"
make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" ROOT="$ROOT" FLOW_DIR="$ROOT/flow" \
    WORK_HOME="$WORK" NUM_CORES=2 finish
