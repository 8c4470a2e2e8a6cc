#!/usr/bin/env python3
# Band search flow and sign-off figures

import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
TIMING_SCRIPT = ROOT / "flow" / "timing.tcl"
WORK = ROOT / "build" / "flow"

FLOW_LIMIT_S = 30 * 60
TIMING_LIMIT_S = 5 * 60
CORNERS = ("slow", "fast")

# A slack this large means that no path was timed
UNCONSTRAINED_NS = 1e20


class FlowError(Exception):
    pass


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {shown(path)}")
    return path.read_text(errors="replace")


# Read the one line 'NAME VALUE' that timing.tcl prints
def parse_figure(text, name, source="log"):
    values = re.findall(rf"^{re.escape(name)}[ \t]+(.*?)[ \t]*$", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"{source}: expected one '{name}' line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"{source}: unreadable {name} '{values[0]}'") from None
    if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
        raise FlowError(f"{source}: {name} is {values[0]}, so nothing was timed")
    return value


def worst(slacks):
    if not slacks:
        raise FlowError("no slack to judge")
    corner = min(slacks, key=slacks.get)
    return corner, slacks[corner]


def last_count(text, pattern, source):
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        raise FlowError(f"{shown(source)}: no line matches '{pattern}'")
    return int(counts[-1])


# Count the detailed router's violations and check them against its log
def count_route_drc(report_path, log_path):
    report = read_text(report_path)
    log = read_text(log_path)
    count = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if count == 0 and report.strip():
        raise FlowError(f"{shown(report_path)}: no violation record in a report that is not empty")
    logged = last_count(log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log_path)
    if logged != count:
        raise FlowError(f"{shown(report_path)} lists {count} violations, the router's log {logged}")
    return count


# Take the antenna count from the log, as the report's layout changes between releases
def count_antennas(report_path, log_path):
    report = read_text(report_path)
    log = read_text(log_path)
    count = last_count(log, r"\[INFO ANT-0002\] Found (\d+) net violations", log_path)
    if (count == 0) != (not report.strip()):
        raise FlowError(f"{shown(report_path)} does not agree with {count} net violations in the log")
    return count


# Count unplaced, overlapping and illegal cells from check_placement
def count_placement(log_text, report_path, source="log"):
    verdicts = re.findall(r"^placement_check[ \t]+(\S+)[ \t]*$", log_text, re.MULTILINE)
    if verdicts == ["clean"]:
        return 0
    if verdicts != ["failed"]:
        raise FlowError(f"{source}: no placement verdict")
    try:
        categories = json.loads(read_text(report_path))["DPL"]["category"]
        count = sum(len(category["violations"]) for category in categories.values())
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise FlowError(f"{shown(report_path)}: unreadable placement report ({error})") from None
    if count == 0:
        raise FlowError(f"{shown(report_path)}: the placement check failed with no violation listed")
    return count


# Run a command in its own process group, so that a time-out stops all of it
def run_logged(command, log_path, limit_s, env, cwd, echo=None):
    progress(f"running {' '.join(str(part) for part in command)}, log in {shown(log_path)}")
    timed_out = threading.Event()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace",
                                   start_new_session=True)

        def stop():
            timed_out.set()
            try:
                os.killpg(process.pid, signal.SIGTERM)
                process.wait(timeout=10)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass

        timer = threading.Timer(limit_s, stop)
        timer.daemon = True
        timer.start()
        try:
            for line in process.stdout:
                log.write(line)
                if echo:
                    echo(line)
            status = process.wait()
        finally:
            timer.cancel()
    if timed_out.is_set():
        raise FlowError(f"{command[0]} timed out after {limit_s} s")
    if status != 0:
        raise FlowError(f"{command[0]} exited with status {status}, see {shown(log_path)}")


def step_reporter():
    seen = set()

    # Report each step once; ORFS repeats its table of finished steps with every new row
    def report(line):
        match = re.match(r"^(\d_\w+)\s+(\d+)\s+\d+\s+\S+\s*$", line)
        if match and match.group(1) not in seen:
            seen.add(match.group(1))
            progress(f"step {match.group(1)} took {match.group(2)} s")

    return report


def flow_environment(rtl):
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEFILES")}
    env["BAND_SEARCH_RTL"] = str(rtl)
    return env


# Ask the flow for its own variables, so that paths and Liberty are set once in config.mk
def flow_variables(env, names):
    command = ["make", "-s", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}"] + [f"print-{name}" for name in names]
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise FlowError(f"the flow's variables could not be read: {result.stderr.strip()[-500:]}")
    values = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(": ")
        if key in names:
            values[key] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow does not set {name}")
    return values


def time_corner(corner, liberty, paths, env):
    folder = WORK / "timing"
    log_path = folder / f"{corner}.log"
    placement_path = folder / f"{corner}_placement.json"
    corner_env = dict(env)
    corner_env.update({
        "BAND_SEARCH_LIBERTY": liberty,
        "BAND_SEARCH_ODB": str(paths["results"] / "6_final.odb"),
        "BAND_SEARCH_SPEF": str(paths["results"] / "6_final.spef"),
        "BAND_SEARCH_SDC": paths["sdc"],
        "BAND_SEARCH_PLACEMENT_REPORT": str(placement_path),
    })
    for name in ("BAND_SEARCH_LIBERTY", "BAND_SEARCH_ODB", "BAND_SEARCH_SPEF", "BAND_SEARCH_SDC"):
        if not Path(corner_env[name]).is_file():
            raise FlowError(f"missing {corner_env[name]}")
    run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING_SCRIPT)],
               log_path, TIMING_LIMIT_S, corner_env, folder)
    text = read_text(log_path)
    setup = parse_figure(text, "worst_setup_slack", log_path.name)
    hold = parse_figure(text, "worst_hold_slack", log_path.name)
    placement = count_placement(text, placement_path, log_path.name)
    progress(f"{corner}: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns, "
             f"placement violations {placement}")
    return setup, hold, placement


def main():
    start = time.monotonic()
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the PATH")
    rtl = Path(os.environ.get("BAND_SEARCH_RTL", ROOT / "rtl" / "band_search.sv")).resolve()
    if not rtl.is_file():
        raise FlowError(f"no RTL at {rtl}")
    progress(f"RTL {rtl}")
    env = flow_environment(rtl)

    # Read where the flow puts its files
    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SDC_FILE", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    variables = flow_variables(env, names)
    paths = {
        "results": Path(variables["RESULTS_DIR"]),
        "reports": Path(variables["REPORTS_DIR"]),
        "logs": Path(variables["LOG_DIR"]),
        "sdc": variables["SDC_FILE"],
    }
    libraries = {"slow": variables["SLOW_LIB_FILES"], "fast": variables["FAST_LIB_FILES"]}
    for corner, files in libraries.items():
        if len(files.split()) != 1:
            raise FlowError(f"expected one {corner} Liberty file, got '{files}'")

    # Start from an empty work folder so that no report of an earlier run is read
    if WORK.exists():
        shutil.rmtree(WORK)
    (WORK / "timing").mkdir(parents=True)

    # Run the stock flow
    flow_start = time.monotonic()
    run_logged(["make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}"],
               WORK / "flow.log", FLOW_LIMIT_S, env, WORK, echo=step_reporter())
    progress(f"flow finished in {time.monotonic() - flow_start:.0f} s")

    # Count violations
    drc = count_route_drc(paths["reports"] / "5_route_drc.rpt", paths["logs"] / "5_2_route.log")
    antennas = count_antennas(paths["reports"] / "drt_antennas.log", paths["logs"] / "5_2_route.log")
    progress(f"route DRC violations {drc}, antenna violations {antennas}")

    # Time each corner alone
    setups, holds, placements = {}, {}, {}
    for corner in CORNERS:
        setups[corner], holds[corner], placements[corner] = time_corner(
            corner, libraries[corner], paths, env)
    setup_corner, setup = worst(setups)
    hold_corner, hold = worst(holds)
    placement = max(placements.values())
    progress(f"worst setup at {setup_corner}, worst hold at {hold_corner}, "
             f"finished in {time.monotonic() - start:.0f} s")

    print(f"violations = {drc + antennas + placement}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        progress(f"error: {error}")
        sys.exit(1)
