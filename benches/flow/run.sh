#!/bin/bash
# flow bench (command bench, no corners: the flow times its own slow and fast corners): the
# logic's flow, then timing, violations and power of the routed logic (benches/flow/bench.py
# says each step).  Exits non-zero when a step gives no figure.
set -u
: "${SIGNOFF_DIR:?}"
exec python3 benches/flow/bench.py
