#!/usr/bin/env python3
"""A test of the taps store's protocol (benches/taps/store.py) on a stand-in measurement: no
ngspice, a few seconds. Each client is its own process, as signoff runs the two benches' samples.

The stand-in (written into the test's folder) sleeps, counts its runs in a file, and prints the
taps figures, fails, or leaves a figure out, as its mode says. The clients call store.get() with
store.TAPS_PY pointed at the stand-in (set in the client process, nothing in store.py changes),
each on its own header, netlist and store folder under build/run/store_test/CASE.

Cases (each must end as said, else the test exits 1):
  before   the spur client starts, the taps client 1 s later while it measures: one run, both
           read the same result ("measured here" / "read from the store")
  after    a third client once both ended: no run, the stored result
  failed   the stand-in exits 1: both clients get status failed with its reason, one run
  missing  the stand-in leaves tap_err3_ps out: check() names it for both, one run
  killed   the first client is killed (SIGKILL, its process group) while it measures; the second,
           waiting on the lock, gets it, runs the measurement again (two runs) and reads ok
  keys     a changed header comment keeps the key; a changed seed line changes it

  python3 benches/taps/store_test.py
"""
import json
import os
import shutil
import signal
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
BASE = os.path.join(ROOT, "build", "run", "store_test")

FAKE = r'''
import os, sys, time
d = os.environ["SIGNOFF_DIR"]
cnt = os.environ["FAKE_COUNT"]
with open(cnt, "a") as fh:
    fh.write("run\n")
time.sleep(float(os.environ.get("FAKE_SLEEP", "3")))
mode = os.environ.get("FAKE_MODE", "ok")
if mode == "failed":
    print("taps bench: the run stopped at 558.127 ns: a failed time step", file=sys.stderr)
    sys.exit(1)
for k in range(8):
    if mode == "missing" and k == 3:
        continue
    print("tap_err%d_ps = %.3f" % (k, 0.5 * k))
print("f_mhz = 600.1")
print("start_ns = 14")
print("spacing_error_ps = 3.5")
open(os.path.join(d, "taps.log"), "w").write("stand-in\n")
'''

CLIENT = r'''
import json, os, sys
sys.path.insert(0, %r)
import store
store.TAPS_PY = os.environ["FAKE_PY"]
res, how, kdir = store.get(sys.argv[1], lambda m: print("log: " + m, file=sys.stderr, flush=True))
print(json.dumps({"how": how, "status": res["status"], "reason": res.get("reason"),
                  "check": store.check(res), "key": os.path.basename(kdir)}))
''' % HERE


def setup(case, mode="ok", sleep=3.0):
    d = os.path.join(BASE, case)
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    for name, text in (("header.spice", "* tt sample 7\n.option seed=7\n.temp 25\n"),
                       ("cells.spice", "* The cells of bench taps\n.subckt x a b\nr1 a b 1k\n.ends\n")):
        with open(os.path.join(d, name), "w") as fh:
            fh.write(text)
    with open(os.path.join(d, "fake.py"), "w") as fh:
        fh.write(FAKE)
    with open(os.path.join(d, "client.py"), "w") as fh:
        fh.write(CLIENT)
    env = dict(os.environ, SIGNOFF_HEADER=os.path.join(d, "header.spice"),
               SIGNOFF_NETLIST=os.path.join(d, "cells.spice"), SIGNOFF_SEED="7", SIGNOFF_CORNER="tt",
               TAPS_STORE=os.path.join(d, "store"), FAKE_PY=os.path.join(d, "fake.py"),
               FAKE_COUNT=os.path.join(d, "count.txt"), FAKE_MODE=mode, FAKE_SLEEP=str(sleep))
    return d, env


def start(d, env, who):
    return subprocess.Popen([sys.executable, os.path.join(d, "client.py"), who], env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True)


def finish(p):
    out, err = p.communicate(timeout=120)
    sys.stderr.write(err)
    return json.loads(out.strip().splitlines()[-1]) if p.returncode == 0 else {"exit": p.returncode}


def runs(d):
    p = os.path.join(d, "count.txt")
    return len(open(p).read().split()) if os.path.exists(p) else 0


FAILS = []


def expect(case, cond, what):
    print("%-8s %s: %s" % (case, "ok  " if cond else "FAIL", what))
    if not cond:
        FAILS.append(case + ": " + what)


def main():
    # before, then after
    d, env = setup("order")
    a = start(d, env, "spur bench")
    time.sleep(1.0)
    b = start(d, env, "taps bench")
    ra, rb = finish(a), finish(b)
    expect("before", ra.get("how", "").startswith("measured here") and rb.get("how", "").startswith("read from"),
           "spur measured, taps read (%s / %s)" % (ra.get("how"), rb.get("how")))
    expect("before", ra.get("status") == rb.get("status") == "ok" and ra.get("check") is None
           and rb.get("check") is None and runs(d) == 1, "both ok, one run (%d)" % runs(d))
    rc = finish(start(d, env, "spur bench"))
    expect("after", rc.get("how", "").startswith("read from") and rc.get("status") == "ok" and runs(d) == 1,
           "read from the store, no new run (%s)" % rc.get("how"))
    # a failed measurement
    d, env = setup("failed", mode="failed")
    a = start(d, env, "taps bench")
    time.sleep(1.0)
    b = start(d, env, "spur bench")
    ra, rb = finish(a), finish(b)
    expect("failed", ra.get("status") == rb.get("status") == "failed" and runs(d) == 1
           and "failed time step" in (rb.get("reason") or "") and rb.get("check"),
           "both failed with the reason, one run (%s)" % rb.get("reason"))
    # a figure missing
    d, env = setup("missing", mode="missing")
    a = start(d, env, "taps bench")
    time.sleep(1.0)
    b = start(d, env, "spur bench")
    ra, rb = finish(a), finish(b)
    expect("missing", "tap_err3_ps" in (ra.get("check") or "") and "tap_err3_ps" in (rb.get("check") or "")
           and runs(d) == 1, "both refuse it (%s)" % rb.get("check"))
    # the holder killed while it measures
    d, env = setup("killed", sleep=4.0)
    a = start(d, env, "taps bench")
    time.sleep(1.5)
    b = start(d, env, "spur bench")
    time.sleep(1.0)
    os.killpg(a.pid, signal.SIGKILL)
    a.communicate()
    rb = finish(b)
    expect("killed", rb.get("how", "").startswith("measured here") and rb.get("status") == "ok" and runs(d) == 2,
           "the waiter ran it again and read ok (%s, %d runs)" % (rb.get("how"), runs(d)))
    # keys
    sys.path.insert(0, HERE)
    import store
    d, env = setup("keys")
    old = dict(os.environ)
    os.environ.update(env)
    k1 = store.key()[0]
    with open(env["SIGNOFF_NETLIST"], "w") as fh:
        fh.write("* The cells of bench spur\n.subckt x a b\nr1 a b 1k\n.ends\n")
    k2 = store.key()[0]
    with open(env["SIGNOFF_HEADER"], "w") as fh:
        fh.write("* tt sample 7\n.option seed=8\n.temp 25\n")
    k3 = store.key()[0]
    os.environ.clear()
    os.environ.update(old)
    expect("keys", k1 == k2 and k2 != k3, "comment kept the key, seed changed it")
    print("store test: %d failed" % len(FAILS))
    sys.exit(1 if FAILS else 0)


if __name__ == "__main__":
    main()
