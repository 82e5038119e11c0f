#!/bin/bash
# model bench (command bench): the model's own block decks at this corner, the fit, the
# real-number model closed around the RTL in Icarus, and the noise budget beside it
# (benches/model/bench.py says each step). One process at a time; each sub-run's CPU time goes
# to stderr. Exits non-zero when any simulation, fit or model run fails.
set -u
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
exec python3 benches/model/bench.py
