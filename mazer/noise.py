"""Sampled noise from .noise runs."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from mazer.readings import ReadingError

MOSFET = re.compile(r"^onoise\.m\.(.+)\.msky130_fd_pr__\w+$")
RESISTOR = re.compile(r"^onoise_r\.(.+)$")
BENCH = re.compile(r"^onoise_(r\w+)$")
PART = re.compile(r"_(1overf|thermal)$")

NOISY = ("mosfet", "resistor", "diode")
GROUPS = ["folding sinks", "mirror loads", "input pairs", "nulling resistors", "second stages", "switches",
          "bias", "bench sources"]
SUPPLIES = {"vdd", "vss"}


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


def charge_spectrum(freq, current_psd):
    """Spectrum of the charge that a noise current carries, in C^2/Hz, from its spectrum in A^2/Hz."""
    freq, current_psd = check_spectrum(freq, current_psd)
    if not freq[0] > 0:
        raise ValueError("a charge spectrum needs frequencies above zero")
    return current_psd / (2 * np.pi * freq) ** 2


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
    """Variance of one frozen sample, given the partner sample that shares its slow noise.

    psd is the one-sided spectrum of the frozen quantity. A partner `delay` seconds
    away whose shared part reaches the output with the opposite sign (sign -1)
    weights the spectrum by 1 - cos(2 pi f delay) = 2 sin^2(pi f delay), the same
    sign by 1 + cos(2 pi f delay). With no partner (delay None) the whole spectrum counts.
    """
    if delay is None:
        return weighted_variance(freq, psd, [])
    if not delay > 0:
        raise ValueError("delay must be positive")
    if sign not in (-1, 1):
        raise ValueError("sign must be +1 or -1")
    return weighted_variance(freq, psd, [(delay, sign)])


def weighted_variance(freq, psd, partners):
    """Variance of one frozen sample whose slow noise is shared with several others.

    partners holds, for each other sample, its delay in seconds and the ratio of its
    coefficient at the output to this sample's own. The spectrum is weighted by
    1 + sum of ratio cos(2 pi f delay).
    """
    freq, psd = check_spectrum(freq, psd)
    variance = float(np.trapezoid(psd, freq))
    for delay, ratio in partners:
        if not delay > 0 or not np.isfinite(ratio):
            raise ValueError(f"a partner {delay!r} s away with ratio {ratio!r} cannot be weighted")
        variance += ratio * cosine_integral(freq, psd, delay)
    return variance


def sampled_variance(freq, psd, delay):
    """Variance of the difference of two samples `delay` apart (weight 4 sin^2(pi f delay))."""
    return 2 * paired_variance(freq, psd, delay, -1)


def frozen_variance(freq, psd, delay):
    """One of a pair of samples `delay` apart with opposite signs (weight 2 sin^2(pi f delay))."""
    return paired_variance(freq, psd, delay, -1)


def last_decade(freq):
    """The points of a sweep that lie in its last decade."""
    freq = np.asarray(freq, dtype=float)
    inside = freq >= freq[-1] / 10
    if inside.sum() < 2 or inside.all():
        raise ValueError("the sweep must span more than a decade with points in the last one")
    return inside


def total(terms):
    """Root sum of squares of independent rms terms."""
    values = np.asarray(list(terms), dtype=float)
    if values.size == 0 or np.any(values < 0) or np.any(~np.isfinite(values)):
        raise ValueError("terms must be finite and non-negative")
    return float(np.sqrt(np.sum(values ** 2)))


def real_gain(phasor, what, spread=0.05):
    """The real part of a phasor that a settled capacitive circuit makes nearly real."""
    phasor = complex(phasor)
    if not np.isfinite(phasor) or phasor.real == 0 or abs(phasor.imag) > spread * abs(phasor.real):
        raise ReadingError(f"{what} {phasor:.4g} is not a settled real figure")
    return phasor.real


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
    """Each noisy device's output spectrum, from the vectors of a noise1 plot."""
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


# netlist reading

@dataclass
class Element:
    name: str
    kind: str
    nets: list
    model: str = ""
    lines: tuple = (0, 0)
    words: list = field(default_factory=list)


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list
    lines: tuple = (0, 0)


@dataclass
class Device:
    path: str
    kind: str
    model: str
    nets: list
    local: list
    block: str
    parent: str


def logical_lines(text):
    """Deck lines with comments dropped and '+' continuations joined, each with its physical line span."""
    lines, control = [], False
    for number, raw in enumerate(text.splitlines()):
        stripped = re.split(r"\s\$|;", raw, maxsplit=1)[0].strip()
        head = stripped.split()[0].lower() if stripped else ""
        if head in (".control", ".endc"):
            control = head == ".control"
            continue
        if control:
            continue
        if stripped.startswith("+") and lines:
            words, start, _ = lines[-1]
            lines[-1] = (words + stripped[1:].split(), start, number + 1)
        elif stripped and not stripped.startswith("*"):
            lines.append((stripped.split(), number, number + 1))
    return lines


def element_kind(words, blocks):
    """The kind of one element line, from its letter and, for an X line, its model."""
    letter = words[0][0].lower()
    if letter == "x":
        model = model_of(words)
        if model in blocks:
            return "block"
        for part, kind in (("fet", "mosfet"), ("__res_", "resistor"), ("__cap_", "capacitor"),
                           ("__diode_", "diode")):
            if part in model:
                return kind
        return "other"
    return {"m": "mosfet", "r": "resistor", "c": "capacitor", "d": "diode", "v": "source", "i": "source"}.get(
        letter, "other")


def model_of(words):
    terminals = [word for word in words[1:] if "=" not in word]
    return terminals[-1].lower() if terminals else ""


def element_nets(words, kind):
    """An element's terminal nets in the order of its line."""
    letter = words[0][0].lower()
    if letter == "x":
        terminals = [word.lower() for word in words[1:] if "=" not in word]
        return terminals[:-1]
    count = {"m": 4, "e": 4, "g": 4}.get(letter, 2)
    if letter in "eg" and any(word.lower().startswith(("vol=", "cur=")) for word in words):
        count = 2
    return [word.lower() for word in words[1:1 + count]]


def parse_netlist(text):
    """The subcircuits of a deck and its top-level elements."""
    lines = logical_lines(text)
    blocks = {words[1].lower() for words, _, _ in lines if words[0].lower() == ".subckt" and len(words) > 1}
    subcircuits, top, current = {}, [], None
    for words, start, end in lines:
        head = words[0].lower()
        if head == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1].lower(), ports, [], (start, end))
            continue
        if head == ".ends":
            if current is None:
                raise ReadingError(f"line {start + 1}: .ends without .subckt")
            current.lines = (current.lines[0], end)
            subcircuits[current.name] = current
            current = None
            continue
        if head.startswith("."):
            continue
        kind = element_kind(words, blocks)
        element = Element(words[0].lower(), kind, element_nets(words, kind),
                          model_of(words) if head[0] == "x" else "", (start, end), words)
        (current.elements if current else top).append(element)
    if current is not None:
        raise ReadingError(f"subcircuit {current.name} has no .ends")
    return subcircuits, top


def flatten(text):
    """Every leaf element of a deck with its full path, its nets in full and in its own block."""
    subcircuits, top = parse_netlist(text)
    devices, instances = [], {}

    def walk(elements, path, mapping, block, depth):
        if depth > 20:
            raise ReadingError(f"{path}: subcircuits nest too deep")

        def resolve(net):
            if net in ("0", "gnd"):
                return "0"
            if net in mapping:
                return mapping[net]
            return f"{path}.{net}" if path else net

        for element in elements:
            full = f"{path}.{element.name}" if path else element.name
            if element.kind == "block":
                child = subcircuits[element.model]
                if len(child.ports) != len(element.nets):
                    raise ReadingError(f"{full}: {len(element.nets)} nets for the {len(child.ports)} ports "
                                       f"of {child.name}")
                inner = {port: resolve(net) for port, net in zip(child.ports, element.nets)}
                instances[full] = (child.name, inner)
                walk(child.elements, full, inner, child.name, depth + 1)
            else:
                devices.append(Device(full, element.kind, element.model, [resolve(net) for net in element.nets],
                                      list(element.nets), block, path))

    walk(top, "", {}, "", 0)
    return devices, instances


def top_net(instances, block, net):
    """The full name of one net of the only instance of a block."""
    found = [path for path, (name, _) in instances.items() if name == block]
    if len(found) != 1:
        raise ReadingError(f"{len(found)} instances of {block}, expected one")
    path = found[0]
    return instances[path][1].get(net, f"{path}.{net}")


# switch sensing

def conducts(element):
    """The two nets that an element's channel or body joins, or None."""
    if element.kind == "mosfet" and len(element.nets) >= 3:
        return {element.nets[0], element.nets[2]}
    if element.kind == "resistor" and len(element.nets) >= 2:
        return {element.nets[0], element.nets[1]}
    return None


def sense_switch(text, block, island, other, gates, label):
    """A copy of the deck with a zero-volt source in series with a switch's channel on the island side.

    The switch is every MOSFET between `island` and `other` whose gate is one of
    `gates` (fingers of one switch share the source), or every resistor between
    them when no gate is named. A current-controlled source puts the switch's
    current into the island on node isense_<label> of the block, 1 V per ampere.
    """
    subcircuits, _ = parse_netlist(text)
    island, other, gates = island.lower(), other.lower(), {gate.lower() for gate in gates}
    if block.lower() not in subcircuits:
        raise ReadingError(f"the netlist has no subcircuit {block}")
    cell = subcircuits[block.lower()]
    between = [element for element in cell.elements if conducts(element) == {island, other}]
    if gates:
        chosen = [element for element in between if element.kind == "mosfet" and element.nets[1] in gates]
    else:
        chosen = [element for element in between if element.kind == "resistor"]
    where = f"{block} between {island} and {other}" + (f", gate on {' or '.join(sorted(gates))}" if gates else "")
    if not chosen:
        raise ReadingError(f"no switch in {where}")
    strangers = [element.name for element in between if element not in chosen]
    if strangers:
        raise ReadingError(f"cannot tell the switch in {where} from {', '.join(strangers)}")

    # rewire the island side of each finger
    sense = f"sense_{label}"
    physical = text.splitlines()
    replaced = {}
    for element in chosen:
        words = list(element.words)
        ends = (1, 3) if element.kind == "mosfet" else (1, 2)
        for index in ends:
            if words[index].lower() == island:
                words[index] = sense
        replaced[element.lines[0]] = (element.lines[1], " ".join(words))

    # add the sense source before .ends
    result = []
    index = 0
    while index < len(physical):
        if index in replaced:
            end, line = replaced[index]
            result.append(line)
            index = end
            continue
        if index == cell.lines[1] - 1:
            result += [f"V{sense} {sense} {island} 0", f"H{sense} isense_{label} 0 V{sense} 1"]
        result.append(physical[index])
        index += 1
    return "\n".join(result) + "\n"


# noise groups

def amplifier_instances(schematic):
    """Each sub-block instance that a cell's schematic places, with the cell nets on its ports."""
    subcircuits, _ = parse_netlist(schematic)
    found = []
    for cell in subcircuits.values():
        for element in cell.elements:
            if element.kind == "block":
                ports = subcircuits[element.model].ports
                found.append((cell.name, element.name, element.model, dict(zip(ports, element.nets))))
    return found


def block_members(devices, instances, schematic):
    """Each device's innermost block and its nets in that block's own names.

    A drawn cell's extraction drops its sub-blocks' instances and names their inner
    nets <instance>_<net> (xamp_fold1). A device of such a cell belongs to the
    sub-block when one of its nets is inner to it, or when every net it touches
    is one the cell wires to the sub-block's ports.
    """
    members = {device.path: (device.block, list(device.local), device.parent) for device in devices}
    for cell, name, block, ports in amplifier_instances(schematic):
        outside = {net: port for port, net in ports.items()}
        for path, (instance_block, _) in instances.items():
            if instance_block != cell or f"{path}.{name}" in instances:
                continue
            for device in devices:
                if device.parent != path:
                    continue
                inner = [net.startswith(f"{name}_") for net in device.local]
                if not any(inner) and not all(net in outside for net in device.local):
                    continue

                # leave wiring capacitance between the sub-block and the cell where it is
                stray = [net for net, flag in zip(device.local, inner) if not flag and net not in outside]
                if stray and device.kind in NOISY:
                    raise ReadingError(f"{device.path} joins {name}'s own nets to {', '.join(stray)}")
                if stray:
                    continue
                local = [net[len(name) + 1:] if flag else outside[net] for net, flag in zip(device.local, inner)]
                members[device.path] = (block, local, f"{path}.{name}")
    return members


def amplifier_groups(parts):
    """The noise group of each device of one amplifier, from its nets in the amplifier's own names.

    parts maps a device to (kind, local nets). The input pair is gated by inp or inn,
    its common channel net is the tail and its other channel nets are the fold
    nodes. The signal path is every net that a channel or resistor reaches from
    the fold nodes, the tail and out without passing a supply.
    """
    pair = {name: nets for name, (kind, nets) in parts.items()
            if kind == "mosfet" and nets[1] in ("inp", "inn")}
    if not pair:
        raise ReadingError("an amplifier without an input pair")
    ends = [{nets[0], nets[2]} for nets in pair.values()]
    common = set.intersection(*ends)
    if len(common) != 1:
        raise ReadingError("the input pair has no single tail")
    tail = common.pop()
    folds = set.union(*ends) - {tail}

    # walk the signal path
    edges = {}
    for name, (kind, nets) in parts.items():
        joined = channel(kind, nets)
        if joined and len(joined) == 2:
            first, second = joined
            edges.setdefault(first, set()).add(second)
            edges.setdefault(second, set()).add(first)
    signal, todo = set(), list(folds | {tail, "out"})
    while todo:
        net = todo.pop()
        if net in signal:
            continue
        signal.add(net)
        if net not in SUPPLIES:
            todo += [neighbour for neighbour in edges.get(net, ()) if neighbour not in signal]

    # find degeneration and compensation nodes
    touching = {}
    for name, (kind, nets) in parts.items():
        for net in set(nets):
            touching.setdefault(net, []).append((kind, nets))
    degeneration = set()
    for net in signal - folds - SUPPLIES - {tail, "out"}:
        around = [channel(kind, nets) for kind, nets in touching[net] if channel(kind, nets)]
        if around and all(len(joined) == 2 and (joined - {net}) <= folds | {"vss"} for joined in around):
            degeneration.add(net)
    compensation = {net for net, items in touching.items()
                    if sum(kind == "resistor" for kind, _ in items) == 1
                    and all(kind in ("resistor", "capacitor") for kind, _ in items) and net not in SUPPLIES}

    groups = {}
    for name, (kind, nets) in parts.items():
        if kind not in NOISY:
            continue
        joined = channel(kind, nets) or set()
        if kind == "resistor" and joined & compensation:
            group = "nulling resistors"
        elif "out" in joined:
            group = "second stages"
        elif name in pair or tail in joined and joined <= {tail, "vdd"}:
            group = "input pairs"
        elif len(joined) == 2 and (joined & folds and len(joined - folds) == 1
                                   and joined - folds <= degeneration | {"vss"}
                                   or joined & degeneration and joined - degeneration <= {"vss"}):
            group = "folding sinks"
        elif not joined & (signal - SUPPLIES):
            group = "bias"
        else:
            group = "mirror loads"
        groups[name] = group
    return groups


def channel(kind, nets):
    if kind == "mosfet":
        return {nets[0], nets[2]}
    if kind == "resistor":
        return {nets[0], nets[1]}
    return None


def noise_groups(devices, instances, schematic, amplifiers, cells):
    """Each device's block and noise group, found from its nets.

    amplifiers names the blocks grouped by their own topology, cells maps every other
    block to its group, and a device outside every block is a bench source.
    """
    members = block_members(devices, instances, schematic)
    kinds = {device.path: device.kind for device in devices}
    result, by_amplifier = {}, {}
    for path, (block, local, parent) in members.items():
        if block in amplifiers:
            by_amplifier.setdefault(parent, {})[path] = (kinds[path], local)
        elif kinds[path] not in NOISY:
            continue
        elif block == "":
            result[path] = ("bench", "bench sources")
        elif block in cells:
            result[path] = (block, cells[block])
        else:
            raise ReadingError(f"{path} sits in {block}, which has no noise group")
    for parent, parts in by_amplifier.items():
        block = members[next(iter(parts))][0]
        for path, group in amplifier_groups(parts).items():
            result[path] = (block, group)
    return result


def source_device(source, paths):
    """The device that a noise source of ngspice's names belongs to, the longest path that prefixes it."""
    words = source.split(".")
    for length in range(len(words), 0, -1):
        candidate = ".".join(words[:length])
        if candidate in paths:
            return candidate
    raise ReadingError(f"noise source {source} belongs to no device of the netlist")
