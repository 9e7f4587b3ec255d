"""Sampled noise from .noise spectra."""

import re
from pathlib import Path

import numpy as np

from mazer.readings import ReadingError

MOSFET = re.compile(r"^onoise\.m\.(.+)\.msky130_fd_pr__\w+$")
RESISTOR = re.compile(r"^onoise_r\.(.+)$")
BENCH = re.compile(r"^onoise_(r\w+)$")
PART = re.compile(r"_(1overf|thermal)$")


def check_spectrum(freq, psd):
    """Return frequency and spectrum as arrays, or raise ValueError."""
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq.shape != psd.shape or freq.ndim != 1 or len(freq) < 2:
        raise ValueError("frequency and spectrum must be equal-length vectors")
    if np.any(~np.isfinite(freq)) or np.any(np.diff(freq) <= 0) or freq[0] < 0:
        raise ValueError("frequencies must be positive and rising")
    if np.any(~np.isfinite(psd)) or np.any(psd < 0):
        raise ValueError("spectrum has a negative or non-finite value")
    return freq, psd


def cosine_integral(freq, psd, delay):
    """Integral of psd cos(2 pi f delay) df, psd taken as linear between points.

    Each segment is integrated in closed form, so a cosine far faster than the
    frequency grid averages out instead of aliasing.
    """
    omega = 2 * np.pi * delay
    low, high = freq[:-1], freq[1:]
    start, stop = psd[:-1], psd[1:]
    slope = (stop - start) / (high - low)
    exact = (start * (np.sin(omega * high) - np.sin(omega * low)) / omega
             + slope * ((high - low) * np.sin(omega * high) / omega
                        + (np.cos(omega * high) - np.cos(omega * low)) / omega ** 2))
    # Fall back to the trapezoid where the cosine hardly turns, to avoid cancellation.
    trapezoid = 0.5 * (high - low) * (start * np.cos(omega * low) + stop * np.cos(omega * high))
    fine = omega * (high - low) < 1e-2
    return float(np.sum(np.where(fine, trapezoid, exact)))


def paired_variance(freq, psd, delay=None, sign=-1):
    """Variance of one frozen sample in V^2, given the partner sample that shares its slow noise.

    psd is the one-sided spectrum in V^2/Hz. A partner `delay` seconds away whose
    shared part reaches the output with the opposite sign (sign -1) weights the
    spectrum by 1 - cos(2 pi f delay) = 2 sin^2(pi f delay), the same sign by
    1 + cos(2 pi f delay). With no partner (delay None) the whole spectrum counts.
    """
    freq, psd = check_spectrum(freq, psd)
    plain = float(np.trapezoid(psd, freq))
    if delay is None:
        return plain
    if not delay > 0:
        raise ValueError("delay must be positive")
    if sign not in (-1, 1):
        raise ValueError("sign must be +1 or -1")
    return plain + sign * cosine_integral(freq, psd, delay)


def sampled_variance(freq, psd, delay):
    """Variance of the difference of two samples `delay` apart, in V^2 (weight 4 sin^2(pi f delay))."""
    return 2 * paired_variance(freq, psd, delay, -1)


def frozen_variance(freq, psd, delay):
    """One of a pair of samples `delay` apart with opposite signs (weight 2 sin^2(pi f delay))."""
    return paired_variance(freq, psd, delay, -1)


def total(terms):
    """Root sum of squares of independent rms terms."""
    values = np.asarray(list(terms), dtype=float)
    if values.size == 0 or np.any(values < 0) or np.any(~np.isfinite(values)):
        raise ValueError("terms must be finite and non-negative")
    return float(np.sqrt(np.sum(values ** 2)))


def island_gains(responses):
    """Fit V(out) - V(s) = G V(s) - k V(out_int) to the ac phasors of a frozen island.

    responses holds one (out, s, out_int) triple of complex phasors per excitation.
    G is the island's capacitance against Cfb, k is Cs/Cfb, and g = G/k weights
    V(s) against V(out_int) in the charge that sample 1 freezes.
    """
    rows, rhs, pairs = [], [], []
    for out, node, source in responses:
        values = np.array([out, node, source], dtype=complex)
        if np.any(~np.isfinite(values)):
            raise ValueError("a phasor is not finite")
        # Scale each excitation to unit size, so the one with the larger response does not outvote the other.
        scale = np.abs(values).max()
        if not scale > 0:
            raise ValueError("an excitation gave no response")
        out, node, source = values / scale
        pairs.append([node, -source])
        rows += [[node.real, -source.real], [node.imag, -source.imag]]
        rhs += [(out - node).real, (out - node).imag]
    rows, rhs = np.array(rows), np.array(rhs)
    if len(pairs) < 2:
        raise ValueError("two independent excitations are needed")
    spread = np.linalg.svd(np.array(pairs), compute_uv=False)
    if not spread[-1] > 1e-3 * spread[0]:
        raise ValueError("the excitations do not move V(s) and V(out_int) independently")
    (island, ratio), *_ = np.linalg.lstsq(rows, rhs, rcond=None)
    residual = np.linalg.norm(rows @ [island, ratio] - rhs) / np.linalg.norm(rhs)
    if residual > 0.02:
        raise ValueError(f"the island's charge balance does not fit ({100 * residual:.2g}% left)")
    if not (island > 0 and ratio > 0):
        raise ValueError(f"island gains G = {island:.4g}, k = {ratio:.4g} must be positive")
    return float(island), float(ratio)


def node_ratio(numerator, denominator):
    """The real ratio of two phasors that a capacitive divider ties together."""
    if complex(denominator) == 0:
        raise ValueError("phasor ratio has a zero denominator")
    ratio = complex(numerator) / complex(denominator)
    if not np.isfinite(ratio) or abs(ratio.imag) > 0.05 * abs(ratio.real) or ratio.real <= 0:
        raise ValueError(f"phasor ratio {ratio:.4g} is not a positive capacitive ratio")
    return ratio.real


def read_raw(path):
    """Read one plot of an ngspice ASCII raw file into a dict of real vectors."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReadingError(f"cannot read {path}: {error}") from error
    head, marker, body = text.partition("\nValues:\n")
    fields = dict(re.findall(r"^(No\. Variables|No\. Points|Flags):\s*(.+)$", head, re.MULTILINE))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise ReadingError(f"{path}: no variable or point count") from error
    if not marker or fields.get("Flags", "").strip() != "real":
        raise ReadingError(f"{path}: not a real ASCII raw plot")
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+.*$", head.split("\nVariables:\n", 1)[-1], re.MULTILINE)
    if len(names) != count:
        raise ReadingError(f"{path}: {len(names)} variable names for {count} variables")
    try:
        values = np.array(body.split(), dtype=float)
    except ValueError as error:
        raise ReadingError(f"{path}: garbled value: {error}") from error
    if values.size != points * (count + 1):
        raise ReadingError(f"{path}: {values.size} numbers for {points} points of {count} variables")
    table = values.reshape(points, count + 1)
    if np.any(table[:, 0] != np.arange(points)):
        raise ReadingError(f"{path}: point numbers out of order")
    return {name: table[:, index + 1] for index, name in enumerate(names)}


def device_spectra(vectors):
    """Each noisy device's output spectrum in V^2/Hz, from the vectors of a noise1 plot."""
    devices = {}
    for name, values in vectors.items():
        match = MOSFET.match(name) or RESISTOR.match(name) or BENCH.match(name)
        if not match or name == "onoise_spectrum" or PART.search(name):
            continue
        device = match.group(1)
        devices[device] = devices.get(device, 0) + np.asarray(values, dtype=float) ** 2
    return devices


def checked_devices(vectors, tolerance=0.01):
    """Device spectra whose sum must give the plot's total output spectrum."""
    for name in ("frequency", "onoise_spectrum"):
        if name not in vectors:
            raise ReadingError(f"noise plot has no {name}")
    freq, psd = check_spectrum(vectors["frequency"], vectors["onoise_spectrum"] ** 2)
    devices = device_spectra(vectors)
    if not devices:
        raise ReadingError("noise plot has no device contributions")
    summed = sum(devices.values())
    if np.any(np.abs(summed - psd) > tolerance * psd + 1e-40):
        worst = float(np.max(np.abs(summed - psd) / np.maximum(psd, 1e-40)))
        raise ReadingError(f"device spectra differ from the total by up to {100 * worst:.3g}%")
    return freq, psd, devices
