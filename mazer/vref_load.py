"""Current and charge that a frame draws from the VREF pin."""

import numpy as np

from mazer.readings import ReadingError


def vref_load(time, vref_v, source_v, resistance, start, stop):
    """Peak current and charge through the bench's VREF source resistor in [start, stop].

    Positive current flows from the source into the pin. The result holds the peak
    current each way and the charge each way over the window.
    """
    time = np.asarray(time, dtype=float)
    vref_v = np.asarray(vref_v, dtype=float)
    if time.shape != vref_v.shape or time.size < 2:
        raise ReadingError("time and VREF samples differ in length or are too few")
    if not resistance > 0:
        raise ReadingError(f"source resistance {resistance} is not positive")
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise ReadingError(f"no samples between {start:g} and {stop:g} s")
    t = time[window]
    current = (source_v - vref_v[window]) / resistance

    # Integrate each direction apart
    step = np.diff(t)
    into = np.clip(current, 0, None)
    out_of = np.clip(-current, 0, None)
    charge_in = float(np.sum(step * (into[1:] + into[:-1]) / 2))
    charge_out = float(np.sum(step * (out_of[1:] + out_of[:-1]) / 2))
    return {
        "peak_in_a": float(into.max()),
        "peak_out_a": float(out_of.max()),
        "charge_in_c": charge_in,
        "charge_out_c": charge_out,
    }
