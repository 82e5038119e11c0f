#!/bin/bash
# supply bench (command bench): the decks that set the supply path at 600 MHz at this corner,
# then the model's supply run (benches/supply/supply.py says each step and what is measured).
# One process at a time; each sub-run's CPU time goes to stderr. Exits non-zero when any
# simulation or model run fails.
set -u
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
exec python3 benches/supply/supply.py
