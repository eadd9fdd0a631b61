"""Flow bench"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
CONFIG = FLOW / "config.mk"

# Each corner scales the flow's extraction rules by about 11%, up at slow and
# down at fast, as signoff's timing help gives for IHP under corners and parasitics.
RC_FACTORS = {"slow": 1.11, "fast": 0.89}


def fail(message):
    print(f"flow bench: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def flow_settings(names):
    command = ["make", "-s", "--no-print-directory", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", "FLOW_VARIANT=base"]
    done = subprocess.run(command + [f"print-{name}" for name in names], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        fail(f"reading the flow settings failed:\n{done.stderr}")
    settings = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            settings[name] = value.split()
    missing = [name for name in names if not settings.get(name)]
    if missing:
        fail(f"flow settings missing: {', '.join(missing)}")
    return settings


def route_violations(log, report):
    for path in (log, report):
        if not path.is_file():
            fail(f"detailed routing output missing: {path}")

    # compare the router's last count with its final report
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log.read_text())
    if not counts:
        fail(f"no violation count in {log}")
    listed = report.read_text().count("violation type:")
    if int(counts[-1]) != listed:
        fail(f"the router counted {counts[-1]} violations and its report lists {listed}")
    return listed


def run_tool(command, environment, log):
    done = subprocess.run(command, cwd=ROOT, env={**os.environ, **environment}, capture_output=True, text=True)
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        print(output[-3000:], file=sys.stderr)
        fail(f"{command[0]} failed, log in {log}")
    return output


def slack(output, name, log):
    found = re.findall(rf"^{name} = (\S+)$", output, re.MULTILINE)
    if len(found) != 1:
        fail(f"no single {name} in {log}")
    try:
        value = float(found[0])
    except ValueError:
        fail(f"{name} is not a number in {log}: {found[0]}")
    if not math.isfinite(value) or abs(value) > 1e6:
        fail(f"{name} is {found[0]} in {log}: no path was timed")
    return value


def main():
    settings = flow_settings(["DESIGN_NAME", "PLATFORM", "SLOW_LIB_FILES", "FAST_LIB_FILES", "RCX_RULES"])
    design = settings["DESIGN_NAME"][0]
    platform = settings["PLATFORM"][0]
    results = WORK / "results" / platform / design / "base"
    reports = WORK / "reports" / platform / design / "base"
    logs = WORK / "logs" / platform / design / "base"

    # whole flow from an empty folder
    print(f"flow bench: running the stock flow on {design}", flush=True)
    if subprocess.run(["bash", str(FLOW / "run.sh")], cwd=ROOT).returncode != 0:
        fail("the flow failed")
    for name in ("6_final.odb", "6_final.v", "6_final.gds"):
        if not (results / name).is_file():
            fail(f"flow result missing: {results / name}")

    # violations left by detailed routing
    violations = route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")
    print(f"flow bench: {violations} violations after detailed routing", flush=True)

    # extraction and timing at each corner
    worst = {}
    for corner, factor in RC_FACTORS.items():
        liberty = settings[f"{corner.upper()}_LIB_FILES"]
        if len(liberty) != 1:
            fail(f"expected one Liberty file at the {corner} corner, found {len(liberty)}")

        # extract the routed layout
        spef = WORK / f"timing_{corner}.spef"
        print(f"flow bench: extracting at {corner}, RC scaled by {factor}", flush=True)
        run_tool(["openroad", "-no_init", "-exit", str(FLOW / "extract.tcl")],
                 {"ODB": str(results / "6_final.odb"), "RCX_RULES": settings["RCX_RULES"][0],
                  "RC_FACTOR": str(factor), "SPEF": str(spef)},
                 WORK / f"extract_{corner}.log")
        if not spef.is_file():
            fail(f"no parasitics written at {corner}")

        # time setup and hold with the derate
        print(f"flow bench: timing at {corner} with {Path(liberty[0]).name}", flush=True)
        log = WORK / f"timing_{corner}.log"
        output = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")],
                          {"LIBERTY": liberty[0], "NETLIST": str(results / "6_final.v"), "DESIGN": design,
                           "SPEF": str(spef), "SDC": str(FLOW / "constraint.sdc"),
                           "REPORT": str(WORK / f"timing_{corner}.rpt")},
                          log)
        if "Warning" in output:
            print(output, file=sys.stderr)
            fail(f"the constraint check at {corner} is not clean, log in {log}")
        setup = slack(output, "setup_slack_ns", log)
        hold = slack(output, "hold_slack_ns", log)
        print(f"flow bench: {corner} setup slack {setup:.3f} ns, hold slack {hold:.3f} ns", flush=True)
        worst[corner] = min(setup, hold)

    print(f"route_violations = {violations}")
    print(f"worst_slack_slow_ns = {worst['slow']:.4f}")
    print(f"worst_slack_fast_ns = {worst['fast']:.4f}")


if __name__ == "__main__":
    main()
