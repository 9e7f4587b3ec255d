"""Model transimpedance against the transistors."""

import math
import re

import numpy as np

from mazer import model, spice
from mazer.framedeck import held, inline, production_trim
from mazer.noise_bench import state, top_pins
from mazer.readings import ReadingError, table
from mazer.trim import (ENDS, FULL_SCALE_A, TESTER_FRAMES, TRIM_TEMP, TRIM_VDD, production_reader,
                        transimpedance_mohm, trim_part, trimmed_yield_pct)

TOP = "cells/mazer_lux.spice"
HARNESS = "benches/lib/harness.spice"
PROBE_HZ = 1e5
# cycle 20, inside the window: int_in, int_fb, cds_trk and cds_shr closed
INTEGRATING_SLOT = 40
BIT_CODES = (0, 1, 2, 4, 8, 16, 32)
CHECK_CODES = (48, 63)
OUT_CENTRE_V = 0.9
SUPPLIES = (1.71, 1.8, 1.89)
TEMPS = (-40, 27, 85)
# ota_int drives Cs into the subtractor's virtual ground and Cf, ota_cds the ADC and Cfb
LOAD_INT = "3p"
LOAD_CDS = "2.5p"
WU_HZ_INDEX = 40
NOISE_INDEX = 30
PARTS = 1000
SEED = 20240611
PORTS = {
    "bias": "ibias vbn vbnc vbp vbpc vdd vss",
    "ota_int": "inp inn out vbp vbpc vdd vss",
    "ota_cds": "inp inn out vbp vbpc vdd vss",
}
CAPACITOR_FILES = {
    "typical": ("nom", "nom", "typical", "typical"),
    "low": ("low", "low", "low", "low"),
    "high": ("high", "high", "high", "high"),
}
SUFFIX = {"": 1, "k": 1e3, "meg": 1e6, "g": 1e9, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[kgmunpf]?)", text.lower())
    if not match:
        raise ReadingError(f"cannot read the value {text}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def harness_lines(names):
    """The bench's photodiode and ADC lines, so the model sees the same parts as the frame runs."""
    found = {}
    for line in inline(HARNESS).splitlines():
        words = line.split()
        if words and words[0] in names:
            found[words[0]] = words
    missing = [name for name in names if name not in found]
    if missing:
        raise ReadingError(f"{HARNESS} has no {', '.join(missing)}")
    return found


def variant(header, process=None, capacitors=None, temp=None, vdd=None):
    """The corner's header at another process, capacitor corner, temperature or supply."""
    swaps = []
    if process:
        swaps += [(r"parameters_fet_\w+\.spice", f"parameters_fet_{process}.spice"),
                  (r"corners/\w\w\.spice", f"corners/{process}.spice"),
                  (r"corners/\w\w/", f"corners/{process}/")]
    if capacitors:
        res, cap, rescap_res, rescap_cap = CAPACITOR_FILES[capacitors]
        swaps += [(r"parameters_res_\w+\.spice", f"parameters_res_{res}.spice"),
                  (r"parameters_cap_\w+\.spice", f"parameters_cap_{cap}.spice"),
                  (r"rescap/res_\w+?__cap_[a-z]+", f"rescap/res_{rescap_res}__cap_{rescap_cap}")]
    for pattern, replacement in swaps:
        header, count = re.subn(pattern, replacement, header, flags=re.IGNORECASE)
        if not count:
            raise ReadingError(f"the corner's header has no line matching {pattern}")
    return spice.header_with(header, vdd=vdd, temp=temp)


def check_ports(netlist):
    for cell, ports in PORTS.items():
        match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", netlist, re.MULTILINE | re.IGNORECASE)
        if not match or match.group(1).split() != ports.split():
            raise ReadingError(f"the netlist's {cell} does not have the ports {ports}")


# Capacitance runs

def top_instance(nodes):
    """The front end with every trim and phase pin on a source of its own."""
    order = top_pins()
    pins = dict(nodes)
    sources = []
    for pin in order:
        if pin not in pins:
            pins[pin] = f"pin_{pin}"
            sources.append(f"Vpin_{pin} pin_{pin} 0 dc 0\n")
    return "Xfe " + " ".join(pins[pin] for pin in order) + " mazer_lux\n" + "".join(sources)


def set_pins(code, phases, vdd):
    lines = [f"alter vpin_trim{bit} dc={vdd if code >> bit & 1 else 0}\n" for bit in range(model.BITS)]
    lines += [f"alter vpin_{phase} dc={vdd if closed else 0}\n" for phase, closed in phases.items()]
    return "".join(lines)


def capacitance_deck(header, netlist, codes, code, vdd):
    """The front end held in its integrating state, with one ac run for each measurement.

    Sources hold SUM, S, OUT_INT and OUT at their dc levels. Each run drives some
    of them at PROBE_HZ, so the currents of the others give the capacitance
    between the nodes. Trim and phase pins are altered between runs, which keeps
    to one instance because the kit's subcircuits take seconds each to expand.
    """
    photodiode = harness_lines(["Cpd", "Rpd", "Xpd"])
    holds = {"sum": ("xfe.sum", "vref"), "s": ("xfe.s", "vref"),
             "int": ("xfe.out_int", f"{OUT_CENTRE_V}"), "out": ("out", f"{OUT_CENTRE_V}")}
    plan = [(f"c{index}", entry, {"int"}, True) for index, entry in enumerate(codes)]
    plan += [("own", code, {"sum", "s"}, True), ("open", code, {"sum"}, False), ("fb", code, {"out"}, True)]
    lines = [f"* Mazer-Lux capacitances at {PROBE_HZ:g} Hz\n", header, netlist, inline(TOP),
             "Vdd vdd 0 {vdd}\nVvref vref 0 {vref}\nVvpd vpd 0 {vpd}\n",
             "Iibias vdd ibias 5u\nRibias vdd ibias 10meg\n",
             top_instance({"in": "in", "vref": "vref", "out": "out", "ibias": "ibias", "vdd": "vdd", "vss": "0"})]
    lines += [" ".join(words) + "\n" for words in photodiode.values()]
    lines += [f"Vhold_{node} {path} 0 dc {{{level}}} ac 0\n" for node, (path, level) in holds.items()]
    lines.append(".control\nset num_threads=1\n")
    for name, entry, driven, connected in plan:
        phases = state(INTEGRATING_SLOT)
        phases["int_in"] = connected
        lines.append(set_pins(entry, phases, vdd))
        lines += [f"alter vhold_{node} acmag={1 if node in driven else 0}\n" for node in holds]
        lines.append(f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}\n")
        for node in ("sum", "s"):
            lines.append(f"let q = 1e15*imag(vhold_{node}#branch)/(2*pi*{PROBE_HZ:g})\n"
                         f"echo cap_{node}_{name}_ff = $&q\n")
    lines.append(".endc\n.end\n")
    return "".join(lines), [name for name, _, _, _ in plan]


def capacitances(folder, name, header, netlist, code, vdd, codes=BIT_CODES + CHECK_CODES):
    codes = tuple(codes)
    deck, names = capacitance_deck(header, netlist, codes, code, vdd)
    wanted = [f"cap_{node}_{entry}_ff" for entry in names for node in ("sum", "s")]
    values = {key[:-3]: figure * 1e-15 for key, figure in spice.run(folder / name, name, deck, wanted).items()}

    # a driven plate gives the held node a current into its source
    cf = {entry: values[f"cap_sum_c{index}"] for index, entry in enumerate(codes)}
    cs = [values[f"cap_s_c{index}"] for index in range(len(codes))]
    figures = {
        "cf": cf,
        "cs": float(np.mean(cs)),
        "cfb": values["cap_s_fb"],
        "sum_total": -values["cap_sum_own"],
        "sum_open": -values["cap_sum_open"],
        "s_total": -values["cap_s_own"],
    }
    if min(cf.values()) <= 0 or min(cs) <= 0 or figures["cfb"] <= 0:
        raise ReadingError(f"{name}: a coupling capacitance is not positive: {values}")
    if np.ptp(cs) > 1e-3 * figures["cs"]:
        raise ReadingError(f"{name}: Cs moves with the trim code")
    figures["array"] = array_from(cf)
    return figures


def array_from(cf):
    """Plates and bits from Cf at code 0 and each bit alone, checked at every other code run."""
    missing = [code for code in BIT_CODES if code not in cf]
    if missing:
        raise ReadingError(f"no capacitance at code {', '.join(map(str, missing))}")
    try:
        array = model.Array(cf[0], [cf[1 << bit] - cf[0] for bit in range(model.BITS)])
    except model.ModelError as error:
        raise ReadingError(f"the array does not add up: {error}") from error
    for code, measured in cf.items():
        if not abs(array.capacitance(code) / measured - 1) <= 1e-3:
            raise ReadingError(f"code {code} gives {measured:.4g} F, "
                               f"the bits add to {array.capacitance(code):.4g} F")
    return array


# Amplifier runs

def amplifier_deck(header, netlist, supplies, noise_vdd=None):
    """ota_int and ota_cds open loop at each supply, their dc loops closed through 1 GH.

    The gain is read from the ac source through 1 F into the inverting input.
    A series source sets the output at OUT_CENTRE_V, and a dc sweep of it gives
    the static input error over the output range.
    """
    lines = ["* Mazer-Lux amplifiers open loop\n", header, netlist, "Vvref vref 0 {vref}\n"]
    vectors = []
    for index, supply in enumerate(supplies):
        for amp, load in (("ota_int", LOAD_INT), ("ota_cds", LOAD_CDS)):
            tag = f"{amp[4:]}{index}"
            lines.append(f"""Vdd_{tag} vdd_{tag} 0 {supply}
Iibias_{tag} vdd_{tag} ibias_{tag} 5u
Ribias_{tag} vdd_{tag} ibias_{tag} 10meg
Xbias_{tag} ibias_{tag} vbn_{tag} vbnc_{tag} vbp_{tag} vbpc_{tag} vdd_{tag} 0 bias
Xamp_{tag} vref n_{tag} o_{tag} vbp_{tag} vbpc_{tag} vdd_{tag} 0 {amp}
Vshift_{tag} o_{tag} f_{tag} dc {{{OUT_CENTRE_V} - vref}}
Lloop_{tag} f_{tag} n_{tag} 1e9
Cac_{tag} n_{tag} a_{tag} 1
Vac_{tag} a_{tag} 0 dc 0 ac 1
Cload_{tag} o_{tag} 0 {load}
""")
            vectors.append(tag)
    lines.append(".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n")
    lines.append("ac dec 10 1 1g\n")
    for tag in vectors:
        lines.append(f"let g_{tag} = -v(o_{tag})/v(n_{tag})\nlet re_{tag} = real(g_{tag})\n"
                     f"let im_{tag} = imag(g_{tag})\n")
    lines.append("wrdata gains.txt " + " ".join(f"re_{tag} im_{tag}" for tag in vectors) + "\n")
    wanted = ["gains_done"]
    if noise_vdd is not None:
        index = supplies.index(noise_vdd)
        for number, amp in enumerate(("int", "cds")):
            tag = f"{amp}{index}"
            lines.append(f"noise v(o_{tag}) vac_{tag} dec 10 1k 100meg\nsetplot noise{2 * number + 1}\n"
                         f"let density = inoise_spectrum[{NOISE_INDEX}]^2\n"
                         f"echo noise_{amp} = $&density\n")
            wanted.append(f"noise_{amp}")
        for amp in ("int", "cds"):
            tag = f"{amp}{index}"
            lines.append(f"dc vshift_{tag} -0.35 1.05 0.05\nlet error = v(vref) - v(n_{tag})\n"
                         f"wrdata sweep_{amp}.txt v(o_{tag}) error\n")
        wanted.append("sweep_done")
        lines.append("echo sweep_done = 1\n")
    lines.append("echo gains_done = 1\n.endc\n.end\n")
    return "".join(lines), vectors, wanted


def open_loop(frequency, gain):
    """dc gain and the unity-gain frequency of the integrating slope, from 1/A = 1/A0 + s/wu."""
    inverse = 1 / gain
    a0 = 1 / inverse[0].real
    wu = 2 * math.pi * frequency[WU_HZ_INDEX] / inverse[WU_HZ_INDEX].imag
    if not (a0 > 1 and wu > 0) or not np.isfinite(a0 * wu):
        raise ReadingError(f"open-loop gain does not fall as an integrator (a0 {a0:.4g}, wu {wu:.4g})")
    return a0, wu


def read_gains(path, tags):
    """dc gain and wu of each amplifier from the ac run's table of open-loop gains."""
    columns = [f"{part}_{tag}" for tag in tags for part in ("re", "im")]
    data = table(path, columns, scale="frequency")
    if abs(data["frequency"][0] - 1) > 1e-6 or abs(data["frequency"][WU_HZ_INDEX] - 1e4) > 1e-2:
        raise ReadingError(f"{path}: the ac sweep is not the one the bench reads")
    return {tag: open_loop(data["frequency"], data[f"re_{tag}"] + 1j * data[f"im_{tag}"]) for tag in tags}


def amplifiers(folder, name, header, netlist, supplies=SUPPLIES, noise_vdd=None):
    """Amplifier figures {(amp, vdd): Amplifier} from one run."""
    deck, tags, wanted = amplifier_deck(header, netlist, supplies, noise_vdd)
    values = spice.run(folder / name, name, deck, wanted)
    gains = read_gains(folder / name / "gains.txt", tags)
    result = {}
    for tag in tags:
        amp = "ota_int" if tag.startswith("int") else "ota_cds"
        supply = supplies[int(tag[3:])]
        a0, wu = gains[tag]
        figures = {"a0": a0, "wu": wu}
        if noise_vdd == supply:
            sweep = table(folder / name / f"sweep_{tag[:3]}.txt", [f"v(o_{tag})", "error"], scale="v-sweep")
            order = np.argsort(sweep[f"v(o_{tag})"])
            figures.update(noise_v2hz=values[f"noise_{tag[:3]}"],
                           levels_v=list(sweep[f"v(o_{tag})"][order]), error_v=list(sweep["error"][order]))
        result[(amp, supply)] = model.Amplifier(**figures)
    return result


# Model at the corner

def corner_blocks(corner, code, residue_v):
    """Every model figure at the corner's own process, capacitors, supply and temperature."""
    header = corner.header
    caps = capacitances(corner.folder, "capacitance", header, corner.netlist, code, corner.vdd,
                        BIT_CODES + CHECK_CODES + (code,))
    amps = amplifiers(corner.folder, "amplifiers", header, corner.netlist,
                      noise_vdd=corner.vdd if corner.vdd in SUPPLIES else None,
                      supplies=tuple(sorted(set(SUPPLIES) | {corner.vdd})))
    harness = harness_lines(["Rpd", "Cadc"])
    blocks = model.Blocks(
        fclk=float(corner_parameter(corner, "fclk")),
        array=caps["array"],
        photodiode_f=caps["sum_total"] - caps["sum_open"],
        sum_other_f=caps["sum_open"] - caps["array"].capacitance(code),
        integrator_amp=amps[("ota_int", corner.vdd)],
        cs_f=caps["cs"],
        cfb_f=caps["cfb"],
        s_total_f=caps["s_total"],
        cds_amp=amps[("ota_cds", corner.vdd)],
        shunt_ohm=value(harness["Rpd"][3]),
        adc_f=value(harness["Cadc"][3]),
        temp_c=corner.temp,
        residue_v=residue_v,
        vref_v=corner_parameter(corner, "vref"),
    )
    return blocks, caps


def corner_parameter(corner, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", corner.header, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ReadingError(f"the corner's header sets no {name}")
    return value(match.group(1))


# Production population

def lot_figures(corner, blocks):
    """Capacitor corners and the ota_int grid that the population is drawn around."""
    arrays = {}
    for capacitors in model.CAPACITOR_CORNERS:
        header = variant(corner.header, process="tt", capacitors=capacitors, temp=TRIM_TEMP, vdd=TRIM_VDD)
        arrays[capacitors] = capacitances(corner.folder, f"array_{capacitors}", header, corner.netlist,
                                          32, TRIM_VDD, BIT_CODES)["array"]
    grid = {}
    for process in model.PROCESSES:
        for temp in TEMPS:
            header = variant(corner.header, process=process, capacitors="typical", temp=temp)
            runs = amplifiers(corner.folder, f"grid_{process}_{temp}", header, corner.netlist)
            for (amp, supply), figures in runs.items():
                if amp == "ota_int":
                    grid[(process, temp, supply)] = figures
                    print(f"ota_int {process} {temp} C {supply} V: a0 {figures.a0_db:.2f} dB, "
                          f"wu {figures.wu / 2 / math.pi / 1e6:.3f} MHz", flush=True)
    return model.Lot(blocks, arrays, grid)


def tester_reading_noise_v(blocks, code):
    """Noise on one held reading at the tester, which averages TESTER_FRAMES frames of the model's noise."""
    return (model.input_noise_a(blocks, code)["total"] * model.transimpedance_ohm(blocks, code)
            / math.sqrt(TESTER_FRAMES))


def production_population(lot, blocks, code):
    """The population trimmed with the tester's reading noise around the dark baseline at the code."""
    reading_noise = tester_reading_noise_v(blocks, code)
    spread = model.Spread(reading_noise_v=reading_noise)
    return reading_noise, population(lot, spread, model.held_output_v(blocks, code, 0))


def population(lot, spread, baseline_v, count=PARTS, seed=SEED):
    parts = model.draw_parts(count, seed, spread)
    rng = np.random.default_rng(seed + 1)
    results = []
    for part in parts:
        def check(code, vdd, temp, part=part):
            return model.transimpedance_ohm(model.part_blocks(lot, part, spread, vdd, temp), code)

        def at_tester(code, check=check):
            return check(code, TRIM_VDD, TRIM_TEMP)

        read = production_reader(at_tester, baseline_v, spread.reading_noise_v, rng)
        results.append(trim_part(read, check, ENDS + ((TRIM_VDD, TRIM_TEMP),)))
    return results


def main():
    corner = spice.Corner()
    check_ports(corner.netlist)
    print("Model figures come from ac, noise and dc runs of the blocks at this corner; "
          "the transistor figure comes from whole-circuit frames.", flush=True)

    # trim the transistors and measure them
    result, readings = production_trim(corner)
    zero, full = held(corner, "trimmed", result.code, ["0", "0", "1u"])
    rt_transistor = transimpedance_mohm(zero, full, FULL_SCALE_A)
    vref = corner_parameter(corner, "vref")
    residue = zero - 0.8 * vref

    # model at the same code
    blocks, caps = corner_blocks(corner, result.code, residue)
    code = result.code
    rt_model = model.transimpedance_ohm(blocks, code) / 1e6
    terms = model.terms_pct(blocks, code)
    error_pct = 100 * (rt_model / rt_transistor - 1)

    print(f"code = {code}")
    print(f"cf_pf = {blocks.array.capacitance(code) * 1e12:.6g}")
    print(f"cf_fixed_pf = {blocks.array.fixed_f * 1e12:.6g}")
    print(f"cf_unit_ff = {blocks.array.unit_f * 1e15:.6g}")
    print(f"photodiode_pf = {blocks.photodiode_f * 1e12:.6g}")
    print(f"sum_other_pf = {blocks.sum_other_f * 1e12:.6g}")
    print(f"cs_pf = {blocks.cs_f * 1e12:.6g}")
    print(f"cfb_pf = {blocks.cfb_f * 1e12:.6g}")
    print(f"s_total_pf = {blocks.s_total_f * 1e12:.6g}")
    print(f"a0_db = {blocks.integrator_amp.a0_db:.6g}")
    print(f"wu_mrad_s = {blocks.integrator_amp.wu / 1e6:.6g}")
    print(f"a0_cds_db = {blocks.cds_amp.a0_db:.6g}")
    print(f"finite_gain_pct = {terms['finite_gain']:.4g}")
    print(f"ramp_term_pct = {terms['ramp']:.4g}")
    print(f"shunt_term_pct = {terms['shunt']:.4g}")
    print(f"cds_term_pct = {terms['cds']:.4g}")
    print(f"quantisation_pct = {model.quantisation_pct(blocks, code):.4g}")
    print(f"residue_mv = {1e3 * residue:.4g}")
    for entry in readings:
        print(f"rt_code{entry}_model_mohm = {model.transimpedance_ohm(blocks, entry) / 1e6:.6g}")
        print(f"rt_code{entry}_transistor_mohm = {transimpedance_mohm(*readings[entry], FULL_SCALE_A):.6g}")
    print(f"rt_model_mohm = {rt_model:.6g}")
    print(f"rt_transistor_mohm = {rt_transistor:.6g}")
    print(f"rt_model_error_pct = {error_pct:.4g}")
    print(f"rt_agreement_pct = {abs(error_pct):.4g}", flush=True)

    # noise per sample at this corner
    noise = model.input_noise_a(blocks, code)
    for name, amps in noise.items():
        print(f"noise_{name}_na = {amps * 1e9:.4g}")

    # trimmed yield of the production population
    lot = lot_figures(corner, blocks)
    reading_noise, results = production_population(lot, blocks, code)
    codes = [entry.code for entry in results if entry.code >= 0]
    worst = max((abs(error) for entry in results for error in entry.errors_pct.values()), default=float("nan"))
    print(f"reading_noise_mv = {1e3 * reading_noise:.4g}")
    print(f"population_code_min = {min(codes)}")
    print(f"population_code_max = {max(codes)}")
    print(f"population_worst_pct = {worst:.4g}")
    print(f"yield_pct = {trimmed_yield_pct(results):.4g}")


if __name__ == "__main__":
    main()
