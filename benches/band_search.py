"""Band search logic on carrier tables, in Icarus."""

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import zlib

from aalic import model
from aalic.ngspice import progress
from aalic.figures import report

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = "rtl/band_search.sv"
SEARCH_BENCH = "benches/band_search_tb/tb_band_search.sv"
RESET_BENCH = "benches/band_search_tb/tb_reset.sv"
CASES = ROOT / "tests" / "cases"
TARGET_HZ = 2.44e9
CODES = 16
CHECKS = ("search", "hold", "repeat")
RESET_PHASES = ("reset_without_clocks", "released_without_clocks", "clocks_without_start",
                "reset_with_clocks", "released_with_clocks", "reset_in_search", "released_after_search")

# Guard a hung simulator only. A table's run takes well under a second.
RUN_LIMIT_S = 300


class BenchError(RuntimeError):
    pass


def check_table(values, label):
    """The 16 carrier frequencies of a table as floats, or an error."""
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise BenchError(f"{label}: a frequency is not a number ({error})") from None
    if len(values) != CODES:
        raise BenchError(f"{label}: {len(values)} frequencies, not {CODES}")
    for code, value in enumerate(values):
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"{label}: code {code} has frequency {value}")
    for code in range(1, CODES):
        if values[code] >= values[code - 1]:
            raise BenchError(f"{label}: code {code} at {values[code]:.0f} Hz does not fall below "
                             f"code {code - 1} at {values[code - 1]:.0f} Hz")
    return values


def read_table(path):
    """A table file: one frequency in Hz a line, code 0 first; '#' starts a comment line."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"table {path.name}: {error.strerror}") from None
    values = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        try:
            values.append(float(line))
        except ValueError:
            raise BenchError(f"table {path.name}, line {number}: cannot read '{line}'") from None
    return check_table(values, f"table {path.name}")


def write_table(path, values):
    path.write_text("".join(f"{value:.3f}\n" for value in values))


def nearest(values, target=TARGET_HZ):
    return min(range(len(values)), key=lambda code: abs(values[code] - target))


def case_tables():
    paths = sorted(CASES.glob("search_*.txt"))
    if not paths:
        raise BenchError(f"no search_*.txt cases in {CASES.relative_to(ROOT)}")
    return {"case_" + path.stem.removeprefix("search_"): read_table(path) for path in paths}


def model_tables(path=model.PARAMETERS):
    try:
        found = model.search_tables(path)
    except model.ModelError as error:
        raise BenchError(f"the frequency model: {error}") from None
    tables = {}
    for condition, values in found.items():
        name = "model_" + re.sub(r"[^A-Za-z0-9_.-]", "_", str(condition))
        if name in tables:
            raise BenchError(f"two model conditions are both named {name}")
        tables[name] = check_table(values, f"model table {condition}")
    return tables


def run(command, log, limit_s=RUN_LIMIT_S):
    """Run a tool from the project root, keep its output in log, and return its standard output."""
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=limit_s)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {limit_s} s (log {log})") from None
    except OSError as error:
        raise BenchError(f"{command[0]} did not start: {error}") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-5:])
        raise BenchError(f"{command[0]} exited with {done.returncode} (log {log}):\n{tail}")
    return done.stdout


def compile_benches(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    binaries = {}
    for name, bench in (("search", SEARCH_BENCH), ("reset", RESET_BENCH)):
        binaries[name] = folder / f"tb_{name}.vvp"
        progress(f"search: compiling {bench}")
        run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binaries[name]), RTL, bench],
            folder / f"compile_{name}.log")
    return binaries


def fields(line):
    """Verdict and key=value fields of a testbench line."""
    words = line.split()
    pairs = {}
    for word in words[1:]:
        key, equals, value = word.partition("=")
        if not equals or not key or key in pairs:
            raise BenchError(f"cannot read '{line}'")
        pairs[key] = value
    return words[0], pairs


def number(pairs, key, line, kind=int):
    try:
        return kind(pairs[key])
    except (KeyError, ValueError):
        raise BenchError(f"no {key} in '{line}'") from None


def testbench_lines(text, where):
    """First word and line of every non-empty line, stopping at the simulator's own errors."""
    for line in text.splitlines():
        if not line.strip():
            continue
        first = line.split()[0]
        if first.startswith("ERROR") or first.startswith("FATAL"):
            raise BenchError(f"{where}: {line}")
        yield first, line


def parse_search_log(text, name, values):
    """Failed checks in one table's log; any missing, repeated or unread line is an error."""
    verdicts = {}
    total = None
    for first, line in testbench_lines(text, f"table {name}"):
        if first not in ("PASS", "FAIL", "RESULT"):
            continue
        verdict, pairs = fields(line)
        if pairs.get("table") != name:
            raise BenchError(f"table {name}: a line names another table: '{line}'")
        if verdict == "RESULT":
            if total is not None:
                raise BenchError(f"table {name}: two count lines")
            total = (number(pairs, "checks", line), number(pairs, "failures", line))
            continue
        check = pairs.get("check")
        if check not in CHECKS or check in verdicts:
            raise BenchError(f"table {name}: unexpected line '{line}'")
        verdicts[check] = verdict

        # cross-check the testbench's reading of the table
        if check in ("search", "repeat"):
            expected = number(pairs, "nearest", line)
            if not 0 <= expected < CODES:
                raise BenchError(f"table {name}: nearest code out of range in '{line}'")
            if abs(values[expected] - TARGET_HZ) > abs(values[nearest(values)] - TARGET_HZ):
                raise BenchError(f"table {name}: the testbench takes code {expected} as nearest, "
                                 f"not code {nearest(values)}")
            if abs(number(pairs, "nearest_hz", line, float) - values[expected]) > 1.0:
                raise BenchError(f"table {name}: the testbench read code {expected} as {pairs['nearest_hz']} Hz")

    if total is None:
        raise BenchError(f"table {name}: no count line")
    missing = [check for check in CHECKS if check not in verdicts]
    if missing:
        raise BenchError(f"table {name}: no line for {', '.join(missing)}")
    failures = sum(verdict == "FAIL" for verdict in verdicts.values())
    if total != (len(CHECKS), failures):
        raise BenchError(f"table {name}: the count line says {total[1]} of {total[0]}, "
                         f"the lines {failures} of {len(CHECKS)}")
    return failures


def parse_reset_log(text):
    """Unknown output bits found by the reset test."""
    phases = {}
    total = None
    for first, line in testbench_lines(text, "reset test"):
        if first == "PHASE":
            _, pairs = fields(line)
            phase = pairs.get("name")
            if phase not in RESET_PHASES or phase in phases:
                raise BenchError(f"reset test: unexpected line '{line}'")
            phases[phase] = number(pairs, "unknown_bits", line)
        elif first == "RESULT":
            if total is not None:
                raise BenchError("reset test: two count lines")
            total = number(fields(line)[1], "unknown_outputs", line)
    if total is None:
        raise BenchError("reset test: no count line")
    missing = [phase for phase in RESET_PHASES if phase not in phases]
    if missing:
        raise BenchError(f"reset test: no line for {', '.join(missing)}")
    if total < max(phases.values()) or (total > 0) != any(phases.values()):
        raise BenchError(f"reset test: the count {total} does not match its phases")
    return total


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "search")
    folder.mkdir(parents=True, exist_ok=True)

    # A part that cannot run is kept as an error while the rest still run.
    # Its figure is then never printed, and the bench exits non-zero.
    errors = []

    # gather the cases and the model's tables
    tables = case_tables()
    try:
        tables.update(model_tables())
    except BenchError as error:
        progress(f"search: {error}")
        errors.append(str(error))

    binaries = compile_benches(folder)

    # run the search on every table
    failures = 0
    for name, values in tables.items():
        path = folder / f"{name}.txt"
        write_table(path, values)
        try:
            # give each table its own fixed seed for the carrier's phase steps
            seed = zlib.crc32(name.encode()) % 2**31 or 1
            text = run(["vvp", "-n", str(binaries["search"]), f"+table={path}", f"+name={name}", f"+seed={seed}"],
                       folder / f"{name}.log")
            failed = parse_search_log(text, name, values)
        except BenchError as error:
            progress(f"search: {error}")
            errors.append(str(error))
            continue
        failures += failed
        for line in text.splitlines():
            if line.startswith(("PASS", "FAIL")):
                progress(f"search: {line}")

    # report failures only when every table ran
    if not errors:
        report("failures", failures)

    # run the reset test once
    try:
        text = run(["vvp", "-n", str(binaries["reset"])], folder / "reset.log")
        unknown = parse_reset_log(text)
        for line in text.splitlines():
            progress(f"search: {line}")
        report("unknown_outputs", unknown)
    except BenchError as error:
        progress(f"search: {error}")
        errors.append(str(error))

    if errors:
        raise BenchError("; ".join(errors))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"search: {error}", file=sys.stderr)
        sys.exit(1)
