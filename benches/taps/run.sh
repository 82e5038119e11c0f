#!/bin/bash
# The taps bench (a command bench of signoff, one run for each mismatch sample; rows tap_spacing
# and tap_start): benches/taps/taps.py writes the deck into $SIGNOFF_DIR, runs it (one ngspice
# process: the start run from a supply ramp, the search runs to 600 MHz, the measure run), then
# the DAC's linearity deck on the same header, and prints the figures. signoff runs it from the
# project's root with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD and
# SIGNOFF_SEED set; it exits non-zero when a simulation fails.
set -euo pipefail
cd "$(dirname "$0")/../.."
exec python3 benches/taps/taps.py bench
