"""Figures printed for the sign-off tool, one "name = value" line each."""

import math


class FigureError(ValueError):
    pass


def report(name, value):
    """Print one figure for the sign-off tool."""
    if not math.isfinite(value):
        raise FigureError(f"figure {name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)
