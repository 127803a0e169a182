#---------------------------------------------------------------------
# worst.py  Worst figure over the corners
#---------------------------------------------------------------------
import math
from collections.abc import Mapping

from spar_measure.errors import MeasureError

SENSES = ("max", "min")


def worst(values, sense):
    """(corner, figure) of the worst corner, the largest for "max"."""
    if sense not in SENSES:
        raise ValueError(f"sense must be 'max' or 'min', not {sense!r}")
    pairs = list(values.items()) if isinstance(values, Mapping) else list(values)
    if not pairs:
        raise MeasureError("no figures to compare")

    figures = {}
    for pair in pairs:
        try:
            corner, figure = pair
            figure = float(figure)
        except (TypeError, ValueError):
            raise MeasureError(f"expected a (corner, figure) pair, not {pair!r}") from None
        if math.isnan(figure):
            raise MeasureError(f"figure at {corner} is NaN")
        if corner in figures:
            raise MeasureError(f"corner {corner} is given twice")
        figures[corner] = figure

    # Equal figures go to the corner whose name sorts first, so the answer
    # never depends on the order of the input.
    extreme = max(figures.values()) if sense == "max" else min(figures.values())
    corner = min((corner for corner, figure in figures.items() if figure == extreme), key=str)
    return corner, extreme
