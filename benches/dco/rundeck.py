#!/usr/bin/env python3
"""Runs one dco bench sub-deck in $SIGNOFF_DIR (called by benches/dco/run.sh, one a deck):

    rundeck.py NAME

ngspice -b NAME.sp, its standard output (the deck's echo lines) into NAME.log and its error
stream into NAME.err.  An operating point that fails both gmin steppings goes on to source
stepping and then to a transient operating point, which on the running ring takes tens of
minutes (push500_p at tt on the extracted core: 12 CPU-minutes and not done).  Where NAME.kick.sp
exists (the pushing decks: the same deck with the current kick in place of the taps' initial
condition; the operating point keeps the ring at its balance point, which converges, and a 40 ps
current pulse out of p0 starts it, as in the loop bench), the run is stopped once the error
stream shows source stepping, NAME.kick.sp runs in its place into the same NAME.log and NAME.err,
and NAME.retry says so.  Other decks run to their end as before.  Exits non-zero when the run (or
its retry) fails.
"""
import os
import subprocess
import sys
import time

OP_FAILING = ("Starting source stepping", "Transient op started")


def run(deck, name, watch):
    """watch: stop the run once its operating point falls to source stepping."""
    with open(name + ".log", "w") as out, open(name + ".err", "w") as err:
        p = subprocess.Popen(["ngspice", "-b", deck], stdout=out, stderr=err)
        while p.poll() is None:
            time.sleep(0.5)
            if not watch:
                continue
            text = open(name + ".err", errors="replace").read()
            if any(s in text for s in OP_FAILING):
                p.kill()
                p.wait()
                return "op"
    return "ok" if p.returncode == 0 else "failed"


def main():
    name = sys.argv[1]
    os.chdir(os.environ["SIGNOFF_DIR"])
    for stale in (name + ".retry",):
        if os.path.exists(stale):
            os.remove(stale)
    kick = os.path.exists(name + ".kick.sp")
    res = run(name + ".sp", name, watch=kick)
    if res == "op":
        with open(name + ".retry", "w") as fh:
            fh.write("the operating point with the taps' initial condition failed (source stepping"
                     " reached); run again with the current kick (%s.kick.sp)\n" % name)
        res = run(name + ".kick.sp", name, watch=True)
    if res != "ok":
        print("dco bench: %s: %s" % (name, "the operating point failed" if res == "op"
                                     else "ngspice failed"), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
