"""Carrier against the reference current."""

import argparse
import pathlib
import sys

import numpy

from aalic import model
from aalic.run_files import RunError, load_config, read_values, run_file

IREFS_UA = (45, 50, 55)
NOMINAL_UA = 50
CORNERS = ("tt", "ss_cold", "ff_hot")


class SensitivityError(ValueError):
    pass


def carriers(values, corner, irefs=IREFS_UA):
    """Carrier in Hz at each reference current of one corner, from the lo rows of the runs."""
    found = {}
    for iref in irefs:
        where = f"{corner} iref_a={iref}u"
        hits = [value.value for value in values[iref] if value.row == "lo_frequency" and value.where == where]
        if len(hits) != 1:
            raise SensitivityError(f"the run at {iref} uA holds {len(hits)} carriers at '{where}', not one")
        found[iref] = hits[0] * 1e9
    return found


def slope_mhz_per_ua(found):
    """Least-squares slope of the carrier against the reference current."""
    irefs = sorted(found)
    slope, _ = numpy.polyfit(irefs, [found[iref] / 1e6 for iref in irefs], 1)
    return float(slope)


def band_step_mhz(condition, code=0b0111):
    """Step between the code and the one above it at Vtune 0.9 V, from the model."""
    return (model.frequency(condition, code) - model.frequency(condition, code + 1)) / 1e6


def steps_per_ten_percent(slope, step_mhz, nominal=NOMINAL_UA):
    return abs(slope) * 0.1 * nominal / step_mhz


def main():
    parser = argparse.ArgumentParser(description="Print the carrier's sensitivity to iref from three lo runs.")
    parser.add_argument("folder", type=pathlib.Path, help="folder holding one run folder per current, iref_45u ...")
    parser.add_argument("--parameters", type=pathlib.Path, default=model.PARAMETERS)
    arguments = parser.parse_args()

    try:
        config = load_config()
        parameters = model.load(arguments.parameters)
        values = {iref: read_values(run_file(arguments.folder / f"iref_{iref}u", "spec/values.csv"))
                  for iref in IREFS_UA}

        # slope and band step at every corner
        for corner in CORNERS:
            settings = config.corners[corner]
            found = carriers(values, corner)
            slope = slope_mhz_per_ua(found)
            name = model.condition_name(settings["process"], settings["temp"], settings["vdd"])
            if name not in parameters:
                raise SensitivityError(f"the model parameters have no condition {name}")
            step = band_step_mhz(parameters[name])
            carriers_text = ", ".join(f"{found[iref] / 1e9:.4f}" for iref in IREFS_UA)
            print(f"{corner}: carrier {carriers_text} GHz at iref " + ", ".join(map(str, IREFS_UA)) + " uA",
                  flush=True)
            print(f"{corner}: sensitivity {slope:.2f} MHz/uA, band step 0111 to 1000 {step:.1f} MHz (model), "
                  f"{steps_per_ten_percent(slope, step):.2f} band steps per 10 % of iref", flush=True)
    except (RunError, SensitivityError, model.ModelError, KeyError) as error:
        sys.exit(f"iref-sensitivity: {error}")


if __name__ == "__main__":
    main()
