"""Datasheet plots."""

import argparse
import json
import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from aalic import model  # noqa: E402
from aalic.run_files import RunError, load_config, read_printed, read_values, run_file  # noqa: E402
from benches import trim  # noqa: E402

DOC = ROOT / "doc"
PROCESS_CORNERS = ("tt", "ss_cold", "ff_hot")
NOISE_CORNERS = ("tt", "ss_cold", "ff_hot")
NOISE_FIGURES = ("f0_ghz", "q_loaded", "p_sig_mw", "A", "flicker_corner_khz", "pn_1mhz_dbc",
                 *(model.excess_name(offset) for offset in model.NOISE_OFFSETS_HZ))
VTUNE_STEP = 0.01
BRACKET_STEP = 0.05
BISECTION_STEPS = 40
OFFSETS_HZ = numpy.logspace(4, 7, 61)
LIMIT_OFFSET_HZ = 1e6
AGREEMENT_DB = 0.01
SIZE_IN = (7.5, 4.8)
DPI = 100


class PlotError(RuntimeError):
    pass


def conditions_of(process):
    """Condition names of the trim conditions, the trim condition first."""
    pairs = ((trim.TRIM_TEMP, trim.TRIM_VDD),) + trim.CROSSINGS
    return [(temp, vdd, model.condition_name(process, temp, vdd)) for temp, vdd in pairs]


def condition(parameters, name):
    if name not in parameters:
        raise PlotError(f"the model parameters have no condition {name}")
    return parameters[name]


def parameters_source(path):
    """Words for a footnote naming the parameter file and the commit it was made on."""
    note = str(json.loads(pathlib.Path(path).read_text()).get("note", ""))
    commit = re.search(r"on commit (\w+)", note)
    name = pathlib.Path(path).name
    return f"{name}, made on commit {commit.group(1)}" if commit else name


def spec_row(config, name):
    if name not in config.rows:
        raise PlotError(f"the configuration has no row {name}")
    return config.rows[name]


def corner_of(config, name):
    if name not in config.corners:
        raise PlotError(f"the configuration has no corner {name}")
    return config.corners[name]


def footnote(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7.5, ha="left", va="bottom", wrap=True)


def save(figures, folder):
    for name, figure in figures.items():
        path = folder / name
        figure.savefig(path, dpi=DPI)
        pyplot.close(figure)
        print(f"plots: wrote {path}", flush=True)


def needed_vtune(state, code, target, low, high):
    """Vtune that places target on the branch that falls with Vtune, by bounded bisection.

    Below its fold a band rises with Vtune, so the bracket is sought from the
    top of the range down and the search stops at the first local maximum.
    """
    grid = numpy.linspace(high, low, max(2, round((high - low) / BRACKET_STEP) + 1))
    previous_v, previous_f = grid[0], model.frequency(state, code, grid[0])
    if previous_f > target:
        raise PlotError(f"{state.name}: code {code:04b} lies above {target / 1e9:g} GHz even at {high:g} V")
    for vtune in grid[1:]:
        frequency = model.frequency(state, code, vtune)
        if frequency < previous_f:
            break
        if frequency >= target:
            upper, lower = previous_v, vtune
            for _ in range(BISECTION_STEPS):
                middle = 0.5 * (upper + lower)
                if model.frequency(state, code, middle) < target:
                    upper = middle
                else:
                    lower = middle
            return 0.5 * (upper + lower)
        previous_v, previous_f = vtune, frequency
    raise PlotError(f"{state.name}: code {code:04b} does not reach {target / 1e9:g} GHz on its falling branch "
                    f"between {low:g} and {high:g} V")


def frequency_plot(parameters, source):
    state = condition(parameters, model.condition_name("tt", trim.TRIM_TEMP, trim.TRIM_VDD))
    vtunes = numpy.arange(trim.SWEEP_V[0], trim.SWEEP_V[-1] + VTUNE_STEP / 2, VTUNE_STEP)
    figure, axes = pyplot.subplots(figsize=SIZE_IN)
    colours = pyplot.get_cmap("viridis")
    for code in model.CODES:
        carrier = [model.frequency(state, code, vtune) / 1e9 for vtune in vtunes]
        axes.plot(vtunes, carrier, color=colours(code / 15), linewidth=1.2)
        axes.annotate(f"{code:04b}", (vtunes[-1], carrier[-1]), xytext=(3, 0), textcoords="offset points",
                      fontsize=6.5, va="center")
    axes.axhline(model.TARGET_HZ / 1e9, color="red", linestyle="--", linewidth=1)
    axes.annotate(f"{model.TARGET_HZ / 1e9:g} GHz", (vtunes[0], model.TARGET_HZ / 1e9), xytext=(3, 3),
                  textcoords="offset points", color="red", fontsize=8,
                  bbox={"facecolor": "white", "edgecolor": "none", "pad": 1})
    axes.set_xlim(vtunes[0], vtunes[-1] + 0.1)
    axes.set_xlabel("Vtune (V)")
    axes.set_ylabel("Carrier (GHz)")
    axes.set_title(f"Carrier against Vtune, every band code, tt, {trim.TRIM_TEMP:g} C, {trim.TRIM_VDD:g} V "
                   "(model estimate)", fontsize=10)
    axes.grid(alpha=0.3)
    footnote(figure, f"Frequency model (aalic.model) on the committed parameters ({source}), "
                     f"condition {state.name}. Codes are labelled at the right end of each curve.")
    figure.subplots_adjust(bottom=0.17, top=0.92, left=0.1, right=0.96)
    return figure


def trim_plot(parameters, source, config, values, run_name):
    low_limit = spec_row(config, "trim_vtune_low").minimum
    high_limit = spec_row(config, "trim_vtune_high").maximum
    if low_limit is None or high_limit is None:
        raise PlotError("the trim rows have no lower or upper limit")
    figure, axes = pyplot.subplots(figsize=SIZE_IN)
    colours = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
    labels = None

    for offset, corner in zip((-0.12, 0.0, 0.12), PROCESS_CORNERS):
        process = corner_of(config, corner)["process"]
        conditions = conditions_of(process)

        # trim at 27 C and 1.8 V, then hold the code at every condition
        trimmed = condition(parameters, conditions[0][2])
        table = model.code_table(trimmed, trim.TRIM_VTUNE)
        code = min(model.CODES, key=lambda other: abs(table[other] - model.TARGET_HZ))
        states = [condition(parameters, name) for _, _, name in conditions]
        bounds = (max(state.varactor_vtune_v[0] for state in states), min(state.varactor_vtune_v[-1] for state in states))
        needed = [needed_vtune(state, code, model.TARGET_HZ, *bounds) for state in states]
        print(f"plots: {process} trims to code {code:04b}, Vtune " + ", ".join(f"{vtune:.3f}" for vtune in needed)
              + " V", flush=True)
        positions = numpy.arange(len(conditions)) + offset
        axes.plot(positions, needed, marker="o", color=colours[process], label=f"{process}, code {code:04b}, model")
        labels = [f"{temp:g} C\n{vdd:g} V" for temp, vdd, _ in conditions]

        # the trim bench's extremes at this corner
        measured = []
        for name in ("trim_vtune_low", "trim_vtune_high"):
            found = [value.value for value in values if value.row == name and value.where == corner]
            if len(found) != 1:
                raise PlotError(f"values.csv holds {len(found)} values of {name} at {corner}, not one")
            measured.append(found[0])
        x = len(conditions) + offset
        axes.plot([x, x], measured, color=colours[process], linewidth=1)
        axes.plot([x], [measured[0]], marker="^", color=colours[process], linestyle="none")
        axes.plot([x], [measured[1]], marker="v", color=colours[process], linestyle="none")

    for limit in (low_limit, high_limit):
        axes.axhline(limit, color="red", linestyle="--", linewidth=1)
    axes.annotate(f"specification's limits, {low_limit:g} and {high_limit:g} V", (-0.3, high_limit),
                  xytext=(0, 3), textcoords="offset points", color="red", fontsize=8)
    axes.set_xticks(range(len(labels) + 1), labels + ["trim bench\nlowest, highest"], fontsize=8)
    axes.set_xlim(-0.4, len(labels) + 0.4)
    axes.set_ylim(min(low_limit, axes.get_ylim()[0]) - 0.1, max(high_limit, axes.get_ylim()[1]) + 0.1)
    axes.set_ylabel("Vtune for 2.44 GHz (V)")
    axes.set_title("Vtune that the code trimmed at 27 C and 1.8 V needs for 2.44 GHz", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    footnote(figure, f"Lines: model estimate on the committed parameters ({source}), code nearest 2.44 GHz at "
                     f"Vtune {trim.TRIM_VTUNE:g} V. Right: the trim bench's lowest and highest Vtune over the five "
                     f"conditions and the nominal and decision-edge targets, in the run \"{run_name}\".")
    figure.subplots_adjust(bottom=0.2, top=0.92, left=0.1, right=0.97)
    return figure


def noise_plot(run, config, run_name):
    limit = spec_row(config, "phase_noise").maximum
    if limit is None:
        raise PlotError("the phase-noise row has no upper limit")
    figure, axes = pyplot.subplots(figsize=SIZE_IN)
    for corner in NOISE_CORNERS:
        figures = read_printed(run_file(run, f"spec/noise/{corner}/command.log"), NOISE_FIGURES)
        temp_k = corner_of(config, corner)["temp"] + 273.15
        f0 = figures["f0_ghz"] * 1e9
        p_signal = figures["p_sig_mw"] * 1e-3
        excess = {offset: figures[model.excess_name(offset)] for offset in model.NOISE_OFFSETS_HZ}
        curve = model.phase_noise_dbc(f0, figures["q_loaded"], p_signal, excess, OFFSETS_HZ, temp_k)

        # the bench's own 1 MHz figure must come back
        check = model.phase_noise_dbc(f0, figures["q_loaded"], p_signal, excess, [LIMIT_OFFSET_HZ], temp_k)[0]
        if abs(check - figures["pn_1mhz_dbc"]) > AGREEMENT_DB:
            raise PlotError(f"{corner}: Leeson's formula gives {check:.3f} dBc/Hz at 1 MHz from the printed figures, "
                            f"the bench printed {figures['pn_1mhz_dbc']:.3f}")
        print(f"plots: noise at {corner}: {check:.2f} dBc/Hz at 1 MHz", flush=True)
        axes.semilogx(OFFSETS_HZ, curve, label=f"{corner}: f0 {figures['f0_ghz']:.4f} GHz, Q_L {figures['q_loaded']:.2f}, "
                                               f"A {figures['A']:.1f}, corner {figures['flicker_corner_khz']:.0f} kHz, "
                                               f"{check:.1f} dBc/Hz at 1 MHz")
    axes.plot([LIMIT_OFFSET_HZ], [limit], marker="x", color="red", markersize=9, linestyle="none",
              label=f"specification's limit, {limit:g} dBc/Hz at 1 MHz")
    axes.set_xlabel("Offset from the carrier (Hz)")
    axes.set_ylabel("Phase noise (dBc/Hz)")
    axes.set_title("Phase noise, model estimate (Leeson's formula, excess noise factor from sideband injection)",
                   fontsize=9.5)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7.5, loc="upper right")
    footnote(figure, f"Figures of the noise bench (band 0111, Vtune 0.9 V) in the run \"{run_name}\". A is read at "
                     "seven offsets from 10 kHz to 10 MHz and interpolated between them; the corner is where 1 + A "
                     "doubles from its 10 MHz value. The formula has no floor.")
    figure.subplots_adjust(bottom=0.2, top=0.92, left=0.1, right=0.97)
    return figure


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a sign-off run and the model.")
    parser.add_argument("run", type=pathlib.Path, help="sign-off run folder, for example build/signoff/aalic")
    parser.add_argument("name", nargs="?", help="name of the run for the footnotes (default: the folder as given)")
    parser.add_argument("--parameters", type=pathlib.Path, default=model.PARAMETERS,
                        help="model parameter file (default: the committed one)")
    parser.add_argument("--out", type=pathlib.Path, default=DOC, help="folder for the pictures (default: doc)")
    arguments = parser.parse_args()
    run_name = arguments.name or str(arguments.run)

    try:
        config = load_config()
        values = read_values(run_file(arguments.run, "spec/values.csv"))
        parameters = model.load(arguments.parameters)
        source = parameters_source(arguments.parameters)

        # draw every figure before writing any, so a failure leaves the old set
        figures = {"frequency_vtune.png": frequency_plot(parameters, source),
                   "trim_conditions.png": trim_plot(parameters, source, config, values, run_name),
                   "phase_noise.png": noise_plot(arguments.run, config, run_name)}
        save(figures, arguments.out)
    except (RunError, PlotError, model.ModelError, OSError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
