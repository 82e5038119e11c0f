#!/bin/bash
# The loop bench (a command bench of signoff; the architecture, section 6): the band run on
# the DCO alone (with the plate run: the off band loads' running charge, and the final run: the
# one measured gain), then the step run (mudlark_analog on transistors, started settled: its
# pre-run part sets the presets, then ten reference cycles started near lock with a 17.5 ps
# step), and the settling run on the behavioural DCO and divider (the step run's frequency, the
# band run's gain; the specification's two-run form, review R10), which needs only the step
# run's pre-run part and so runs beside its ten closed cycles; one ngspice process at a time
# otherwise, each run's CPU time on stderr.  signoff runs it from the project's root with
# SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_VDD set, and the
# bench takes its models, cells, folder and supply from those alone; it exits non-zero when a
# simulation fails.  The loop filter's d_cosim build (make rtl) must exist.
#   bash benches/loop/run.sh                                  the bench (CI)
#   bash benches/loop/run.sh full --corner C --header H --netlist N --work W
#                                                             the whole transistor loop
set -euo pipefail
cd "$(dirname "$0")/../.."
[ -f build/rtl/dlf_cosim.vvp ] || { echo "loop: build/rtl/dlf_cosim.vvp is missing (make rtl)" >&2; exit 1; }
exec python3 benches/loop/loop.py "${1:-bench}" "${@:2}"
