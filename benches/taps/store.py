"""The taps store: one mismatch sample's taps measurement, run once and read by both benches that
need it (the taps bench for its rows, the spur bench for the tap errors it puts into the model;
the specification's row spur: "tap errors measured on the same sample").

Key. A sample's measurement is fixed by what makes it, so the store is keyed by the content of
those files, never by the commit: sha256 over
  - $SIGNOFF_HEADER (the corner's model sections, `.option seed=N`, temperature, supply) and
    $SIGNOFF_NETLIST (the cells, the extracted dco_core among them), each less its whole-line
    comments ('*' first: signoff heads the netlist with the name of the bench it was written
    for, "* The cells of bench taps", which changes no simulation), and every file either of
    them reads by `.lib` or `.include` (the kit's model files, whole);
  - the bench's own code and decks: benches/taps/taps.py, spice/dco.sp,
    spice/divider.sp, spice/mudlark_analog.sp, and the modules taps.py imports for its figures
    (benches/benchio.py, benches/loop/loop.py, benches/dco/dcobench.py);
  - the environment taps.py reads: SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_SEED,
    TAPS_DNL; and what sets up ngspice outside the deck: the SPICE_* variables and
    $HOME/.spiceinit (where the kit's OSDI models are loaded by hand; a run without them fails,
    and that failure must not stand for a run that has them).
A change to any of them is another key, so a stored result is never read for a sample it does
not belong to. This file is not in the key: it runs `taps.py measure` and changes nothing in it.

Layout, under build/taps_store/ (TAPS_STORE in the environment moves it):
  KEY.lock          the exclusive lock (fcntl.flock) of the key
  KEY/              the measurement's folder: taps.sp, taps.log, the raw files, state.json,
                    measure.out and measure.err (its output and error streams)
  KEY/result.json   written last, atomically: the return code, the output and error streams,
                    status "ok" or "failed" and the reason of a failure

Protocol (get): take the key's lock, exclusive, waiting while another process holds it; with
the lock held, read KEY/result.json; when there is none, run the measurement here
(`taps.py measure` with SIGNOFF_DIR = KEY/) and store its result, failed or not; release the
lock. Only a process that runs the measurement holds the lock while it runs (with the
measurement's own process, which inherits it), and it takes no other lock, so no two processes
wait on each other. A process that dies holding the lock loses it once its measurement has ended
too (the kernel releases a flock when its last descriptor closes), leaving no result.json: the
next process runs the measurement again from an emptied folder. A failed measurement is stored as
failed with its reason, so the other bench fails the same way without running it again.

check(result) gives the reason a result can't serve (a failed measurement, a figure missing),
or None.
"""
import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
TAPS_PY = os.path.join(HERE, "taps.py")

CODE = ["benches/taps/taps.py", "spice/dco.sp", "spice/divider.sp",
        "spice/mudlark_analog.sp", "benches/benchio.py", "benches/loop/loop.py",
        "benches/dco/dcobench.py"]
ENV = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_SEED", "TAPS_DNL"]
# the figures every use of a stored result needs (the taps rows' and the spur bench's)
REQUIRED = (["tap_err%d_ps" % k for k in range(8)] + ["f_mhz", "start_ns", "spacing_error_ps"])
# files of the measurement copied into a bench's own run folder (small ones; the raw files stay
# in the store)
COPY = ["taps.sp", "taps.log", "state.json", "measure.err"]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)\s*$")


def store_dir():
    return os.environ.get("TAPS_STORE", os.path.join(ROOT, "build", "taps_store"))


def _included(path):
    """Files a SPICE file reads by .lib or .include (first word after the card)."""
    out = []
    with open(path, errors="replace") as fh:
        for line in fh:
            w = line.split()
            if len(w) >= 2 and w[0].lower() in (".lib", ".include", ".inc"):
                out.append(w[1].strip("'\""))
    return out


def key():
    """The sample's key and the list of what went into it (for the record)."""
    h = hashlib.sha256()
    parts = []

    def add(label, data):
        h.update(label.encode() + b"\0" + hashlib.sha256(data).hexdigest().encode() + b"\n")
        parts.append(label)

    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(var)
        if not path or not os.path.isfile(path):
            raise RuntimeError("%s is not set or not a file" % var)
        text = open(path, "rb").read().splitlines()
        add(var, b"\n".join(ln for ln in text if ln.strip() and not ln.lstrip().startswith(b"*")))
        for inc in _included(path):
            if not os.path.isfile(inc):
                raise RuntimeError("%s reads %s, which is not a file" % (path, inc))
            add("%s:%s" % (var, inc), open(inc, "rb").read())
    for rel in CODE:
        add(rel, open(os.path.join(ROOT, rel), "rb").read())
    for var in ENV + sorted(v for v in os.environ if v.startswith("SPICE_")):
        add("env:" + var, os.environ.get(var, "<unset>").encode())
    init = os.path.join(os.path.expanduser("~"), ".spiceinit")
    add("~/.spiceinit", open(init, "rb").read() if os.path.isfile(init) else b"<none>")
    return h.hexdigest(), parts


def figures(text):
    vals = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            try:
                vals[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return vals


def check(result):
    """None when the result serves; else why not."""
    if result.get("status") != "ok":
        return "the taps measurement of this sample failed: %s" % result.get("reason", "no reason stored")
    vals = figures(result.get("stdout", ""))
    missing = [k for k in REQUIRED if k not in vals]
    if missing:
        return "the stored taps measurement lacks %s" % ", ".join(missing)
    return None


def _read(path):
    if not os.path.exists(path):
        return None
    with open(path) as fh:
        return json.load(fh)


def _measure(kdir, who, parts, lock_fd):
    """Run taps.py measure in kdir (lock held by the caller) and store its result. The
    measurement inherits the lock's descriptor, so the lock stays held while it runs even where
    the caller is killed alone (a waiter then finds no result and runs it again, never beside a
    measurement that still writes into the folder)."""
    shutil.rmtree(kdir, ignore_errors=True)
    os.makedirs(kdir)
    env = dict(os.environ, SIGNOFF_DIR=kdir)
    out_p, err_p = os.path.join(kdir, "measure.out"), os.path.join(kdir, "measure.err")
    t0 = time.time()
    with open(out_p, "w") as fo, open(err_p, "w") as fe:
        p = subprocess.run([sys.executable, TAPS_PY, "measure"], cwd=ROOT, env=env, stdout=fo, stderr=fe,
                           pass_fds=(lock_fd,))
    wall = time.time() - t0
    out, err = open(out_p, errors="replace").read(), open(err_p, errors="replace").read()
    res = {"key": os.path.basename(kdir), "made_by": who, "returncode": p.returncode,
           "wall_s": round(wall, 1), "seed": os.environ.get("SIGNOFF_SEED", ""),
           "corner": os.environ.get("SIGNOFF_CORNER", ""), "key_parts": parts,
           "stdout": out, "stderr": err}
    if p.returncode == 0:
        res["status"] = "ok"
    else:
        res["status"] = "failed"
        lines = [ln for ln in err.splitlines() if ln.strip()]
        why = lines[-1] if lines else "no message"
        if p.returncode < 0:
            why = "killed by signal %d (%s)" % (-p.returncode, why)
        else:
            why = "exit %d: %s" % (p.returncode, why)
        res["reason"] = why
    tmp = os.path.join(kdir, "result.json.tmp")
    with open(tmp, "w") as fh:
        json.dump(res, fh, indent=1)
    os.replace(tmp, os.path.join(kdir, "result.json"))
    return res


def get(who, log):
    """The sample's result: (result, how) with how 'measured here' or 'read from the store'.
    log(msg) gets the progress lines (the lock, the wait)."""
    k, parts = key()
    base = store_dir()
    os.makedirs(base, exist_ok=True)
    kdir = os.path.join(base, k)
    with open(os.path.join(base, k + ".lock"), "a") as lk:
        t0 = time.time()
        try:
            fcntl.flock(lk, fcntl.LOCK_EX | fcntl.LOCK_NB)
            log("store %s: lock taken at once" % k[:16])
        except BlockingIOError:
            log("store %s: another process holds the lock (measuring); waiting" % k[:16])
            fcntl.flock(lk, fcntl.LOCK_EX)
            log("store %s: lock taken after %.0f s" % (k[:16], time.time() - t0))
        res = _read(os.path.join(kdir, "result.json"))
        if res is not None:
            how = "read from the store (made by the %s, %s)" % (res.get("made_by", "?"), res.get("status"))
        else:
            if os.path.isdir(kdir):
                log("store %s: a folder with no result (a measurement that did not end): run again" % k[:16])
            log("store %s: measuring here" % k[:16])
            res = _measure(kdir, who, parts, lk.fileno())
            how = "measured here (%s, %.0f s)" % (res["status"], res["wall_s"])
        fcntl.flock(lk, fcntl.LOCK_UN)
    return res, how, kdir


def copy_into(kdir, run_dir):
    """The measurement's small files into a bench's run folder, and where the rest lies."""
    for name in COPY:
        src = os.path.join(kdir, name)
        if os.path.exists(src):
            shutil.copy(src, os.path.join(run_dir, "taps_" + name if not name.startswith("taps") else name))
    with open(os.path.join(run_dir, "taps_store.txt"), "w") as fh:
        fh.write("taps measurement of this sample: %s (raw files there)\n" % kdir)
