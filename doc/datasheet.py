"""Datasheet results table."""

import argparse
import json
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from aalic import model  # noqa: E402
from aalic.run_files import (CONFIG, SAMPLE, RunError, load_config, read_printed, read_table, read_values,  # noqa: E402
                             run_file, table_bounds)
from benches import trim  # noqa: E402

OUTPUT = ROOT / "doc" / "datasheet_results.rst"
TUNING_OUTPUT = ROOT / "doc" / "datasheet_tuning.rst"
ELECTRICAL_OUTPUT = ROOT / "doc" / "datasheet_electrical.rst"
TESTER_OUTPUT = ROOT / "doc" / "datasheet_tester.rst"
PARTS = ("results", "tuning", "electrical", "tester")
CORNERS = ("tt", "ss_cold", "ff_hot")
FOLD_STEP_V = 0.01
GAIN_STEP_V = 0.01
GAIN_VTUNE_V = 0.9

# tester counts: 1024 reference cycles of 32 MHz, div_clk at the carrier over 32
COUNT_HZ = 1e6
DIFFERENCE_COUNTS = (18, 40)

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
    "settle_tail_g": ("Tail gate from its settled value, lo bench", "extracted"),
    "settle_varactor_gates": ("Varactor gates from their settled value, lo bench", "extracted"),
    "settle_tail_g_pushing": ("Tail gate from its settled value, pushing bench", "extracted"),
    "settle_varactor_gates_pushing": ("Varactor gates from their settled value, pushing bench", "extracted"),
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


def logged(run, row, corner):
    """The row's figure as the bench's nominal run at a corner printed it, where values.csv has only samples."""
    if "." not in row.figure:
        return None
    bench, name = row.figure.split(".", 1)
    for log in ("run.log", "command.log"):
        path = pathlib.Path(run) / "spec" / bench / corner / log
        if path.is_file():
            value = read_printed(path, (name,))[name]
            return f"{span([value], row.unit)} (log)"
    return None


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
                cells[corner] = logged(run, row, corner) or "not recorded"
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
    if any("(log)" in entry[corner] for entry in entries for corner in CORNERS):
        lines += ["", "A figure marked (log) is the one that the bench's nominal run at that corner printed in its "
                  "log, where values.csv holds only the row's mismatch samples."]
    absent = [entry["name"] for entry in entries if not entry["in_run"]]
    if absent:
        lines += ["", "The run does not hold the row" + ("s " if len(absent) > 1 else " ")
                  + ", ".join(f"``{name}``" for name in absent)
                  + ", which the project's configuration defines, so it reads not measured."]
    return "\n".join(lines) + "\n"


# tuning range and band spans

def fold_vtune(condition, code):
    """Vtune of the band's highest carrier, found from the top of the sweep down.

    Below it the carrier falls as Vtune falls, so the tuning gain changes sign.
    """
    bottom, top = condition.varactor_vtune_v[0], condition.varactor_vtune_v[-1]
    steps = round((top - bottom) / FOLD_STEP_V)
    previous_v, previous_f = top, model.frequency(condition, code, top)
    for index in range(1, steps + 1):
        vtune = top - index * (top - bottom) / steps
        carrier = model.frequency(condition, code, vtune)
        if carrier < previous_f:
            return previous_v
        previous_v, previous_f = vtune, carrier
    return bottom


def top_vtune(config):
    """Top of the usable Vtune range, the trim rows' upper limit.

    At Vtune 1.8 V the varactor gate oxide exceeds the kit's 1.95 V rating at
    ff_hot and at ss, -40 C, 1.98 V, so the range stops at the trim range's top.
    """
    row = config.rows.get("trim_vtune_high")
    if row is None or row.maximum is None:
        raise RunError("the configuration has no upper limit on row trim_vtune_high")
    return row.maximum


def tuning(condition, top_v):
    """Usable Vtune range of one condition, and each band's gain at 0.9 V and span over that range."""
    folds = [fold_vtune(condition, code) for code in model.CODES]
    low, high = max(folds), min(top_v, condition.varactor_vtune_v[-1])
    bands = []
    for code in model.CODES:
        rise = model.frequency(condition, code, GAIN_VTUNE_V + GAIN_STEP_V)
        fall = model.frequency(condition, code, GAIN_VTUNE_V - GAIN_STEP_V)
        bands.append({"code": code, "gain_mhz_per_v": (rise - fall) / (2 * GAIN_STEP_V) / 1e6,
                      "low_hz": model.frequency(condition, code, low), "high_hz": model.frequency(condition, code, high)})
        print(f"datasheet: {condition.name}, code {code:04b}: fold {folds[code]:.2f} V, "
              f"gain {bands[-1]['gain_mhz_per_v']:.1f} MHz/V", flush=True)
    return {"fold_low_v": min(folds), "fold_high_v": low, "low_v": low, "high_v": high, "bands": bands}


def parameters_note(path):
    """The commit named in a parameter file's note, if any."""
    note = str(json.loads(pathlib.Path(path).read_text()).get("note", ""))
    found = re.search(r"on commit (\w+)", note)
    return found.group(1) if found else None


def corner_conditions(config, run=None, parameters=None):
    """Model condition of each corner, from the run's model bench or from a parameter file."""
    conditions = {}
    for corner in CORNERS:
        if corner not in config.corners:
            raise RunError(f"the configuration has no corner {corner}")
        settings = config.corners[corner]
        name = model.condition_name(settings["process"], settings["temp"], settings["vdd"])
        path = parameters or run_file(run, f"spec/model/{corner}/model_parameters.json")
        try:
            loaded = model.load(path)
        except model.ModelError as error:
            raise RunError(str(error)) from None
        if name not in loaded:
            raise RunError(f"{pathlib.Path(path).name} has no condition {name} for corner {corner}")
        conditions[corner] = loaded[name]
    return conditions


def render_tuning(conditions, source, top_v):
    """Usable range and band table in reStructuredText."""
    tuned = {corner: tuning(condition, top_v) for corner, condition in conditions.items()}
    lines = [f".. Generated by doc/datasheet.py from {source}. Do not edit.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - Corner",
             "     - Fold, over the 16 bands",
             "     - Usable Vtune",
             "     - Tuning gain at 0.9 V, over the 16 bands"]
    for corner, found in tuned.items():
        gains = [band["gain_mhz_per_v"] for band in found["bands"]]
        folds = sorted({f"{found['fold_low_v']:.2f}", f"{found['fold_high_v']:.2f}"}, key=float)
        lines += [f"   * - {corner}",
                  f"     - {' to '.join(folds)} V",
                  f"     - {found['low_v']:.2f} to {found['high_v']:.2f} V",
                  f"     - {max(gains):.0f} to {min(gains):.0f} MHz/V"]
    lines += ["",
              "Each band's tuning gain at Vtune 0.9 V and its carrier at the low and then the high end of the "
              "corner's usable Vtune range:",
              "",
              ".. list-table::",
              "   :header-rows: 1",
              "",
              "   * - Code"]
    for corner in tuned:
        lines += [f"     - {corner} gain (MHz/V)", f"     - {corner} span (GHz)"]
    for code in model.CODES:
        lines.append(f"   * - {code:04b}")
        for found in tuned.values():
            band = found["bands"][code]
            lines += [f"     - {band['gain_mhz_per_v']:.0f}",
                      f"     - {band['low_hz'] / 1e9:.4f} to {band['high_hz'] / 1e9:.4f}"]
    return "\n".join(lines) + "\n"


# tester's pass rules

def tester(parameters, config, run):
    """Pass rules of the tester from the model's code steps at each process's trim condition."""
    error_row = config.rows.get("model_agreement")
    if error_row is None or error_row.maximum is None:
        raise RunError("the configuration has no upper limit on row model_agreement")
    pairs, codes = [], {}
    for corner in CORNERS:
        if corner not in config.corners:
            raise RunError(f"the configuration has no corner {corner}")
        process = config.corners[corner]["process"]
        name = model.condition_name(process, trim.TRIM_TEMP, trim.TRIM_VDD)
        if name not in parameters:
            raise RunError(f"the model parameters have no condition {name}")
        table = model.code_table(parameters[name], trim.TRIM_VTUNE)
        pairs += [(table[code] - table[code + 1], process, code) for code in model.CODES[:-1]]
        chosen = read_printed(run_file(run, f"spec/trim/{corner}/command.log"), ("trim_code",))["trim_code"]
        codes[process] = (int(chosen), min(model.CODES, key=lambda code: abs(table[code] - model.TARGET_HZ)))
        print(f"datasheet: {name}: steps {min(step for step, *_ in pairs[-15:]) / 1e6:.1f} to "
              f"{max(step for step, *_ in pairs[-15:]) / 1e6:.1f} MHz", flush=True)

    # every step touches a code from 0001 to 1110, which the search can choose
    largest = max(pairs)
    error_hz = error_row.maximum / 100 * model.TARGET_HZ
    room = math.floor((largest[0] / 2 + error_hz + COUNT_HZ) / COUNT_HZ)
    target = round(model.TARGET_HZ / COUNT_HZ)

    # a difference is read from a chosen code to code + 1, each count off by under one
    inner = [pair for pair in pairs if 1 <= pair[2] <= 14]
    smallest, widest = min(inner), max(inner)
    reach = (math.floor(smallest[0] / COUNT_HZ - 2) + 1, math.ceil(widest[0] / COUNT_HZ + 2) - 1)
    return {"largest": largest, "error_hz": error_hz, "error_pct": error_row.maximum, "room": room,
            "window": (target - room, target + room), "smallest": smallest, "widest": widest, "reach": reach,
            "codes": codes}


def render_tester(found, source, run_name):
    """The tester's pass table and the figures behind it in reStructuredText."""
    def pair(step):
        return f"{step[0] / 1e6:.1f} MHz ({step[2]:04b} to {step[2] + 1:04b}, {step[1]})"

    low, high = DIFFERENCE_COUNTS
    window = found["window"]
    lines = [f".. Generated by doc/datasheet.py from {source} and the trim bench of the run \"{run_name}\". "
             "Do not edit.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - Result",
             "     - Pass",
             "     - Reason",
             "   * - Chosen code",
             "     - neither 0000 nor 1111",
             "     - At an end code the search cannot tell a part inside the bank's range from one beyond it.",
             "   * - Count of the chosen code",
             f"     - {window[0]} to {window[1]}",
             "     - A correctly trimmed part counts within half a step of the target, plus one count. The largest "
             f"step between a code that the search can choose and its neighbour is {pair(found['largest'])}. Half "
             f"of it, with the {found['error_hz'] / 1e6:.1f} MHz ({found['error_pct']:g} %) that the model row "
             f"allows and one count, gives {found['room']} counts.",
             "   * - Count of the chosen code minus the count of code + 1",
             f"     - {low} to {high}",
             f"     - The model's steps from the chosen code to code + 1 lie between {pair(found['smallest'])} and "
             f"{pair(found['widest'])}, so a difference outside this range points at a broken bank bit or a bad "
             "count.",
             "",
             f"The steps are those of the frequency model at {trim.TRIM_TEMP:g} C, {trim.TRIM_VDD:g} V and Vtune "
             f"{trim.TRIM_VTUNE:g} V on {source}. The model row's limit is taken in place of its measured error, "
             "because that row judges the model at the CI corners, not at the trim condition of each process. "
             "Each count is off from its carrier by less than one count, so the model's steps alone give "
             f"differences of {found['reach'][0]} to {found['reach'][1]} counts."]
    outside = [step for step, reached in ((found["smallest"], found["reach"][0]), (found["widest"], found["reach"][1]))
               if not low <= reached <= high]
    for step in outside:
        lines[-1] += (f" Note that a part at {step[1]} that chooses code {step[2]:04b} can therefore fail the "
                      "difference rule on its counts alone.")
    chosen = ", ".join(f"{transistors:04b} at {process}" for process, (transistors, _) in found["codes"].items())
    modelled = ", ".join(f"{code:04b} at {process}" for process, (_, code) in found["codes"].items())
    lines += ["", f"In the run \"{run_name}\" the trim bench chose {chosen}, and the model picks {modelled}."]
    return "\n".join(lines) + "\n"


# supply current and output levels

def electrical(run, config):
    """Supply current in each mode, output common mode and the iref pin with en low, by corner."""
    figures = {}
    for corner in CORNERS:
        if corner not in config.corners:
            raise RunError(f"the configuration has no corner {corner}")
        lo = read_printed(run_file(run, f"spec/lo/{corner}/run.log"), ("power_mw", "common_v"))
        bias = read_printed(run_file(run, f"spec/bias/{corner}/run.log"), ("enlow_supply_ua", "enlow_iref_v"))
        figures[corner] = {"supply_ma": lo["power_mw"] / config.corners[corner]["vdd"], "common_v": lo["common_v"],
                           "enlow_supply_ua": bias["enlow_supply_ua"], "enlow_iref_v": bias["enlow_iref_v"]}
        print(f"datasheet: {corner}: {figures[corner]['supply_ma']:.2f} mA with en high", flush=True)
    return figures


def render_electrical(figures, config, run_name):
    rows = (("Supply current into vdd, en high", lambda found: f"{found['supply_ma']:.2f} mA"),
            ("Supply current into vdd, en low", lambda found: f"{found['enlow_supply_ua']:.3g} uA"),
            ("Output common mode, lo_p and lo_n", lambda found: f"{found['common_v']:.3f} V"),
            ("iref pin, en low", lambda found: f"{found['enlow_iref_v']:.3f} V"))
    lines = [f".. Generated by doc/datasheet.py from the run \"{run_name}\". Do not edit.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - Figure",
             *[f"     - {corner} ({config.corners[corner]['vdd']:g} V)" for corner in figures]]
    for title, text in rows:
        lines.append(f"   * - {title}")
        lines += [f"     - {text(found)}" for found in figures.values()]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet's generated tables from a sign-off run.")
    parser.add_argument("run", type=pathlib.Path, help="sign-off run folder, for example build/signoff/aalic")
    parser.add_argument("name", help="name of the run, written into the tables")
    parser.add_argument("--config", type=pathlib.Path, default=CONFIG)
    parser.add_argument("--out", type=pathlib.Path, default=OUTPUT)
    parser.add_argument("--tuning-out", type=pathlib.Path, default=TUNING_OUTPUT)
    parser.add_argument("--electrical-out", type=pathlib.Path, default=ELECTRICAL_OUTPUT)
    parser.add_argument("--tester-out", type=pathlib.Path, default=TESTER_OUTPUT)
    parser.add_argument("--parts", default=",".join(PARTS), help="tables to write, from " + ", ".join(PARTS))
    parser.add_argument("--parameters", type=pathlib.Path,
                        help="model parameter file for the tuning table, in place of the run's model bench")
    arguments = parser.parse_args()
    parts = [part.strip() for part in arguments.parts.split(",")]
    if not arguments.name.strip():
        sys.exit("datasheet: the run needs a name")
    if set(parts) - set(PARTS):
        sys.exit(f"datasheet: unknown part in {arguments.parts}")

    # read every part before writing any
    texts = {}
    try:
        config = load_config(arguments.config)
        if "results" in parts:
            entries = results(arguments.run, arguments.config)
            texts[arguments.out] = render(entries, arguments.name)
        if "tuning" in parts:
            conditions = corner_conditions(config, arguments.run, arguments.parameters)
            if arguments.parameters:
                commit = parameters_note(arguments.parameters)
                source = (f"the model parameters {arguments.parameters.name}"
                          + (f", made by make model-parameters on commit {commit}" if commit else ""))
            else:
                source = f"the model bench's parameters in the sign-off run \"{arguments.name}\""
            texts[arguments.tuning_out] = render_tuning(conditions, source, top_vtune(config))
        if "tester" in parts:
            commit = parameters_note(model.PARAMETERS)
            source = ("the committed parameters (aalic/model_parameters.json"
                      + (f", ``make model-parameters`` on commit {commit})" if commit else ")"))
            found = tester(model.load(), config, arguments.run)
            texts[arguments.tester_out] = render_tester(found, source, arguments.name)
        if "electrical" in parts:
            texts[arguments.electrical_out] = render_electrical(electrical(arguments.run, config), config,
                                                                arguments.name)
    except (RunError, OSError, model.ModelError) as error:
        sys.exit(f"datasheet: {error}")
    for path, text in texts.items():
        path.write_text(text)
        print(f"datasheet: wrote {path}", flush=True)


if __name__ == "__main__":
    main()
