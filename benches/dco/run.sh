#!/bin/bash
# dco bench (command bench): builds sub-decks from the parts in benches/dco/, runs them through
# benches/jobs.py (the first at once, each further one while the machine has an idle core: signoff
# already runs eight bench runs at once on 8 cores, and three processes a corner there only slowed
# the loop bench, the longest run, by oversubscribing the cores: CI of commit 3ed1f00), and prints
# the figures as "name = number".
#   wave 1: start_lo/start_hi (no initial conditions, 90 ns; run again to 270 ns when the first run
#           shows fewer than 16 periods in order after the start), range0..3 (16 bands x fine
#           0/2048/4095), dac (benches/dco/dac.sp: the DAC's code step, r_out, ready time, fast step)
#   wave 2: push400/500/600 at slow, push600 elsewhere (static +-1% VDD, whole DCO on transistors, rail started at its
#           running mean, two windows that must agree; the nominal 600 MHz deck also steps the
#           fine code for the running-ring step response) and tone400/500/600 (.ac of bias_gen +
#           dco_dac: the 1 MHz supply tone), at the codes nearest 400, 500 and 600 MHz of wave 1;
#           dnl (benches/dco/dnl.sp: the DAC's DNL at every binary carry and segment boundary, one DC
#           sweep on a rail held at the running rail of the 600 MHz code); drift (benches/dco/drift.sp:
#           the 600 MHz code on a steady supply, two reads of the ring's frequency 1 us apart)
# A sub-deck part is a deck body: run.sh puts a title, .include of $SIGNOFF_HEADER,
# $SIGNOFF_NETLIST and spice/dco.sp, and a .param line before it, and .end after it.
# Exits non-zero when any simulation fails or any needed measure is missing.
set -u
here=benches/dco
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
py=${PYTHON:-python3}
fail=0

runall() {   # run the decks named on stdin (benches/jobs.py); a failed run leaves NAME.failed
    # and sets fail (runall runs in this shell, fed by a here-string: in a pipe it ran in a
    # subshell, so a failed deck of wave 1 went on to wave1b, which stopped on its missing data
    # file, at ss / 1.14 V / -40 C, build/run/cross/ss_cold of commit 8b2feea)
    # ngspice's standard output (the decks' echo lines, which dcobench.py reads) goes to NAME.log
    # and its error stream (notes, warnings, errors) to NAME.err: in one file, a note cut into an
    # echo line at the output buffer's edge ("M y0i = -5.95738E-09Note: Starting dynamic gmin
    # stepping", "M idc Note: ..."), and the bench lost that measure. benches/dco/rundeck.py runs
    # each deck so, and stops a run whose operating point falls to source stepping and runs
    # NAME.kick.sp in its place where the bench wrote one
    $py benches/jobs.py 'rm -f "$SIGNOFF_DIR"/{}.failed &&
        { python3 benches/dco/rundeck.py {} || touch "$SIGNOFF_DIR"/{}.failed; }'
    for f in "$SIGNOFF_DIR"/*.failed; do
        [ -e "$f" ] || continue
        echo "dco bench: simulation $(basename "$f" .failed) failed; see its .log and .err" >&2
        fail=1
    done
}

decks=$($py $here/dcobench.py wave1) || exit 1
runall <<< "$decks"
[ $fail = 0 ] || exit 1
decks=$($py $here/dcobench.py wave1b) || exit 1
runall <<< "$decks"
[ $fail = 0 ] || exit 1
decks=$($py $here/dcobench.py wave2) || exit 1
runall <<< "$decks"
[ $fail = 0 ] || exit 1
$py $here/dcobench.py figures || exit 1
if [ ! -e $here/dac.sp ]; then
    echo "dco bench: benches/dco/dac.sp is missing" >&2
    exit 1
fi
