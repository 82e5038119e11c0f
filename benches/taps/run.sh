#!/bin/bash
# The taps bench (a command bench of signoff, one run for each mismatch sample; rows tap_spacing,
# tap_start and spur): benches/taps/taps.py writes its decks into $SIGNOFF_DIR and runs them (one
# ngspice process at a time: the search for the 600 MHz code, then the measure run, each from an
# operating point with the ring at rest), prints the taps figures, then runs the real-number model
# on the sample's tap errors (benches/taps/spur.py) and prints the spur figures. signoff runs it
# from the project's root with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER,
# SIGNOFF_VDD and SIGNOFF_SEED set; it exits non-zero when a simulation or a part fails.
set -euo pipefail
cd "$(dirname "$0")/../.."
exec python3 benches/taps/taps.py bench
