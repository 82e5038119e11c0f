#!/bin/bash
# The spur bench (a command bench of signoff, one run for each mismatch sample; row spur):
# benches/spur/spur.py runs the sample's taps measurement itself (benches/taps/taps.py measure,
# in the run's folder taps/: benches share no results and write no cache), puts the eight tap
# errors into the real-number model and reads the fractional spurs of n = 1..7 at m = 23. signoff runs it from the project's root with
# SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_SEED set;
# it exits non-zero when a simulation or a check fails.
set -euo pipefail
cd "$(dirname "$0")/../.."
exec python3 benches/spur/spur.py bench
