"""Tuner flow"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "tuner"
PLATFORM = "ihp-sg13g2"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DRC_SCRIPT = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"


class FlowError(RuntimeError):
    pass


def say(text):
    print(f"flow: {text}", file=sys.stderr, flush=True)


# Report parsers

def parse_slacks(text):
    """Worst setup and hold slack in ns from the timing script's log."""
    found = {}
    for kind in ("setup", "hold"):
        lines = re.findall(rf"^worst {kind} slack: (\S+)$", text, re.MULTILINE)
        if len(lines) != 1:
            raise FlowError(f"the timing log has {len(lines)} worst {kind} slack lines, not one")
        try:
            value = float(lines[0])
        except ValueError:
            raise FlowError(f"the worst {kind} slack '{lines[0]}' is not a number") from None
        # OpenSTA gives a huge slack where no path is constrained
        if not math.isfinite(value) or abs(value) > 1e3:
            raise FlowError(f"the worst {kind} slack {lines[0]} means that no path was timed")
        found[kind] = value
    return found["setup"], found["hold"]


def parse_route_report(text):
    """Number of markers in the detailed router's DRC report; an empty report has none."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not (line[0].isspace() and re.match(r"\s+(srcs|bbox|comment)\b", line)):
            raise FlowError(f"unexpected line in the router's DRC report: {line.strip()}")
    return count


def parse_route_log(text):
    """Violations that the detailed router counted after its last iteration."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts or not re.search(r"^Took \d+ seconds: detailed_route", text, re.MULTILINE):
        raise FlowError("the route log has no finished detailed_route")
    return int(counts[-1])


def parse_drc_database(path):
    """Number of markers in a KLayout report database."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"can't read the DRC database {path}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None or root.find("categories") is None:
        raise FlowError(f"{path} is not a KLayout report database")
    return len(items.findall("item"))


def parse_metrics(text):
    """Standard cells (fill and decaps aside), their area and the die area from the final report's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the final metrics are not JSON: {error}") from None
    keys = ("finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell",
            "finish__design__die__area")
    missing = [key for key in keys if not isinstance(metrics.get(key), (int, float))]
    if missing:
        raise FlowError(f"the final metrics lack {', '.join(missing)}")
    cells, area, die = (metrics[key] for key in keys)
    if cells <= 0 or area <= 0 or die < area:
        raise FlowError(f"the final metrics give {cells} cells of {area} um2 on a die of {die} um2")
    return int(cells), float(area), float(die)


# Steps

def run(command, log, **options):
    say(f"running {' '.join(str(part) for part in command[:3])} ..., log in {log}")
    start = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run([str(part) for part in command], stdout=output, stderr=subprocess.STDOUT, **options)
    say(f"done in {time.monotonic() - start:.0f} s with exit code {result.returncode}")
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def run_flow(work, cores):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", f"NUM_CORES={cores}",
         "finish"], work / "flow.log")


def time_corner(work, results, corner):
    library = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / PLATFORM / "lib" / CORNERS[corner]
    environment = dict(os.environ, TUNER_LIBERTY=str(library), TUNER_NETLIST=str(results / "6_final.v"),
                       TUNER_SPEF=str(results / "6_final.spef"), TUNER_SDC=str(FLOW / "constraint.sdc"))
    log = work / f"sta_{corner}.log"
    run(["sta", "-no_init", "-no_splash", "-exit", FLOW / "sta.tcl"], log, env=environment, cwd=work)
    return parse_slacks(log.read_text())


def check_drc(work, gds):
    folder = work / "drc"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir()
    script = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / DRC_SCRIPT
    python = os.environ.get("PYTHON_EXE", sys.executable)
    # Run the main rules on one thread. The density rules wait for metal fill, which the block does not have yet,
    # and the extra rules would add about four CPU minutes.
    command = [python, script, f"--path={gds}", f"--run_dir={folder}", f"--topcell={DESIGN}", "--mp=1",
               "--density_thr=1", "--no_density", "--disable_extra_rules"]
    say(f"running the kit's DRC deck on {gds.name}, log in {folder / 'drc.log'}")
    start = time.monotonic()
    with open(folder / "drc.log", "w") as output:
        result = subprocess.run([str(part) for part in command], stdout=output, stderr=subprocess.STDOUT, cwd=folder)
    say(f"done in {time.monotonic() - start:.0f} s with exit code {result.returncode}")
    # Judge the database, because the kit's runner exits 1 both for markers and for its own failures
    databases = sorted(folder.glob("*.lyrdb"))
    if result.returncode not in (0, 1) or len(databases) != 1:
        raise FlowError(f"the DRC run exited with {result.returncode} and left {len(databases)} report databases")
    count = parse_drc_database(databases[0])
    if (count == 0) != (result.returncode == 0):
        raise FlowError(f"the DRC run exited with {result.returncode} but its database holds {count} markers")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cores", type=int, default=int(os.environ.get("NUM_CORES", "1")))
    parser.add_argument("--work", type=Path, help="work folder (default: $SIGNOFF_DIR, else build/flow/run)")
    parser.add_argument("--skip-flow", action="store_true", help="judge the results of an earlier run")
    options = parser.parse_args(argv)

    work = options.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow" / "run")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    figures = {}
    failures = []

    def step(name, action):
        try:
            return action()
        except (FlowError, OSError) as error:
            failures.append(f"{name}: {error}")
            say(f"{name} failed: {error}")
            return None

    # Run the stock flow from RTL to GDS
    if not options.skip_flow:
        try:
            run_flow(work, options.cores)
        except (FlowError, OSError) as error:
            print(f"flow failed: {error}", file=sys.stderr)
            return 1

    # Time the routed design at each corner alone
    for corner in CORNERS:
        slacks = step(f"timing at {corner}", lambda: time_corner(work, results, corner))
        if slacks:
            figures[f"setup_slack_{corner}_ns"], figures[f"hold_slack_{corner}_ns"] = slacks
            say(f"{corner}: setup slack {slacks[0]:.3f} ns, hold slack {slacks[1]:.3f} ns")

    # Count the router's markers
    def routing():
        reported = parse_route_report((reports / "5_route_drc.rpt").read_text())
        logged = parse_route_log((logs / "5_2_route.log").read_text())
        if reported != logged:
            raise FlowError(f"the route report holds {reported} markers but the router counted {logged}")
        return reported

    count = step("routing", routing)
    if count is not None:
        figures["route_violations"] = count

    # Run the kit's DRC deck on the final GDS
    count = step("drc", lambda: check_drc(work, results / "6_final.gds"))
    if count is not None:
        figures["drc_violations"] = count

    # Count the cells
    metrics = step("metrics", lambda: parse_metrics((logs / "6_report.json").read_text()))
    if metrics:
        figures["cells"], figures["area_um2"], figures["die_area_um2"] = metrics

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if failures:
        print(f"flow failed: {'; '.join(failures)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
