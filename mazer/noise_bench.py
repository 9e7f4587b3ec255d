"""Input-referred noise per sample at the four sampling events."""

import math
import re
from dataclasses import dataclass

import numpy as np

from mazer import spice
from mazer.framedeck import inline
from mazer.noise import (GROUPS, charge_spectrum, checked_devices, flatten, last_decade, noise_groups,
                         paired_variance, read_raw, real_gain, sense_switch, source_device, top_net,
                         weighted_variance)
from mazer.phase_edges import TABLE

HALF_CYCLE_S = 31.25e-9
FRAME = 64
RT_OHM = 1.0e6
CODE = 32
DC_PATH_OHM = 100e6
# Island runs close the islands through 1 Gohm, because the 100 Mohm path's current
# reaches a percent of the island's own at the ac frequency.
GAIN_PATH_OHM = 1e9
CENTRE_V = 0.9
GAIN_HZ = 1e6
# Charge gains are read at 10 kHz, because the amplifiers lag by several degrees at
# 1 MHz, and the 1 Gohm paths then shift the phase by about 0.5% only.
CHARGE_HZ = 10e3
SWEEP = "dec 20 1k 100g"
TAIL_LIMIT = 0.01
TOP = "cells/mazer_lux.spice"
CELLS = ["bias", "ota_int", "integrator", "ota_cds", "cds"]
AMPLIFIERS = ("ota_int", "ota_cds")
CELL_GROUPS = {"bias": "bias", "integrator": "switches", "cds": "switches"}

# frame timing table in half cycles, closed from and to
PHASES = {name: (round(2 * start), round(2 * end)) for name, (start, end) in TABLE.items() if name != "valid"}
VALID = tuple(round(2 * edge) for edge in TABLE["valid"])

# sampling events in half cycles, counted on into the next frame
EVENTS = {
    "sample1": 32,
    "int_in": 64,
    "sample2": 68,
    "hold": 64 + VALID[1],
}


@dataclass(frozen=True)
class Island:
    block: str
    nets: tuple
    other: str
    gates: tuple


# Each switch event freezes the charge on an island of its block. The opening switch
# joins the island's first net to `other` and is driven from one of `gates`.
ISLANDS = {
    "sample1": Island("cds", ("s", "a"), "out", ("az_g",)),
    "int_in": Island("integrator", ("sum", "l"), "in", ("in_g",)),
    "sample2": Island("cds", ("s",), "a", ("trk_g",)),
}

# Sample 1's gain is read at half cycle 34, once fbo has moved from VREF to OUT. Just
# after cds_az opens ota_cds has no feedback, and the island's charge does not change
# while fbo moves, because only Cfb's far plate switches.
GAIN_SLOTS = {"sample1": 34}

# amplifier outputs held still while an island's capacitance is measured
HELD = [("cds", "out"), ("integrator", "out_int")]

# Slow noise that two events share cancels at OUT when it arrives there with opposite
# signs. Each entry names the partner and the sign of the shared part in the event's
# own frozen quantity and in the partner's, with q the charge into the island:
#   sample 1   q = (Cs + Cd + Cfb + Cin) V(s) - Cs V(out_int)
#   int_in     q = -Cf V(out_int)
#   sample 2   q = Cs V(out_int) - Cs V(s)
#   hold       V(out) = (Cfb + Cd + Cin)/Cfb V(s)
# V(out_int) carries the slow noise of the rest. ota_cds's own noise is not paired here,
# see CDS_EVENTS.
PARTNERS = {
    ("sample1", "rest"): ("int_in", -1, -1),
    ("int_in", "rest"): ("sample1", -1, -1),
    ("int_in", "ota_cds"): ("sample1", -1, -1),
    ("sample2", "rest"): ("sample1", 1, -1),
    ("hold", "rest"): ("sample1", 1, 1),
}

# ota_cds's input noise v reaches OUT through the charge on S at three events. With C1
# the island at sample 1 and C2 the island of S alone at sample 2,
#   Cfb V(out) = -C1 v(sample 1) + (C1 - C2) v(sample 2) + C2 v(hold)
# so its offset and slow noise cancel, and each event's spectrum is weighted by
# 1 + sum over the other two of (their coefficient / its own) cos(2 pi f delay).
CDS_EVENTS = ("sample1", "sample2", "hold")


def cds_coefficients(islands):
    """OUT per volt of ota_cds's input noise at each of its events, times Cfb."""
    first, second = islands["sample1"], islands["sample2"]
    if not first > second > 0:
        raise spice.ReadingError(f"islands of {first:.4g} and {second:.4g} F: sample 1's must hold sample 2's")
    return {"sample1": -first, "sample2": first - second, "hold": second}


def closed(window, slot):
    start, end = window
    slot %= FRAME
    if start < end:
        return start <= slot < end
    return slot >= start or slot < end


def state(slot):
    """Every switch phase in one half cycle of the frame."""
    return {name: closed(window, slot) for name, window in PHASES.items()}


def event_states(event):
    """The switch states just before and just after an event."""
    instant = EVENTS[event]
    return state(instant - 1), state(instant)


def top_pins():
    text = inline(TOP)
    match = re.search(r"^\.subckt\s+mazer_lux\s+(.*?)\n(?!\+)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise spice.ReadingError(f"{TOP} has no mazer_lux subcircuit")
    return match.group(1).replace("\n+", " ").split()


def instance(phases):
    """The top cell's instance with every phase pin held high or low."""
    nodes = {"in": "in", "vref": "vref", "out": "out", "ibias": "ibias", "vdd": "vdd", "vss": "0"}
    for bit in range(6):
        nodes[f"trim{bit}"] = "high" if CODE >> bit & 1 else "low"
    for name, level in phases.items():
        nodes[name] = "high" if level else "low"
    pins = top_pins()
    missing = [pin for pin in pins if pin not in nodes]
    if missing or len(pins) != len(nodes):
        raise spice.ReadingError(f"{TOP} pins do not match the bench: {' '.join(missing) or len(pins)}")
    return "Xlux " + " ".join(nodes[pin] for pin in pins) + " mazer_lux\n"


def dc_paths(phases, ohms=DC_PATH_OHM):
    """Noiseless bench resistors that close the states without a dc path, far below the sample rate.

    A noiseless source in series centres OUT_INT and OUT in their ranges. While
    int_in is closed the integrator's path carries the shunt's current, so it keeps
    the smaller value and its source makes up the drop.
    """
    lines = []
    if not phases["int_rst"]:
        resistor, shunt = ohms, ""
        if phases["int_in"]:
            resistor, shunt = DC_PATH_OHM, f" + (vpd - vref)/1g*{DC_PATH_OHM:g}"
        lines += [f"Rdc_int xlux.out_int int_centre {resistor:g} noisy=0\n",
                  f"Vdc_int int_centre xlux.sum dc {{{CENTRE_V} - vref{shunt}}}\n"]
    if not phases["cds_az"]:
        lines += [f"Rdc_cds out cds_centre {ohms:g} noisy=0\n",
                  f"Vdc_cds cds_centre xlux.s dc {{{CENTRE_V} - vref}}\n"]
    return "".join(lines)


def circuit(corner, title, phases, photodiode_ac=0, ohms=DC_PATH_OHM, netlist=None):
    return "".join([
        f"* Mazer-Lux noise, {title}\n",
        corner.header,
        corner.netlist if netlist is None else netlist,
        inline(TOP),
        f"""
Vdd vdd 0 {{vdd}}
Vhigh high 0 {{vdd}}
Vlow low 0 0
Vvref vref_source 0 {{vref}}
Rvref vref_source vref 100
Vvpd vpd 0 {{vpd}}
Iibias vdd ibias 5u
Ribias vdd ibias 10meg
Ipd vpd in dc 0 ac {photodiode_ac}
Cpd vpd in 2p
Rpd vpd in 1g
Cadc out 0 2p
""",
        instance(phases),
        dc_paths(phases, ohms),
    ])


def operating_point():
    lines = []
    for name, node in [("out_int", "xlux.out_int"), ("sum", "xlux.sum"), ("s", "xlux.s"), ("out", "out")]:
        lines.append(f"let op_{name} = v({node})\necho op_{name}_v = $&op_{name}\n")
    return "".join(lines)


def noise_commands(output, source, readings=""):
    """A .noise sweep of one node, written out as an ASCII raw file."""
    return "".join([
        ".control\nset num_threads=1\nop\n",
        readings,
        f"noise v({output}) {source} {SWEEP} 1\n",
        "setplot noise1\nset filetype=ascii\nwrite spectra.raw\n",
        "echo noise_done = 1\n.endc\n.end\n",
    ])


def probe_commands(reads, hertz=GAIN_HZ):
    """One ac point, printing the real and imaginary parts of each node read."""
    lines = [".control\nset num_threads=1\n", f"ac lin 1 {hertz:g} {hertz:g}\n"]
    for index, node in enumerate(reads):
        lines.append(f"let re{index} = real(v({node}))\nlet im{index} = imag(v({node}))\n"
                     f"echo v{index}_re = $&re{index}\necho v{index}_im = $&im{index}\n")
    return "".join(lines) + ".endc\n.end\n"


def probe(folder, name, body, reads, hertz=GAIN_HZ):
    """Run one ac point and return each node's phasor."""
    wanted = [f"v{index}_{part}" for index in range(len(reads)) for part in ("re", "im")]
    values = spice.run(folder / name, name, body + probe_commands(reads, hertz), wanted)
    return [complex(values[f"v{index}_re"], values[f"v{index}_im"]) for index in range(len(reads))]


def island_capacitance(phasors, hertz=GAIN_HZ, spread=0.02):
    """The island's capacitance from the voltages that 1 A of ac current into its first net gives.

    Every net of the island must move with the first, to catch an island that the
    switch states have split.
    """
    first = phasors[0]
    for index, other in enumerate(phasors[1:], 1):
        if abs(other - first) > spread * abs(first):
            raise spice.ReadingError(f"island net {index} moves {abs(other / first):.3g} times the first, "
                                     "so the island is not one node")
    capacitance = real_gain(1 / (2j * math.pi * hertz * first), "island capacitance")
    if not capacitance > 0:
        raise spice.ReadingError(f"island capacitance {capacitance:.4g} F is not positive")
    return capacitance


def charge_gain(phasor, hertz=CHARGE_HZ):
    """The held output's volts per coulomb put on the island, from the output phasor for 1 A into it."""
    return real_gain(2j * math.pi * hertz * phasor, "charge gain")


class Design:
    """The simulated netlist's nets, devices and noise groups."""

    def __init__(self, corner):
        self.corner = corner
        devices, self.instances = flatten(circuit(corner, "design", state(0)))
        schematic = "".join(inline(f"cells/{cell}.spice") for cell in CELLS)
        self.groups = noise_groups(devices, self.instances, schematic, AMPLIFIERS, CELL_GROUPS)
        self.paths = set(self.groups)

    def net(self, block, net):
        return top_net(self.instances, block, net)

    def group(self, source):
        """The block and noise group of one noise source."""
        return self.groups[source_device(source, self.paths)]


def island_figures(design, event):
    """Island capacitance and charge gain to the held output, from ac runs just after the event."""
    corner, island = design.corner, ISLANDS[event]
    _, after = event_states(event)
    nets = [design.net(island.block, net) for net in island.nets]
    probe_line = f"Iprobe 0 {nets[0]} dc 0 ac 1\n"
    held = "".join(f"Cheld{index} {design.net(block, net)} 0 1\n" for index, (block, net) in enumerate(HELD))
    still = circuit(corner, f"island capacitance just after {event}", after, ohms=GAIN_PATH_OHM)
    capacitance = island_capacitance(probe(corner.folder, f"island_{event}", still + held + probe_line, nets))
    settled = state(GAIN_SLOTS[event]) if event in GAIN_SLOTS else after
    loose = circuit(corner, f"charge gain after {event}", settled, ohms=GAIN_PATH_OHM)
    (out,) = probe(corner.folder, f"gain_{event}", loose + probe_line, ["out"], CHARGE_HZ)
    return capacitance, charge_gain(out)


def dc_sense(phases, island):
    """Sources whose summed voltage is minus the current that the bench's dc paths put into the island.

    Returns the lines and the reference node of the sum, "0" when no dc path
    lands on the island.
    """
    lines, node = [], "0"
    for line in dc_paths(phases).splitlines():
        name, _, landing = line.split()[:3]
        if name.lower().startswith("vdc") and landing in island:
            lines.append(f"Hsense_{name} {name}_sense {node} {name} -1\n")
            node = f"{name}_sense"
    return "".join(lines), node


def event_spectra(design, event):
    """Each device's spectrum of the event's frozen quantity: charge for a switch event, V(out) for the hold."""
    corner = design.corner
    before, _ = event_states(event)
    netlist, output, extra = None, "out", ""
    if event in ISLANDS:
        island = ISLANDS[event]
        netlist = sense_switch(corner.netlist, island.block, island.nets[0], island.other, island.gates, event)

        # add the dc path's current, so the island's charge stays finite at low frequency
        extra, reference = dc_sense(before, {design.net(island.block, net) for net in island.nets})
        output = design.net(island.block, f"isense_{event}")
        if reference != "0":
            output += f", {reference}"
    folder = corner.folder / event
    deck = (circuit(corner, f"{event}, switches just before it", before, photodiode_ac=1, netlist=netlist)
            + extra + noise_commands(output, "ipd", operating_point()))
    point = spice.run(folder, event, deck, ["noise_done", "op_out_int_v", "op_out_v"])
    print(f"{event}: OUT_INT at {point['op_out_int_v']:.3f} V, OUT at {point['op_out_v']:.3f} V", flush=True)
    if "Using SPARSE" not in (folder / f"{event}.log").read_text():
        raise spice.ReadingError(f"{event}: .noise must run on the default sparse solver, because KLU breaks it")
    freq, _, devices = checked_devices(read_raw(folder / "spectra.raw"))
    if not any(device.endswith(".rbody") and psd.max() > 0 for device, psd in devices.items()):
        raise spice.ReadingError(f"{event}: the poly resistors make no noise")
    if event in ISLANDS:
        devices = {device: charge_spectrum(freq, psd) for device, psd in devices.items()}
    return freq, devices


def pairing(block):
    return "ota_cds" if block == "ota_cds" else "rest"


def device_variances(event, freq, spectra, gains, blocks, coefficients, band=None):
    """Each noise source's share of the held output's variance from one event, in V^2.

    gains holds each event's gain from its frozen quantity to OUT, blocks each
    source's block and coefficients ota_cds's weights of cds_coefficients. band
    picks the points of the sweep to integrate over.
    """
    gain = gains[event]
    result = {}
    for source, psd in spectra.items():
        points, values = (freq, psd) if band is None else (freq[band], psd[band])
        block = pairing(blocks[source])
        if block == "ota_cds" and event in CDS_EVENTS:
            own = coefficients[event]
            partners = [(delay(event, other), coefficients[other] / own) for other in CDS_EVENTS if other != event]
            variance = weighted_variance(points, values, partners)
        else:
            other, own_sign, other_sign = PARTNERS[(event, block)]
            sign = int(np.sign(own_sign * other_sign * gain * gains[other]))
            variance = paired_variance(points, values, delay(event, other), sign)
        result[source] = gain ** 2 * variance
    return result


def delay(event, partner):
    return abs(EVENTS[event] - EVENTS[partner]) * HALF_CYCLE_S


def split(variances, groups):
    """Each noise group's share of one event's variance."""
    whole = sum(variances.values())
    shares = dict.fromkeys(GROUPS, 0.0)
    for source, variance in variances.items():
        shares[groups[source]] += variance / whole
    return shares


def breakdown(variances, groups, top=6):
    """Lines giving each group's share of one event and its largest sources."""
    whole = sum(variances.values())
    shares = split(variances, groups)
    lines = ["  " + ", ".join(f"{name} {100 * shares[name]:.1f}%" for name in GROUPS)]
    for source in sorted(variances, key=variances.get, reverse=True)[:top]:
        share, rms = 100 * variances[source] / whole, 1e3 * math.sqrt(max(variances[source], 0))
        lines.append(f"  {source:<32} {groups[source]:<17} {share:5.1f}%  {rms:.4f} mV")
    return lines


def tail_share(event, freq, spectra, gains, blocks, coefficients):
    """The share of an event's variance that lies in the sweep's last decade."""
    whole = sum(device_variances(event, freq, spectra, gains, blocks, coefficients).values())
    if not whole > 0:
        raise spice.ReadingError(f"{event}: no noise at the output")
    band = last_decade(freq)
    return sum(device_variances(event, freq, spectra, gains, blocks, coefficients, band).values()) / whole


def check_tails(tails, limit=TAIL_LIMIT):
    """Print each event's share in the sweep's last decade, and fail when one is above the limit."""
    for event, tail in tails.items():
        print(f"{event}: {100 * tail:.3g}% of the variance in the sweep's last decade", flush=True)
    wide = [event for event, tail in tails.items() if not tail <= limit]
    if wide:
        raise spice.ReadingError(f"{', '.join(wide)}: more than {100 * limit:g}% of the variance lies in the "
                                 "sweep's last decade, so the sweep does not hold the event's noise")


def group_table(results):
    """Lines giving each group's share of every event and of the whole estimate."""
    whole = sum(sum(variances.values()) for variances, _ in results.values())
    lines = ["group              " + "".join(f"{event:>10}" for event in results) + "     total"]
    for name in GROUPS:
        row = [split(variances, groups)[name] for variances, groups in results.values()]
        part = sum(variance for variances, groups in results.values()
                   for source, variance in variances.items() if groups[source] == name)
        lines.append(f"{name:<19}" + "".join(f"{100 * value:9.1f}%" for value in row) + f"{100 * part / whole:9.1f}%")
    return lines


def main():
    corner = spice.Corner()
    print("Estimate from .noise with the switches held at each sampling event. ngspice has no "
          "periodic noise analysis and its devices are silent in transient.", flush=True)
    design = Design(corner)

    # measure each island and its gain to OUT
    gains, islands = {"hold": 1.0}, {}
    for event in ISLANDS:
        capacitance, gain = island_figures(design, event)
        gains[event], islands[event] = gain, capacitance
        print(f"{event}: island {1e12 * capacitance:.4g} pF, {gain * capacitance:.4g} V at OUT per V on it",
              flush=True)
    coefficients = cds_coefficients(islands)

    # run .noise at each event
    results, tails, report = {}, {}, []
    for event in EVENTS:
        freq, spectra = event_spectra(design, event)
        blocks, groups = {}, {}
        for source in spectra:
            blocks[source], groups[source] = design.group(source)
        variances = device_variances(event, freq, spectra, gains, blocks, coefficients)
        tails[event] = tail_share(event, freq, spectra, gains, blocks, coefficients)
        results[event] = (variances, groups)
        rms = math.sqrt(sum(variances.values()))
        heading = f"{event}: {1e3 * rms:.4f} mV at OUT"
        if event in ISLANDS:
            heading += f", {1e15 * rms / abs(gains[event]):.4g} fC rms on {1e12 * islands[event]:.4g} pF"
        report += [heading, *breakdown(variances, groups)]

    # check the sweep, then report events, groups and total
    check_tails(tails)
    report += ["", *group_table(results)]
    (corner.folder / "breakdown.txt").write_text("\n".join(report) + "\n")
    print("\n".join(report), flush=True)
    total = sum(sum(variances.values()) for variances, _ in results.values())
    for event, (variances, _) in results.items():
        print(f"{event}_mv = {1e3 * math.sqrt(sum(variances.values())):.4g}", flush=True)
    print(f"in_rms_na = {1e9 * math.sqrt(total) / RT_OHM:.4g}", flush=True)


if __name__ == "__main__":
    main()
