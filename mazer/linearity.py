"""Nonlinearity against the endpoint line."""

import numpy as np

LOW_A = 50e-9
HIGH_A = 1e-6


def endpoint_deviation_pct(currents, outputs, low=LOW_A, high=HIGH_A):
    """Each reading's signed deviation from the line through the low and high readings, in % of full scale.

    Full scale is the line's rise from zero current to the high current.
    """
    currents = np.asarray(currents, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if currents.shape != outputs.shape or currents.ndim != 1:
        raise ValueError("currents and outputs must be equal-length lists")
    if len(currents) < 3 or not np.all(np.isfinite(outputs)):
        raise ValueError("need at least three finite readings")
    if len(np.unique(currents)) != len(currents):
        raise ValueError("a current is read twice")
    ends = []
    for target in (low, high):
        hits = np.flatnonzero(np.isclose(currents, target, rtol=1e-6, atol=0))
        if len(hits) != 1:
            raise ValueError(f"no reading at {target:g} A")
        ends.append(hits[0])
    slope = (outputs[ends[1]] - outputs[ends[0]]) / (currents[ends[1]] - currents[ends[0]])
    if not slope > 0:
        raise ValueError("output does not rise with current")
    line = outputs[ends[0]] + slope * (currents - currents[ends[0]])
    return 100.0 * (outputs - line) / (slope * high)


def endpoint_nonlinearity_pct(currents, outputs, low=LOW_A, high=HIGH_A):
    """Worst deviation from the line through the low and high readings, in % of full scale."""
    deviation = endpoint_deviation_pct(currents, outputs, low, high)
    currents = np.asarray(currents, dtype=float)
    inside = (currents >= low) & (currents <= high)
    return float(np.abs(deviation[inside]).max())
