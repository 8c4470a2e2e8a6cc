"""Datasheet results table."""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from aalic.run_files import CONFIG, SAMPLE, RunError, load_config, read_table, read_values, run_file, table_bounds  # noqa: E402

OUTPUT = ROOT / "doc" / "datasheet_results.rst"
CORNERS = ("tt", "ss_cold", "ff_hot")

# Whole-circuit benches simulate the extracted core with the tail DAC, buffer
# and coil from their schematics.
KINDS = {
    "startup_amplitude": ("Start-up amplitude 200 ns after enable", "extracted"),
    "band_coverage": ("Band coverage, Vtune placing 2.44 GHz", "extracted"),
    "trim_vtune_low": ("Trim, lowest Vtune needed", "extracted"),
    "trim_vtune_high": ("Trim, highest Vtune needed", "extracted"),
    "band_overlap": ("Band overlap", "extracted"),
    "supply_pushing": ("Supply pushing", "extracted"),
    "phase_noise": ("Phase noise at 1 MHz", "model estimate"),
    "phase_noise_stretch": ("Phase noise at 1 MHz, stretch goal", "model estimate"),
    "power": ("Power, core, bias and buffer", "extracted"),
    "lo_frequency": ("Carrier at the divider input, band 0111, Vtune 0.9 V", "extracted"),
    "lo_swing": ("Swing at the divider input", "extracted"),
    "model_agreement": ("Frequency model against the transistors", "model against extracted"),
    "model_parameters_current": ("Committed model parameters against this run's", "model against extracted"),
    "search_bench": ("Band search, failed checks on the model", "logic"),
    "search_reset": ("Band search, unknown outputs after reset", "logic"),
    "search_routed": ("Band search, routing and DRC violations", "logic"),
    "search_setup_slack": ("Band search, worst setup slack", "logic"),
    "search_hold_slack": ("Band search, worst hold slack", "logic"),
    "tail_headroom": ("Tail headroom, VDS minus VDSAT", "extracted"),
    "tail_headroom_cold": ("Tail headroom at -40 C and 1.62 V", "extracted"),
    "varactor_gate_bias": ("Varactor gates against vbias", "extracted"),
    "power_down_levels": ("Power-down levels, least margin to the rails", "extracted"),
    "tail_filter": ("Tail-gate filter at 1 MHz", "extracted"),
    "enable_disturbance": ("Tank disturbance at enable", "extracted"),
    "tail_injection_check": ("Tail injection, 6 MHz against 10 MHz", "extracted"),
    "varactor_injection_check": ("Varactor injection check", "extracted"),
    "gm_margin": ("gm margin, Rp (gm_n + gm_p) / 2", "extracted"),
    "tail_slope_check": ("Static tail slope over the injected tail sensitivity", "extracted"),
}


def status(text, where):
    """Status of a table.md row in the datasheet's words."""
    if text == "not measured":
        return "not measured"
    if text.startswith("met"):
        return "met"
    if text.startswith("missed"):
        return "stretch missed" if text.endswith("(stretch)") else "missed"
    raise RunError(f"{where}: unknown status '{text}'")


def with_unit(text, unit):
    return text if unit in ("", "x") else f"{text} {unit}"


def span(values, unit):
    """One figure, or the least and greatest of several."""
    shown = sorted(set(f"{value:.5g}" for value in values), key=float)
    if len(shown) == 1:
        return with_unit(shown[0], unit)
    return with_unit(f"{shown[0]} to {shown[-1]}", unit)


def limit_text(row, corners):
    if row.minimum is not None and row.maximum is not None:
        text = with_unit(f"{row.minimum:g} to {row.maximum:g}", row.unit)
    elif row.minimum is not None:
        text = with_unit(f"at least {row.minimum:g}", row.unit)
    else:
        text = with_unit(f"at most {row.maximum:g}", row.unit)
    if row.stretch:
        text = f"stretch goal, {text}"
    if set(row.corners) != set(corners):
        text += " at " + " and ".join(row.corners)
    return f"{row.source}'s {text}"


def results(run, config_path=CONFIG):
    """Datasheet rows of a run, in the order of its table.md."""
    config = load_config(config_path)
    values = read_values(run_file(run, "spec/values.csv"))
    table = read_table(run_file(run, "spec/table.md"))
    missing = [corner for corner in CORNERS if corner not in config.corners]
    if missing:
        raise RunError(f"the configuration has no corner {', '.join(missing)}")

    # name each table.md row by its description
    by_about = {}
    for row in config.rows.values():
        if row.about in by_about:
            raise RunError(f"rows {by_about[row.about].name} and {row.name} share one description")
        by_about[row.about] = row

    rows = []
    for line in table:
        row = by_about.get(line["Row"])
        if row is None:
            raise RunError(f"table.md row '{line['Row'][:60]}' matches no row of the configuration")
        if row.name not in KINDS:
            raise RunError(f"row {row.name} is in table.md but not in the datasheet's kind table")
        where = f"table.md, row {row.name}"
        if table_bounds(line["Limit"], where) != (row.minimum, row.maximum):
            raise RunError(f"{where}: the limit '{line['Limit']}' differs from the configuration's")
        rows.append((row, status(line["Status"], where)))

    # every figure must belong to a listed row and sit at a corner or a sample
    listed = {row.name for row, _ in rows}
    for value in values:
        if value.row not in listed:
            raise RunError(f"values.csv has row {value.row}, which table.md does not list")
        sample = SAMPLE.match(value.where)
        if value.where not in config.corners and not (sample and sample.group(1) in config.corners):
            raise RunError(f"values.csv: row {value.row} at an unknown place '{value.where}'")
        if value.unit not in ("", config.rows[value.row].unit):
            raise RunError(f"values.csv: row {value.row} in {value.unit}, not {config.rows[value.row].unit}")

    # rows of this tree that the run does not hold
    absent = [row for name, row in config.rows.items() if name not in listed]
    for row in absent:
        if row.name not in KINDS:
            raise RunError(f"row {row.name} is in the configuration but not in the datasheet's kind table")
        print(f"datasheet: row {row.name} is not in the run's table.md", flush=True)

    entries = []
    for row, state in rows + [(row, "not measured") for row in absent]:
        own = [value for value in values if value.row == row.name]
        if (state == "not measured") != (not own):
            raise RunError(f"row {row.name} is {state} in table.md but has {len(own)} values in values.csv")
        cells = {}
        for corner in CORNERS:
            at_corner = [value.value for value in own if value.where == corner]
            if at_corner:
                cells[corner] = span(at_corner, row.unit)
            elif corner not in row.corners:
                cells[corner] = ""
            elif any(value.where.startswith(f"{corner} sample ") for value in own):
                cells[corner] = "samples only"
            elif own:
                cells[corner] = "not recorded"
            else:
                cells[corner] = "not measured"
        samples = [(SAMPLE.match(value.where), value.value) for value in own]
        samples = [(match.group(2), value) for match, value in samples if match]
        sampled = ""
        if samples:
            count = len({number for number, _ in samples})
            sampled = f"{span([value for _, value in samples], row.unit)} ({count} samples)"
        entries.append({"name": row.name, "title": KINDS[row.name][0], "limit": limit_text(row, config.corners),
                        **cells, "samples": sampled, "kind": KINDS[row.name][1], "status": state,
                        "in_run": row.name in listed})
        print(f"datasheet: {row.name}: {state}", flush=True)
    return entries


def render(entries, run_name):
    """The results page in reStructuredText."""
    lines = [f".. Generated by doc/datasheet.py from the sign-off run \"{run_name}\". Do not edit.",
             "",
             f"Every figure below comes from the sign-off run \"{run_name}\". The limit is the "
             "specification's, or the project's for the rows that the design review added. "
             "The samples column gives the least and greatest figure of the mismatch samples.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - Row",
             "     - Limit",
             *[f"     - {corner}" for corner in CORNERS],
             "     - Samples",
             "     - Kind",
             "     - Status"]
    for entry in entries:
        cells = [f"{entry['title']} (``{entry['name']}``)", entry["limit"],
                 *[entry[corner] for corner in CORNERS], entry["samples"], entry["kind"], entry["status"]]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    absent = [entry["name"] for entry in entries if not entry["in_run"]]
    if absent:
        lines += ["", "The run does not hold the row" + ("s " if len(absent) > 1 else " ")
                  + ", ".join(f"``{name}``" for name in absent)
                  + ", which the project's configuration defines, so it reads not measured."]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet's results table from a sign-off run.")
    parser.add_argument("run", type=pathlib.Path, help="sign-off run folder, for example build/signoff/aalic")
    parser.add_argument("name", help="name of the run, written into the table")
    parser.add_argument("--config", type=pathlib.Path, default=CONFIG)
    parser.add_argument("--out", type=pathlib.Path, default=OUTPUT)
    arguments = parser.parse_args()
    if not arguments.name.strip():
        sys.exit("datasheet: the run needs a name")
    try:
        entries = results(arguments.run, arguments.config)
    except (RunError, OSError) as error:
        sys.exit(f"datasheet: {error}")
    arguments.out.write_text(render(entries, arguments.name))
    print(f"datasheet: {len(entries)} rows written to {arguments.out}", flush=True)


if __name__ == "__main__":
    main()
