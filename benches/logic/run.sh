#!/bin/bash
# logic bench (command bench, no corners): the self-checking bench around the model and the
# logic's Icarus reset test (benches/logic/bench.py says each step).  Prints failures and
# unknown_outputs; exits non-zero when a run gives no result.
set -u
: "${SIGNOFF_DIR:?}"
exec python3 benches/logic/bench.py
