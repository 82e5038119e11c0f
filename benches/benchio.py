"""Printing and CPU accounting shared by the command benches (benches/model, benches/logic).

A bench sets NAME (its prefix on stderr) and uses:
  log(msg)     a progress line on stderr, "NAME: msg"
  say(msg)     a text line on stdout; never "name = number", which signoff reads as a figure
  die(msg)     log it and exit 1 (no result)
  child_cpu()  CPU seconds used so far by the bench's finished child processes
"""
import resource
import sys

NAME = "bench"


def log(msg):
    print(NAME + ": " + msg, file=sys.stderr, flush=True)


def say(msg):
    assert " = " not in msg
    print(msg, flush=True)


def die(msg):
    log(msg)
    sys.exit(1)


def child_cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime
