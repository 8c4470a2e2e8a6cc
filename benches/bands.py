"""Band coverage and overlap of the whole circuit."""

import sys

from aalic import search
from aalic.ngspice import SimulationError, progress
from benches import carrier

LOW_V, MID_V, HIGH_V = 0.4, 0.9, 1.4
FINE_V = (0.4, 0.65, 0.9, 1.15, 1.4)
WIDE_V = (0.0, 0.2) + FINE_V + (1.6, 1.8)


def main():
    runs = carrier.Carrier(carrier.signoff_folder() / "runs")

    # find the code nearest 2.44 GHz at 0.9 V
    progress("bands: searching the code nearest 2.44 GHz at Vtune 0.9 V")
    nearest = carrier.nearest_code(runs)
    print(f"nearest_code = {nearest}")

    # measure each band's ends around that code and across the 0111 to 1000 step
    codes = sorted({code for code in range(nearest - 2, nearest + 3) if 0 <= code <= 15} | {7, 8})
    runs.frequencies([(code, vtune) for code in codes for vtune in (LOW_V, MID_V, HIGH_V)])
    pairs = [(code, code + 1) for code in range(nearest - 2, nearest + 2)
             if 0 <= code and code + 1 <= 15] + [(7, 8)]

    # overlap of adjacent bands, as a share of the smaller span
    overlaps = {}
    for upper, lower in pairs:
        top_low, top_high = runs.known[(upper, HIGH_V)], runs.known[(upper, LOW_V)]
        bottom_low, bottom_high = runs.known[(lower, HIGH_V)], runs.known[(lower, LOW_V)]
        span = min(top_high - top_low, bottom_high - bottom_low)
        if span <= 0:
            raise SimulationError(f"codes {upper} and {lower}: a band does not fall with Vtune")
        overlaps[f"{upper:04b}_{lower:04b}"] = 100 * (bottom_high - top_low) / span
        print(f"overlap_{upper:04b}_{lower:04b}_pct = {overlaps[f'{upper:04b}_{lower:04b}']:.3f}")
    name, least = search.worst(overlaps, "min")
    progress(f"bands: least overlap between codes {name}")
    search.report("overlap_pct", least)

    # place 2.44 GHz on the codes that reach it, and keep the Vtune nearest 0.9 V
    placed = {}
    for code in range(max(nearest - 1, 0), min(nearest + 1, 15) + 1):
        curve = runs.frequencies([(code, vtune) for vtune in FINE_V])
        if min(curve) <= carrier.TARGET_HZ <= max(curve):
            placed[code] = search.crossing(FINE_V, curve, carrier.TARGET_HZ)
    if not placed:
        # widen the sweep on the nearest code so the miss is measured, not assumed
        curve = runs.frequencies([(nearest, vtune) for vtune in WIDE_V])
        placed[nearest] = search.crossing(WIDE_V, curve, carrier.TARGET_HZ)
    code = min(placed, key=lambda key: abs(placed[key] - MID_V))
    print(f"cover_code = {code}")
    search.report("cover_vtune_v", placed[code])

    # list every band's ends for the datasheet
    for code in codes:
        low, high = runs.known[(code, HIGH_V)], runs.known[(code, LOW_V)]
        progress(f"band {code:04b}: {low / 1e9:.4f} to {high / 1e9:.4f} GHz over Vtune 1.4 to 0.4 V")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, search.SearchError, ValueError) as error:
        print(f"bands: {error}", file=sys.stderr)
        sys.exit(1)
