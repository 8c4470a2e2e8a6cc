"""Sign-off run files."""

import csv
import dataclasses
import math
import pathlib
import re
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "aalic.toml"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NAME = re.compile(r"^[a-z][a-z0-9_]*$")
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")
PRINTED = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
BOUND = re.compile(r"^at (least|most) (\S+)$")


class RunError(ValueError):
    pass


@dataclasses.dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str


@dataclasses.dataclass
class Row:
    name: str
    about: str
    minimum: float | None
    maximum: float | None
    unit: str
    corners: list
    samples: int
    stretch: bool
    source: str
    figure: str = ""


@dataclasses.dataclass
class Config:
    corners: dict
    rows: dict


def run_file(run, relative):
    """A file of a run folder, or an error naming what is missing."""
    run = pathlib.Path(run)
    if not run.is_dir():
        raise RunError(f"no run folder {run}")
    path = run / relative
    if not path.is_file():
        raise RunError(f"the run in {run} has no {relative}")
    return path


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{where}: {text} is not finite")
    return value


def read_values(path):
    """Every figure of values.csv; a short, unnamed or unread line is an error."""
    path = pathlib.Path(path)
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise RunError(f"{path.name}: the first line is not {','.join(VALUES_HEADER)}")
    values = []
    for line_number, fields in enumerate(lines[1:], 2):
        where = f"{path.name}, line {line_number}"
        if len(fields) != len(VALUES_HEADER):
            raise RunError(f"{where}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, place, text, unit, _ = (field.strip() for field in fields)
        if not NAME.match(row) or not place:
            raise RunError(f"{where}: no row name or place in '{','.join(fields)}'")
        values.append(Value(row, place, number(text, where), unit))
    return values


def read_table(path):
    """Rows of the run's table.md as dictionaries keyed by its header."""
    path = pathlib.Path(path)
    lines = [line.strip() for line in path.read_text().splitlines()]
    header = "| " + " | ".join(TABLE_HEADER) + " |"
    if header not in lines:
        raise RunError(f"{path.name} has no header line {header}")
    start = lines.index(header) + 1
    if start >= len(lines) or set(lines[start]) - set("|-: "):
        raise RunError(f"{path.name}: no separator line below the header")
    rows = []
    for line_number, line in enumerate(lines[start + 1:], start + 2):
        if not line:
            break
        if not (line.startswith("|") and line.endswith("|")):
            raise RunError(f"{path.name}, line {line_number}: not a table line")
        cells = [cell.strip() for cell in line[1:-1].split("|")]
        if len(cells) != len(TABLE_HEADER):
            raise RunError(f"{path.name}, line {line_number}: {len(cells)} cells, not {len(TABLE_HEADER)}")
        rows.append(dict(zip(TABLE_HEADER, cells)))
    if not rows:
        raise RunError(f"{path.name} has no rows")
    return rows


def table_bounds(text, where):
    """Minimum and maximum of a table.md limit such as 'at least 0.4, at most 1.4'."""
    bounds = {"least": None, "most": None}
    for part in text.split(","):
        match = BOUND.match(part.strip())
        if not match or bounds[match.group(1)] is not None:
            raise RunError(f"{where}: cannot read the limit '{text}'")
        bounds[match.group(1)] = number(match.group(2), where)
    return bounds["least"], bounds["most"]


def read_printed(path, names):
    """Figures printed as 'name = number' in a bench's log; each name must appear."""
    path = pathlib.Path(path)
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        value = number(match.group(2), f"{path}, {name}")
        if name in found and found[name] != value:
            raise RunError(f"{path} prints {name} twice, as {found[name]:g} and {value:g}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{path} prints no {', '.join(missing)}")
    return found


def load_config(path=CONFIG):
    """Corners and spec rows of a configuration and the file it includes.

    Rows of the included (locked) file are the specification's, and the
    configuration's own rows are the project's.
    """
    path = pathlib.Path(path)
    try:
        top = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"cannot read {path.name}: {error}") from None
    files = [(top, "project")]
    if "include" in top:
        included = ROOT / top["include"]
        try:
            files.insert(0, (tomllib.loads(included.read_text()), "specification"))
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RunError(f"cannot read {top['include']}: {error}") from None

    corners, rows = {}, {}
    for data, source in files:
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        for spec in data.get("spec", []):
            if spec["name"] in rows:
                raise RunError(f"row {spec['name']} is defined twice")
            rows[spec["name"]] = Row(
                name=spec["name"], about=spec.get("about", ""), minimum=spec.get("min"), maximum=spec.get("max"),
                unit=spec.get("unit", ""), corners=spec.get("corners", []), samples=spec.get("samples", 0),
                stretch=spec.get("stretch", False), source=source,
                figure=spec.get("figure", ""))
    if not corners or not rows:
        raise RunError(f"{path.name} and its include define no corners or no rows")
    for row in rows.values():
        row.corners = row.corners or list(corners)
    return Config(corners, rows)
