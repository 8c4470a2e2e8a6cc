"""Band code trimmed at 27 C and 1.8 V, held over temperature and supply."""

import sys

from aalic import search
from aalic.ngspice import SimulationError, progress
from benches import carrier

TRIM_TEMP, TRIM_VDD = 27.0, 1.8
CROSSINGS = ((-40.0, 1.62), (-40.0, 1.98), (105.0, 1.62), (105.0, 1.98))
SWEEP_V = (0.25, 0.55, 0.85, 1.15, 1.45)
WIDE_V = (0.0, 0.1) + SWEEP_V + (1.65, 1.8)


def needed_vtune(runs, code, target):
    """Vtune that places target on code, from a sweep widened only when needed."""
    curve = runs.frequencies([(code, vtune) for vtune in SWEEP_V])
    if min(curve) <= target <= max(curve):
        return search.crossing(SWEEP_V, curve, target)
    curve = runs.frequencies([(code, vtune) for vtune in WIDE_V])
    return search.crossing(WIDE_V, curve, target)


def main():
    folder = carrier.signoff_folder() / "runs"

    # trim on the tester's conditions
    progress("trim: searching the code at 27 C and 1.8 V")
    trim = carrier.Carrier(folder, temp=TRIM_TEMP, vdd=TRIM_VDD)
    code = carrier.nearest_code(trim)
    print(f"trim_code = {code}")

    # take the search's decision edges as the part-to-part trimming error
    here = trim.frequency(code, 0.9)
    neighbours = [other for other in (code - 1, code + 1) if 0 <= other <= 15]
    edges = [(here + trim.frequency(other, 0.9)) / 2 for other in neighbours]
    targets = {"nominal": carrier.TARGET_HZ}
    targets.update({f"edge{index}": edge for index, edge in enumerate(edges)})
    for name, target in targets.items():
        progress(f"trim: target {name} {target / 1e9:.5f} GHz")

    # hold the code over the crossings of temperature and supply
    needed = {}
    for temp, vdd in ((TRIM_TEMP, TRIM_VDD),) + CROSSINGS:
        runs = carrier.Carrier(folder, temp=temp, vdd=vdd)
        for name, target in targets.items():
            vtune = needed_vtune(runs, code, target)
            needed[f"{name}_{temp:g}C_{vdd:g}V"] = vtune
            progress(f"trim: {name} at {temp:g} C, {vdd:g} V needs Vtune {vtune:.3f} V")
        nominal = needed[f"nominal_{temp:g}C_{vdd:g}V"]
        tag = f"{'m' if temp < 0 else ''}{abs(temp):g}c_{round(vdd * 100)}"
        print(f"vtune_{tag}_v = {nominal:.4f}")

    # report the extremes over every target and crossing
    name, lowest = search.worst(needed, "min")
    progress(f"trim: lowest Vtune at {name}")
    search.report("vtune_min_v", lowest)
    name, highest = search.worst(needed, "max")
    progress(f"trim: highest Vtune at {name}")
    search.report("vtune_max_v", highest)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, search.SearchError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
