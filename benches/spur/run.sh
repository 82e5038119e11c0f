#!/bin/bash
# The spur bench (a command bench of signoff, one run for each mismatch sample; row spur):
# benches/spur/spur.py takes the sample's tap errors from the taps store (running the taps
# measurement when the taps bench has not yet), puts them into the real-number model and reads
# the fractional spurs of n = 1..7 at m = 23. signoff runs it from the project's root with
# SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_SEED set;
# it exits non-zero when a simulation or a check fails.
set -euo pipefail
cd "$(dirname "$0")/../.."
exec python3 benches/spur/spur.py bench
