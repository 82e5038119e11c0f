#!/bin/bash
# divider bench (command bench, the architecture, section 6): builds its sub-decks from the parts in
# benches/divider/ (restart.sp: the top and mid decks, eight dividers each released at its own phase of
# the taps; pd.sp: the bbpd's threshold and sign with the real fb; counter.sp: the cycle counter at the
# top frequency), runs them through benches/jobs.py (the first at once, each further one while the
# machine has an idle core: signoff already runs eight bench runs at once on 8 cores, where four a
# corner oversubscribed the cores and slowed the loop bench, the longest run, in CI of commit 3ed1f00;
# the pointer fault's run after the rows takes the idle cores), and prints the figures as
# "name = number": per-case figures, the restart figures, bbpd_offset_ps,
# bbpd_sign_errors, counter_errors, and last the rows' figures period_error_ps and wrong_periods.
# Exits non-zero when a simulation fails or a needed measure is missing (a missing fb edge of a
# running divider is a wrong period, not a failure). About 16 CPU-minutes a corner (eight decks).
set -u
here=benches/divider
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
py=${PYTHON:-python3}

decks=$($py $here/divbench.py decks) || exit 1
echo "$decks" | $py benches/jobs.py 'cd "$SIGNOFF_DIR" && rm -f {}.failed &&
    TIMEFORMAT=%U && { time { ngspice -b {}.sp > {}.log 2> {}.err || touch {}.failed; }; } 2> {}.cpu'
# CPU seconds of each sub-deck (user time), for the CI budget (the architecture, section 5)
for f in "$SIGNOFF_DIR"/*.cpu; do
    [ -e "$f" ] && echo "divider bench: $(basename "$f" .cpu) took $(cat "$f") s of CPU" >&2
done
fail=0
for f in "$SIGNOFF_DIR"/*.failed; do
    [ -e "$f" ] || continue
    echo "divider bench: simulation $(basename "$f" .failed) failed; see its .log" >&2
    fail=1
done
$py $here/divbench.py figures || exit 1
exit $fail
