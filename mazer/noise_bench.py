"""Input-referred noise per sample at the four sampling events."""

import math
import re

import numpy as np

from mazer import spice
from mazer.framedeck import inline
from mazer.noise import checked_devices, island_gains, node_ratio, paired_variance, read_raw

HALF_CYCLE_S = 31.25e-9
FRAME = 64
RT_OHM = 1.0e6
CODE = 32
DC_PATH_OHM = 100e6
# Gain runs close the islands through 1 Gohm, because the 100 Mohm path's current
# reaches a percent of the island's own at the ac frequency.
GAIN_PATH_OHM = 1e9
CENTRE_V = 0.9
GAIN_HZ = 1e6
TOP = "cells/mazer_lux.spice"

# frame timing, closed from and to in half cycles
PHASES = {
    "int_in": (28, 64),
    "int_park": (1, 27),
    "cds_trk": (18, 4),
    "cds_clamp": (5, 17),
    "cds_az": (16, 32),
    "cds_shg": (18, 33),
    "cds_shr": (34, 17),
    "int_rst": (16, 22),
    "int_fb": (23, 17),
    "int_gnd": (18, 21),
    "int_ped": (18, 24),
}
VALID = (5, 15)

# sampling events in half cycles, counted on into the next frame
EVENTS = {
    "sample1": 32,
    "int_in": 64,
    "sample2": 68,
    "hold": 64 + VALID[1],
}

# Each event's sign at OUT, and whether Cs/Cfb scales it.
SIGNS = {"sample1": (1, True), "int_in": (-1, True), "sample2": (1, False), "hold": (1, False)}

# Slow noise that two events share cancels at OUT when it arrives with opposite
# signs. Each entry names the partner and the sign of the shared node in the
# event's own quantity and in the partner's. ota_cds's own noise at sample 2 has
# no partner, because it reaches the held output once, as its offset does.
PARTNERS = {
    ("sample1", "rest"): ("int_in", 1, 1),
    ("sample1", "ota_cds"): ("hold", -1, 1),
    ("int_in", "rest"): ("sample1", 1, 1),
    ("int_in", "ota_cds"): ("sample1", 1, 1),
    ("sample2", "rest"): ("sample1", -1, 1),
    ("sample2", "ota_cds"): None,
    ("hold", "rest"): ("sample1", 1, -1),
    ("hold", "ota_cds"): ("sample1", 1, -1),
}
OWN = "xlux.xcds.xamp."

CATEGORIES = [
    ("ota_int", "xlux.xint.xamp."),
    ("ota_cds", "xlux.xcds.xamp."),
    ("bias", "xlux.xbias."),
    ("integrator switches", "xlux.xint."),
    ("cds switches", "xlux.xcds."),
    ("photodiode shunt", "rpd"),
    ("bench VREF resistor", "rvref"),
    ("bench IBIAS resistor", "ribias"),
]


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


def circuit(corner, title, phases, photodiode_ac=0, ohms=DC_PATH_OHM):
    return "".join([
        f"* Mazer-Lux noise, {title}\n",
        corner.header,
        corner.netlist,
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


def combination(weights):
    """A noiseless source whose voltage is the weighted sum of node voltages."""
    terms = " + ".join(f"({weight:.6g})*v({node})" for node, weight in weights.items())
    return f"Ecomb comb 0 vol='{terms}'\n"


def noise_deck(corner, event, weights):
    before, _ = event_states(event)
    return "".join([
        circuit(corner, f"{event}, switches just before it", before, photodiode_ac=1),
        combination(weights),
        ".control\nset num_threads=1\nop\n",
        operating_point(),
        "noise v(comb) ipd dec 20 1k 10g 1\n",
        "setplot noise1\nset filetype=ascii\nwrite spectra.raw\n",
        "echo noise_done = 1\n.endc\n.end\n",
    ])


def gain_deck(corner, event, probe):
    """An ac run just after the event, driven at the probe node or by the photodiode."""
    _, after = event_states(event)
    source = f"Iprobe 0 {probe} dc 0 ac 1\n" if probe else ""
    lines = []
    for name, node in [("out", "out"), ("s", "xlux.s"), ("out_int", "xlux.out_int"), ("sum", "xlux.sum")]:
        lines.append(f"let re_{name} = real(v({node}))\nlet im_{name} = imag(v({node}))\n"
                     f"echo {name}_re = $&re_{name}\necho {name}_im = $&im_{name}\n")
    return "".join([
        circuit(corner, f"gains just after {event}", after, 0 if probe else 1, GAIN_PATH_OHM),
        source,
        ".control\nset num_threads=1\n",
        f"ac lin 1 {GAIN_HZ:g} {GAIN_HZ:g}\n",
        "".join(lines),
        ".endc\n.end\n",
    ])


def phasors(corner, event, probe, label):
    name = f"gain_{event}_{label}"
    names = [f"{node}_{part}" for node in ("out", "s", "out_int", "sum") for part in ("re", "im")]
    values = spice.run(corner.folder / name, name, gain_deck(corner, event, probe), names)
    return {node: complex(values[f"{node}_re"], values[f"{node}_im"]) for node in ("out", "s", "out_int", "sum")}


def measure_gains(corner):
    """Charge-sharing gains of the three frozen islands, from ac runs at this corner."""
    driven = phasors(corner, "sample1", "out", "out")
    integrating = phasors(corner, "sample1", None, "photodiode")
    island, ratio = island_gains([(run["out"], run["s"], run["out_int"]) for run in (driven, integrating)])
    window = phasors(corner, "int_in", "xlux.out_int", "out_int")
    held = phasors(corner, "sample2", "out", "out")
    return {
        "k": ratio,
        "sample1": island / ratio,
        "int_in": node_ratio(window["out_int"], window["sum"]),
        "sample2": node_ratio(held["out"], held["s"]),
    }


def quantities(gains):
    """The node combination that each event freezes."""
    return {
        "sample1": {"xlux.out_int": 1, "xlux.s": -gains["sample1"]},
        "int_in": {"xlux.out_int": 1, "xlux.sum": -gains["int_in"]},
        "sample2": {"out": 1, "xlux.s": -gains["sample2"]},
        "hold": {"out": 1},
    }


def output_gain(event, gains):
    sign, scaled = SIGNS[event]
    return sign * (gains["k"] if scaled else 1.0)


def delay(event, partner):
    return abs(EVENTS[event] - EVENTS[partner]) * HALF_CYCLE_S


def group(device):
    return "ota_cds" if device.startswith(OWN) else "rest"


def device_variances(event, freq, devices, gains):
    """Each device's share of the held output's variance from one event, in V^2."""
    gain = output_gain(event, gains)
    result = {}
    for device, psd in devices.items():
        partner = PARTNERS[(event, group(device))]
        if partner is None:
            variance = paired_variance(freq, psd)
        else:
            other, own_sign, other_sign = partner
            sign = int(np.sign(own_sign * other_sign * gain * output_gain(other, gains)))
            variance = paired_variance(freq, psd, delay(event, other), sign)
        result[device] = gain ** 2 * variance
    return result


def category(device):
    for name, prefix in CATEGORIES:
        if device.startswith(prefix):
            return name
    return "other"


def breakdown(variances, top=6):
    """Lines naming the largest contributors of one event and each category's share."""
    whole = sum(variances.values())
    shares = {}
    for device, variance in variances.items():
        shares[category(device)] = shares.get(category(device), 0) + variance
    lines = ["  " + ", ".join(f"{name} {100 * value / whole:.1f}%"
                              for name, value in sorted(shares.items(), key=lambda item: -item[1]))]
    for device in sorted(variances, key=variances.get, reverse=True)[:top]:
        share, rms = 100 * variances[device] / whole, 1e3 * math.sqrt(max(variances[device], 0))
        lines.append(f"  {device:<32} {share:5.1f}%  {rms:.4f} mV")
    return lines


def main():
    corner = spice.Corner()
    print("Estimate from .noise with the switches held at each sampling event. ngspice has no "
          "periodic noise analysis and its devices are silent in transient.", flush=True)

    # measure the gains at this corner
    gains = measure_gains(corner)
    print(f"k_cs_cfb = {gains['k']:.4g}", flush=True)
    for event in ("sample1", "int_in", "sample2"):
        print(f"g_{event} = {gains[event]:.4g}", flush=True)

    # run .noise at each event
    combos = quantities(gains)
    total = 0.0
    report = []
    for event in EVENTS:
        folder = corner.folder / event
        point = spice.run(folder, event, noise_deck(corner, event, combos[event]),
                          ["noise_done", "op_out_int_v", "op_out_v"])
        print(f"{event}: OUT_INT at {point['op_out_int_v']:.3f} V, OUT at {point['op_out_v']:.3f} V", flush=True)
        if "Using SPARSE" not in (folder / f"{event}.log").read_text():
            raise spice.ReadingError(f"{event}: .noise must run on the default sparse solver, because KLU breaks it")
        freq, _, devices = checked_devices(read_raw(folder / "spectra.raw"))
        if not any(device.endswith(".rbody") and psd.max() > 0 for device, psd in devices.items()):
            raise spice.ReadingError(f"{event}: the poly resistors make no noise")
        variances = device_variances(event, freq, devices, gains)
        variance = sum(variances.values())
        if not variance > 0:
            raise spice.ReadingError(f"{event}: no noise at the output")
        total += variance
        print(f"{event}_mv = {1e3 * math.sqrt(variance):.4g}", flush=True)
        report += [f"{event}: {1e3 * math.sqrt(variance):.4f} mV at OUT", *breakdown(variances)]

    # report contributors and total
    (corner.folder / "breakdown.txt").write_text("\n".join(report) + "\n")
    print("\n".join(report), flush=True)
    print(f"in_rms_na = {1e9 * math.sqrt(total) / RT_OHM:.4g}")


if __name__ == "__main__":
    main()
