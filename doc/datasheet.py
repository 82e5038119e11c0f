#!/usr/bin/env python3
"""Writes the datasheet's table of rows by corner from one signoff run.

    python3 doc/datasheet.py VALUES_CSV "RUN LABEL" [doc/datasheet.md]

VALUES_CSV is the spec/values.csv that `signoff run signoff/mudlark.toml` leaves in
build/signoff/mudlark/spec/ (and `signoff/dco_core.toml` in build/signoff/dco_core/spec/ for
core_overlap: give a second file after a comma). The limits are read from the locked limits
files, the open rows from signoff/pending. The table replaces the text between the markers
"<!-- rows: begin -->" and "<!-- rows: end -->" in the datasheet; the rest of the datasheet is
written by hand. The run label names the run (commit, folder) and is printed above the table.
"""
import csv
import os
import re
import sys
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
LIMITS = ["signoff/mudlark.limits.toml", "signoff/dco_core.limits.toml"]
CORNERS = ["tt", "slow", "fast"]
BEGIN, END = "<!-- rows: begin -->", "<!-- rows: end -->"


def limits():
    rows = []
    for path in LIMITS:
        with open(os.path.join(ROOT, path), "rb") as f:
            rows += tomllib.load(f).get("spec", [])
    return rows


def pending_rows():
    keys = set()
    with open(os.path.join(ROOT, "signoff/pending")) as f:
        for line in f:
            m = re.match(r"^([\w*-]+):spec:(\w+)\s", line)
            if m:
                keys.add(m.group(2))
    return keys


def read_values(paths):
    by_row = {}
    for path in paths:
        with open(path) as f:
            for r in csv.DictReader(f):
                by_row.setdefault(r["row"], []).append(r)
    return by_row


def number(text):
    try:
        return float(text)
    except (TypeError, ValueError):
        return None


def fmt(x):
    if x is None:
        return "not measured"
    return f"{x:.4g}" if abs(x) < 1e4 else f"{x:.0f}"


def holds(spec, x):
    if x is None:
        return False
    if "max" in spec and x > spec["max"]:
        return False
    if "min" in spec and x < spec["min"]:
        return False
    return True


def limit_text(spec):
    unit = spec.get("unit", "")
    parts = []
    if "min" in spec:
        parts.append(f"≥ {spec['min']}")
    if "max" in spec:
        parts.append(f"≤ {spec['max']}")
    return " ".join(parts) + (f" {unit}" if unit else "")


def table(by_row, label):
    open_rows = pending_rows()
    out = [f"Rows by corner from {label} (table written by `doc/datasheet.py` from that run's",
           "values.csv; tt: 1.2 V, 25 °C; slow: ss, 1.14 V, 125 °C; fast: ff, 1.26 V, −40 °C;",
           "a sampled row gives the least and greatest over its samples at tt).", "",
           "| row | limit | tt | slow | fast | status |", "|---|---|---|---|---|---|"]
    for spec in limits():
        name = spec["name"]
        recs = by_row.get(name, [])
        cells, values = {}, []
        samples = [number(r["value"]) for r in recs if "sample" in r["where"]]
        for c in CORNERS:
            xs = [number(r["value"]) for r in recs if r["where"] == c]
            if xs:
                cells[c] = fmt(xs[0])
                values.append(xs[0])
        if samples:
            got = [x for x in samples if x is not None]
            span = f"{fmt(min(got))} to {fmt(max(got))}" if got else "not measured"
            cells["tt"] = f"{span} ({len(got)} of {len(samples)} samples)"
            values = samples
        wanted = ["tt"] if "samples" in spec else spec.get("corners", CORNERS)
        for c in CORNERS:
            if c not in cells:
                cells[c] = "not measured" if c in wanted else "—"
        measured = [x for x in values if x is not None]
        if not values or len(measured) < len(values):
            status = "not measured"
        elif all(holds(spec, x) for x in values):
            status = "met"
        else:
            status = "missed"
        if spec.get("stretch"):
            status += " (stretch)"
        if name in open_rows:
            status += ", pending"
        about = spec.get("about", "").replace("|", "\\|")
        out.append(f"| {name}: {about} | {limit_text(spec)} | {cells['tt']} | "
                   f"{cells['slow']} | {cells['fast']} | {status} |")
    return "\n".join(out)


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    paths = sys.argv[1].split(",")
    for p in paths:
        if not os.path.isfile(p):
            sys.exit(f"datasheet.py: no values file {p}")
    target = sys.argv[3] if len(sys.argv) > 3 else os.path.join(ROOT, "doc/datasheet.md")
    text = open(target).read()
    if BEGIN not in text or END not in text:
        sys.exit(f"datasheet.py: the markers are not in {target}")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    body = table(read_values(paths), sys.argv[2])
    with open(target, "w") as f:
        f.write(head + BEGIN + "\n" + body + "\n" + END + tail)


if __name__ == "__main__":
    main()
