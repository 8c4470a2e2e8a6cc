"""Batch ngspice runs and wrdata files."""

import os
import pathlib
import re
import subprocess
import sys

import numpy

LOG_FAULTS = re.compile(
    r"\berror\b|\bfatal\b|simulation\(s\) aborted|timestep too small|no such command"
    r"|unable to open|undefined parameter|too (few|many) parameters|is not a valid"
    r"|meas\S*\s.*failed", re.IGNORECASE)
INIT_LINES = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue")

# Guard a hung simulator only. A normal run of the longest bench takes a few
# minutes, so this bound is generous on a loaded machine.
RUN_LIMIT_S = 3600


class SimulationError(RuntimeError):
    pass


def progress(message):
    print(message, file=sys.stderr, flush=True)


def run_deck(text, folder, outputs=(), name="deck", limit_s=RUN_LIMIT_S):
    """Run a deck's text in folder and return the log's path."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # write the deck and a one-thread init file
    deck_path = folder / f"{name}.cir"
    deck_path.write_text(text)
    (folder / ".spiceinit").write_text("\n".join(INIT_LINES) + "\n")

    # remove stale outputs so an old file can't pass for a new one
    for output in outputs:
        target = folder / output
        if target.exists():
            target.unlink()

    # run ngspice in batch mode
    progress(f"ngspice: {deck_path.name} in {folder}")
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(
                ["ngspice", "-b", str(deck_path)], cwd=folder, stdout=log,
                stderr=subprocess.STDOUT, env=environment, timeout=limit_s)
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"ngspice ran past {limit_s} s in {folder}") from error

    check_log(log_path, result.returncode)
    for output in outputs:
        if not (folder / output).is_file():
            raise SimulationError(f"ngspice wrote no {output} in {folder}")
    progress(f"ngspice: done in {folder}")
    return log_path


def check_log(log_path, returncode=0):
    text = pathlib.Path(log_path).read_text(errors="replace")
    faults = [line.strip() for line in text.splitlines() if LOG_FAULTS.search(line)]
    if returncode != 0 or faults:
        detail = "; ".join(faults[:5]) or "no fault line in the log"
        raise SimulationError(f"ngspice exit {returncode} ({log_path}): {detail}")


def read_wrdata(path, count, complex_values=False, min_rows=2):
    """Read `count` vectors written by wrdata as (scale, values) pairs.

    Columns come in pairs (scale, value), or triplets (scale, real, imaginary)
    for complex vectors; a header of names from wr_vecnames is skipped.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"no wrdata file {path}")
    width = 3 if complex_values else 2

    # parse rows, skipping one header line
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines()):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            if number == 0 and not rows:
                continue
            raise SimulationError(f"{path}:{number + 1}: not a number row") from None
        if len(row) != width * count:
            raise SimulationError(
                f"{path}:{number + 1}: {len(row)} columns, expected {width * count}")
        rows.append(row)
    if len(rows) < min_rows:
        raise SimulationError(f"{path}: {len(rows)} rows, expected at least {min_rows}")

    # split into vectors
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise SimulationError(f"{path}: values that are not finite")
    vectors = []
    for index in range(count):
        block = table[:, width * index:width * (index + 1)]
        values = block[:, 1] + 1j * block[:, 2] if complex_values else block[:, 1]
        vectors.append((block[:, 0], values))
    return vectors


def model_header(temp=None, vdd=None):
    """Lines that bring in the corner's models and the cell netlist.

    With temp or vdd given, the header is copied in with its .temp and
    .param vdd lines replaced, and keeps the corner's process, res and cap.
    """
    header = _environment_file("SIGNOFF_HEADER")
    netlist = _environment_file("SIGNOFF_NETLIST")
    if temp is None and vdd is None:
        return [f".include {header}", f".include {netlist}"]

    # replace temperature and supply
    lines = header.read_text().splitlines()
    found = {"temp": False, "vdd": False}
    for index, line in enumerate(lines):
        lowered = line.strip().lower()
        if lowered.startswith(".temp") and temp is not None:
            lines[index] = f".temp {temp:g}"
            found["temp"] = True
        elif re.match(r"\.param\s+vdd\s*=", lowered) and vdd is not None:
            lines[index] = f".param vdd={vdd:g}"
            found["vdd"] = True
    for key, value in (("temp", temp), ("vdd", vdd)):
        if value is not None and not found[key]:
            raise SimulationError(f"{header} has no {key} line to replace")
    return lines + [f".include {netlist}"]


def missing_blocks(netlist, top):
    """Includes for the blocks that the top level instantiates and the netlist does not define.

    Each missing block comes from its schematic beside the top level, which
    serves decks built around a variant of one block.
    """
    netlist, top = pathlib.Path(netlist), pathlib.Path(top)
    for path in (netlist, top):
        if not path.is_file():
            raise SimulationError(f"no netlist {path}")
    pattern = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
    defined = {name.lower() for name in pattern.findall(netlist.read_text(errors="replace"))}
    defined |= {name.lower() for name in pattern.findall(top.read_text(errors="replace"))}
    used = re.findall(r"^\s*x\S*\s.*?(\S+)\s*$", top.read_text(errors="replace"), re.IGNORECASE | re.MULTILINE)
    lines = []
    for block in dict.fromkeys(name.lower() for name in used):
        if block in defined:
            continue
        schematic = top.parent / f"{block}.spice"
        if not schematic.is_file():
            raise SimulationError(f"no netlist and no schematic for block {block}")
        lines.append(f".include {schematic}")
    return lines


def _environment_file(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this bench through signoff")
    path = pathlib.Path(value).resolve()
    if not path.is_file():
        raise SimulationError(f"{name} names a missing file: {path}")
    return path
