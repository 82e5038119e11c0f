#!/usr/bin/env python3
"""The flow bench of mudlark-phase (the architecture, section 6: `flow`, a command bench with no
corners; rows flow_slack, flow_violations and power_logic).

Run by benches/flow/run.sh from the project's root, working in $SIGNOFF_DIR:
 1. the logic's flow (flow/run.sh: the kit's stock OpenROAD flow on mudlark_ctrl, corners slow
    and fast, 5 % derate in flow/constraint.sdc) into $SIGNOFF_DIR/flow;
 2. timing, one corner a session (benches/flow/sta_corner.tcl in OpenSTA): the routed netlist
    6_final.v with the flow's extracted parasitics 6_final.spef, the slow and then the fast
    Liberty; worst setup and hold slack (recovery and removal included), hold violations and
    max slew, capacitance and fanout violations at each;
 3. the routed database (benches/flow/odb_check.tcl in OpenROAD): antenna and unrouted nets,
    cell count, cell and core area; the detailed router's DRC count from its metrics;
 4. switching: the model bench's model around the RTL (benches/model/cases.sv, +case=lock at
    600 MHz: m = 24 integer, the logic bench's parameters tests/cases/logic_params_tt.txt) with
    benches/flow/dump.sv dumping the logic instance once locked (Icarus);
 5. power (benches/flow/power.tcl in OpenSTA): the routed netlist at the typical corner with that
    VCD.
Prints worst_slack_ns (the worst of setup and hold over slow and fast), violations (the sum of
the parts, each printed under its own name; the timing parts summed over both corners),
logic_power_mw, the cell count and areas, and the flow's CPU and wall time.  A step that gives no
figure (a crash, a missing file, a report without its last line) ends the bench non-zero.
"""
import json
import os
import re
import subprocess
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
RUN = os.environ.get("SIGNOFF_DIR", "")
PDK_ROOT = os.environ.get("PDK_ROOT") or sys.exit("flow bench: PDK_ROOT is not set")
LIB = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib")
LIBS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
        "tt": "sg13g2_stdcell_typ_1p20V_25C.lib"}
SV = ["model/mudlark_model_pkg.sv", "model/bias_gen.sv", "model/dco_dac.sv", "model/dco_core.sv",
      "model/tap_buf.sv", "model/phase_sel.sv", "model/pointer.sv", "model/mod_counter.sv",
      "model/cycle_counter.sv", "model/bbpd.sv", "model/out_buf.sv", "model/mudlark_model.sv",
      "rtl/reset_sync.sv", "rtl/cdc_sync.sv", "rtl/fb_monitor.sv", "rtl/mudlark_regs.sv",
      "rtl/freq_calc.sv", "rtl/lock_detect.sv", "rtl/mudlark_seq.sv", "rtl/dlf.sv",
      "rtl/mudlark_ctrl.sv", "benches/model/cases.sv", "benches/flow/dump.sv"]
PARAMS = "tests/cases/logic_params_tt.txt"
SEED = 20261401
CPU = {}

sys.path.insert(0, os.path.join(ROOT, "benches"))
import benchio  # noqa: E402
from benchio import child_cpu, die, log, say  # noqa: E402
benchio.NAME = "flow bench"


def run(name, cmd, out, env=None, cwd=ROOT):
    c0, w0 = child_cpu(), time.time()
    with open(out, "w") as fh:
        p = subprocess.run(cmd, cwd=cwd, stdout=fh, stderr=subprocess.STDOUT, text=True,
                           env=dict(os.environ, **(env or {})))
    cpu, wall = child_cpu() - c0, time.time() - w0
    CPU[name] = (cpu, wall)
    log("%s: %.1f s CPU, %.1f s wall, exit %d" % (name, cpu, wall, p.returncode))
    return p.returncode, open(out, errors="replace").read()


def results(text, name, keys):
    """The 'R key value' lines of a report that ended with 'R done 1'."""
    r = dict(l.split()[1:3] for l in text.splitlines() if l.startswith("R ") and len(l.split()) >= 3)
    if r.get("done") != "1":
        die("%s: no result (the report has no last line; see its log)" % name)
    miss = [k for k in keys if k not in r]
    if miss:
        die("%s: no %s in its report" % (name, ", ".join(miss)))
    return {k: float(r[k]) for k in keys}


def main():
    if not RUN:
        die("SIGNOFF_DIR is not set")
    os.makedirs(RUN, exist_ok=True)
    work = os.path.join(RUN, "flow")
    base = os.path.join(work, "%s", "ihp-sg13g2", "mudlark_ctrl", "base")
    res, logs = base % "results", base % "logs"

    # 1. the flow
    rc, text = run("flow", ["bash", "flow/run.sh", work], os.path.join(RUN, "flow.log"))
    if rc != 0:
        die("the flow stopped (exit %d; see flow.log):\n%s" % (rc, text[-2000:]))
    files = {k: os.path.join(res, "6_final." + k) for k in ("odb", "v", "spef")}
    for k, f in files.items():
        if not os.path.exists(f) or os.path.getsize(f) == 0:
            die("the flow wrote no %s" % f)
    flow_cpu, flow_wall = CPU["flow"]
    say("flow: mudlark_ctrl through the stock flow (flow/run.sh), %.1f CPU-minutes, %.1f minutes of wall"
        % (flow_cpu / 60, flow_wall / 60))

    # the detailed router's DRC count
    mjson = os.path.join(logs, "5_2_route.json")
    try:
        drc = int(json.load(open(mjson))["detailedroute__route__drc_errors"])
    except (OSError, ValueError, KeyError) as e:
        die("no DRC count of the detailed router in %s (%s)" % (mjson, e))

    # 2. timing, one corner a session
    sdc = os.path.join(ROOT, "flow", "constraint.sdc")
    keys = ["setup_ns", "hold_ns", "setup_viol", "hold_viol", "max_slew", "max_cap", "max_fanout",
            "done"]
    t = {}
    for corner in ("slow", "fast"):
        env = dict(FLOW_LIB=os.path.join(LIB, LIBS[corner]), FLOW_NET=files["v"],
                   FLOW_SPEF=files["spef"], FLOW_SDC=sdc)
        rc, text = run("sta " + corner, ["sta", "-no_init", "-no_splash", "-exit",
                                         "benches/flow/sta_corner.tcl"],
                       os.path.join(RUN, "sta_%s.log" % corner), env)
        if rc != 0:
            die("timing at %s: exit %d (see sta_%s.log)" % (corner, rc, corner))
        t[corner] = results(text, "timing at " + corner, keys)
        if re.search(r"^(Error|\[ERROR)", text, re.M):
            die("timing at %s: an error in sta_%s.log" % (corner, corner))

    # 3. the routed database
    rc, text = run("odb check", ["openroad", "-no_init", "-no_splash", "-exit",
                                 "benches/flow/odb_check.tcl"],
                   os.path.join(RUN, "odb_check.log"), dict(FLOW_ODB=files["odb"]))
    if rc != 0:
        die("the routed database's check: exit %d (see odb_check.log)" % rc)
    d = results(text, "the routed database's check",
                ["antenna", "unrouted", "cells", "fillers", "cell_area_um2", "core_area_um2",
                 "die_area_um2", "done"])

    # 4. the locked loop's switching at 600 MHz
    src = os.path.join(ROOT, PARAMS)
    body = [l for l in open(src) if not l.startswith("#")]
    if not body or body[-1].split()[:1] != ["end"]:
        die("%s has no closing 'end' line" % PARAMS)
    open(os.path.join(RUN, "params.txt"), "w").writelines(body)
    vvp = os.path.join(RUN, "dump.vvp")
    rc, text = run("iverilog", ["iverilog", "-g2012", "-o", vvp] + SV,
                   os.path.join(RUN, "iverilog.log"))
    if rc != 0:
        die("the model did not compile (see iverilog.log):\n" + text[-2000:])
    rc, text = run("vvp dump", ["vvp", "-n", vvp, "+params=params.txt", "+case=lock", "+m=24",
                                "+n=0", "+frac=0", "+seed=%d" % SEED, "+vcd=ctrl.vcd"],
                   os.path.join(RUN, "dump.log"), cwd=RUN)
    r = dict(l.split()[1:3] for l in text.splitlines() if l.startswith("R ") and len(l.split()) >= 3)
    if rc != 0 or "vcd_end_us" not in r:
        die("the model's lock run dumped no locked window (exit %d; see dump.log)" % rc)
    if r.get("vcd_lock") != "1":
        die("lock fell inside the dumped window (see dump.log): not the locked loop's activity")
    say("switching: the model's lock run at 600 MHz (m 24, integer), lock rose at %s us, dumped from %s to %s us"
        % (r.get("lock_rise_us"), r["vcd_start_us"], r["vcd_end_us"]))

    # 5. power at the typical corner
    pjson = os.path.join(RUN, "power.json")
    env = dict(FLOW_LIB=os.path.join(LIB, LIBS["tt"]), FLOW_NET=files["v"], FLOW_SPEF=files["spef"],
               FLOW_SDC=sdc, FLOW_VCD=os.path.join(RUN, "ctrl.vcd"), FLOW_POWER_JSON=pjson)
    rc, text = run("sta power", ["sta", "-no_init", "-no_splash", "-exit", "benches/flow/power.tcl"],
                   os.path.join(RUN, "power.log"), env)
    results(text, "power", ["done"])
    if rc != 0:
        die("power: exit %d (see power.log)" % rc)
    try:
        power = json.load(open(pjson))
        total_w = float(power["Total"]["total"])
        clock_w = float(power["Clock"]["total"])
    except (OSError, ValueError, KeyError) as e:
        die("power: no total in %s (%s)" % (pjson, e))
    # pins whose switching the VCD gave (the ports: the flat routed netlist keeps no module
    # scopes to match the RTL's inner signals) and pins whose switching OpenSTA propagated
    vcd_pins = re.search(r"^vcd\s+(\d+)", text, re.M)
    unann = re.search(r"^unannotated\s+(\d+)", text, re.M)
    if not vcd_pins or int(vcd_pins.group(1)) == 0:
        die("power: the VCD annotated no pin (see power.log)")
    say("power: typical corner, %s pins switching from the VCD (every port: clocks, the register port, "
        "early, count), %s propagated by OpenSTA from them; the clock trees' share %.1f %%"
        % (vcd_pins.group(1), unann.group(1) if unann else "an unreported number of", 100 * clock_w / total_w))

    # figures
    viol = {"drc_errors": drc, "unrouted_nets": int(d["unrouted"]), "antenna_nets": int(d["antenna"])}
    for k, name in (("max_slew", "max_slew_violations"), ("max_cap", "max_cap_violations"),
                    ("max_fanout", "max_fanout_violations"), ("hold_viol", "hold_violations")):
        viol[name] = int(sum(t[c][k] for c in t))
    worst = min(min(t[c]["setup_ns"], t[c]["hold_ns"]) for c in t)
    say("timing: the routed netlist with the flow's parasitics, each corner alone, 5 %% derate; "
        "setup endpoints failing: slow %d, fast %d" % (t["slow"]["setup_viol"], t["fast"]["setup_viol"]))
    for c in ("slow", "fast"):
        print("setup_slack_%s_ns = %.4f" % (c, t[c]["setup_ns"]))
        print("hold_slack_%s_ns = %.4f" % (c, t[c]["hold_ns"]))
    print("worst_slack_ns = %.4f" % worst)
    for k, v in viol.items():
        print("%s = %d" % (k, v))
    print("violations = %d" % sum(viol.values()))
    print("logic_power_mw = %.4f" % (total_w * 1e3))
    print("clock_power_mw = %.4f" % (clock_w * 1e3))
    print("cells = %d" % d["cells"])
    print("cell_area_um2 = %.1f" % d["cell_area_um2"])
    print("core_area_um2 = %.1f" % d["core_area_um2"])
    print("die_area_um2 = %.1f" % d["die_area_um2"])
    print("flow_cpu_min = %.2f" % (flow_cpu / 60))
    print("flow_wall_min = %.2f" % (flow_wall / 60))
    log("CPU by run: " + ", ".join("%s %.1f s" % (k, v[0]) for k, v in CPU.items()))


if __name__ == "__main__":
    main()
