#!/bin/bash
# The loop bench (a command bench of signoff; the architecture, section 6): presets from a
# free-running pre-run, the settling run on the behavioural DCO and divider fitted to the
# transistor runs of this corner, and ten reference cycles on transistors alone (the
# specification's two-run form, review R10).  signoff runs it from the project's root with
# SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_CORNER set; it exits non-zero
# when a simulation fails.  The loop filter's d_cosim build (make rtl) must exist.
#   bash benches/loop/run.sh          the bench (CI)
#   bash benches/loop/run.sh full     the whole transistor loop (make loop-full)
set -euo pipefail
cd "$(dirname "$0")/../.."
[ -f build/rtl/dlf_cosim.vvp ] || { echo "loop: build/rtl/dlf_cosim.vvp is missing (make rtl)" >&2; exit 1; }
exec python3 benches/loop/loop.py "${1:-bench}" "${@:2}"
