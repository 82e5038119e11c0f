#!/usr/bin/env python3
"""Runs one shell command for each name read from standard input ('{}' in the command stands for
the name), in the order given: the first at once, each further one only while the machine has an
idle core, as make -l does with the load.

signoff already runs eight bench runs at once on eight cores, so a bench that starts several
simulations of its own while the others run only oversubscribes the cores and slows every run,
the longest (the loop bench's corners) with them; after the rows, when the fault runs leave cores
idle, the same bench takes them. A core counts as idle when the kernel's runnable count
(/proc/loadavg, its fourth field, less this runner) at its lowest over one second stays under the
cores this process may use at every check for IDLE_S seconds: a core that frees when one of
signoff's runs ends is taken by signoff's next run within a few seconds (CI of commit 00c911b, where
a one-second look let the divider bench start a second deck a corner there, eleven ngspice
processes on eight cores); at most MAX_JOBS commands at once (all the cores unless set). The
commands run at nice NICE, so that where the cores are still oversubscribed (signoff's own eight runs
beside a second dco_core run, the flow's second thread) the other benches' runs, the loop bench's
corners among them, go first. The commands' own results do not depend on how many run at once or
at what priority: each is a simulation of its own.

Exit status: 0 when every command exited 0, else 1 (the benches also mark a failed run in a file of
their own and check those).
"""
import os
import subprocess
import sys
import time

CORES = len(os.sched_getaffinity(0))
IDLE_S = 15          # seconds a core must stay idle before a further command starts
NICE = 5


def runnable_others():
    """The lowest runnable count over one second, less this process."""
    low = None
    for _ in range(5):
        with open('/proc/loadavg') as f:
            n = int(f.read().split()[3].split('/')[0])
        low = n if low is None else min(low, n)
        time.sleep(0.2)
    return max(low - 1, 0)


def main():
    if len(sys.argv) != 2 or '{}' not in sys.argv[1]:
        sys.exit("usage: jobs.py 'COMMAND with {}' < names")
    template = sys.argv[1]
    names = [ln.strip() for ln in sys.stdin if ln.strip()]
    limit = int(os.environ.get('MAX_JOBS', CORES))
    if limit < 1:
        sys.exit('jobs.py: MAX_JOBS must be 1 or more')
    running, failed = [], 0
    idle_since = None
    while names or running:
        for p in [p for p in running if p.poll() is not None]:
            running.remove(p)
            failed += p.returncode != 0
        start = False
        if names and len(running) < limit:
            if not running:
                start = True
            elif runnable_others() < CORES:
                idle_since = idle_since or time.monotonic()
                start = time.monotonic() - idle_since >= IDLE_S
            else:
                idle_since = None
        if start:
            running.append(subprocess.Popen(['bash', '-c', template.replace('{}', names.pop(0))],
                                            preexec_fn=lambda: os.nice(NICE)))
            idle_since = None
            time.sleep(3)        # let the new simulation show in the runnable count
        else:
            time.sleep(2)
    return 1 if failed else 0


if __name__ == '__main__':
    sys.exit(main())
