"""Model records: transfer, trim range, noise and yield."""

import argparse
import json
import os
from dataclasses import replace
from pathlib import Path

import numpy as np

from mazer import model, spice
from mazer.linearity import endpoint_deviation_pct, endpoint_nonlinearity_pct
from mazer.model_bench import (PARTS, SEED, amplifiers, check_ports, corner_blocks, lot_figures,
                               production_population, variant)
from mazer.trim import (FULL_SCALE_A, TOLERANCE_PCT, TRIM_CODES, TRIM_TEMP, TRIM_VDD, choose_code,
                        production_reader, trimmed_yield_pct)

ROOT = Path(__file__).resolve().parent.parent
CURRENTS_A = np.round(np.linspace(0, 1e-6, 21), 12)
CODES = range(64)
NOISE_TEMPS = (27, 85)
CORNER_ORDER = ("tt", "slow", "fast")
TERMS = {
    "sample1_ktc_s": "sample 1, kT/C on S",
    "sample1_ktc_photodiode": "sample 1, kT/C on the photodiode",
    "sample1_ota_int": "sample 1, ota_int",
    "sample1_ota_cds": "sample 1, ota_cds",
    "int_in_ktc_photodiode": "int_in opening, kT/C on the photodiode",
    "int_in_ota_int": "int_in opening, ota_int",
    "sample2_ktc_s": "sample 2, kT/C on S",
    "sample2_ota_cds": "sample 2, ota_cds",
    "hold_ktc_adc": "hold, kT/C on the ADC input",
    "hold_ota_cds": "hold, ota_cds",
    "photodiode_shunt": "photodiode shunt",
    "total": "total",
}


# Records at one corner

def trimmed_code(corner, blocks):
    """The model's own production trim at the corner's process and capacitors, 27 C and 1.8 V."""
    header = variant(corner.header, temp=TRIM_TEMP, vdd=TRIM_VDD)
    amps = amplifiers(corner.folder, "amplifiers_trim", header, corner.netlist)
    trim_blocks = replace(blocks, integrator_amp=amps[("ota_int", TRIM_VDD)],
                          cds_amp=amps[("ota_cds", TRIM_VDD)], temp_c=TRIM_TEMP)
    read = production_reader(lambda code: model.transimpedance_ohm(trim_blocks, code), 0.8 * blocks.vref_v,
                             0.0, np.random.default_rng(SEED))
    return choose_code({code: read(code) for code in TRIM_CODES}).code


def noise_at(corner, blocks, temp, code):
    """Noise terms with both amplifiers run at another temperature."""
    header = variant(corner.header, temp=temp)
    amps = amplifiers(corner.folder, f"amplifiers_{temp}", header, corner.netlist, noise_vdd=corner.vdd)
    hot = replace(blocks, integrator_amp=amps[("ota_int", corner.vdd)], cds_amp=amps[("ota_cds", corner.vdd)],
                  temp_c=temp)
    return model.input_noise_a(hot, code)


def record(corner):
    blocks, _ = corner_blocks(corner, 32, 0.0)
    code = trimmed_code(corner, blocks)
    rt = [model.transimpedance_ohm(blocks, entry) for entry in CODES]
    steps = model.transfer(blocks, code, CURRENTS_A)
    nonlinearity = endpoint_nonlinearity_pct(CURRENTS_A[1:], steps[1:], CURRENTS_A[1], CURRENTS_A[-1])
    noise = {str(temp): noise_at(corner, blocks, temp, code) for temp in NOISE_TEMPS}

    # population at this corner's figures
    lot = lot_figures(corner, blocks)
    reading, results = production_population(lot, blocks, code)
    print(f"reading noise {reading * 1e3:.4f} mV", flush=True)
    worst = [max(result.errors_pct.values(), key=abs) if result.errors_pct else None for result in results]
    return {
        "corner": corner.name,
        "process": corner.process,
        "vdd": corner.vdd,
        "temp": corner.temp,
        "window_s": blocks.window_s,
        "code": code,
        "rt_ohm": rt,
        "terms_pct": model.terms_pct(blocks, code),
        "currents_a": list(CURRENTS_A),
        "steps_v": list(steps),
        "nonlinearity_pct_fs": nonlinearity,
        "noise_a": noise,
        "reading_noise_v": reading,
        "parts": PARTS,
        "seed": SEED,
        "codes": [result.code for result in results],
        "worst_pct": worst,
        "yield_pct": trimmed_yield_pct(results),
    }


def bench():
    corner = spice.Corner()
    check_ports(corner.netlist)
    print("Records from the model, its figures from block runs at this corner.", flush=True)
    result = record(corner)
    (corner.folder / "records.json").write_text(json.dumps(result, indent=1))
    print(f"code = {result['code']}")
    print(f"rt_trimmed_mohm = {result['rt_ohm'][result['code']] / 1e6:.6g}")
    print(f"nl_pct_fs = {result['nonlinearity_pct_fs']:.4g}")
    for temp, terms in result["noise_a"].items():
        print(f"noise_{temp}c_na = {terms['total'] * 1e9:.4g}")
    print(f"yield_pct = {result['yield_pct']:.4g}")


# Tables and plots

def load(folder):
    folder = Path(folder)
    found = {}
    for path in sorted(folder.glob("*/records.json")):
        data = json.loads(path.read_text())
        found[data["corner"]] = data
    missing = [name for name in CORNER_ORDER if name not in found]
    if missing:
        raise SystemExit(f"no records for {', '.join(missing)} under {folder}")
    return {name: found[name] for name in CORNER_ORDER}


def plot_rt(records, path, plt):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for name, data in records.items():
        axes.plot(list(CODES), np.array(data["rt_ohm"]) / 1e6, label=name)
        axes.plot(data["code"], data["rt_ohm"][data["code"]] / 1e6, "o", color=axes.lines[-1].get_color())
    axes.axhspan(1 - TOLERANCE_PCT / 100, 1 + TOLERANCE_PCT / 100, color="0.9")
    axes.set_xlabel("trim code")
    axes.set_ylabel("transimpedance (MOhm)")
    axes.legend()
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def deviation_pct(data):
    """Each step's deviation from the line through 50 nA and 1 uA, in % of full scale."""
    currents = np.array(data["currents_a"])
    return endpoint_deviation_pct(currents, data["steps_v"], currents[1], currents[-1])


def plot_transfer(records, path, plt):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for name, data in records.items():
        currents = np.array(data["currents_a"]) * 1e9
        upper.plot(currents, data["steps_v"], label=f"{name}, code {data['code']}")
        lower.plot(currents, 1e4 * deviation_pct(data), marker=".", label=name)
    upper.set_ylabel("held step (V)")
    upper.legend()
    lower.set_xlabel("photocurrent (nA)")
    lower.set_ylabel("from endpoint line (ppm FS)")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_noise(records, path, plt):
    figure, (terms, totals) = plt.subplots(1, 2, figsize=(10, 4), gridspec_kw={"width_ratios": [3, 2]})
    window = records["tt"]["window_s"]
    names = [name for name in TERMS if name != "total"]
    rows = np.arange(len(names))
    for offset, temp in ((-0.2, "27"), (0.2, "85")):
        values = [records["tt"]["noise_a"][temp][name] * 1e9 for name in names]
        terms.barh(rows + offset, values, height=0.4, label=f"tt, {temp} C")
    for current, style in ((1e-6, "-"), (0.1e-6, "--")):
        terms.axvline(model.shot_noise_a(current, window) * 1e9, color="k", linestyle=style,
                      label=f"shot noise at {current * 1e9:.0f} nA")
    terms.set_yticks(rows, [TERMS[name] for name in names], fontsize=7)
    terms.invert_yaxis()
    terms.set_xlabel("input noise per sample (nA rms)")
    terms.legend(fontsize=7)

    currents = np.linspace(0, 1e-6, 101)
    totals.plot(currents * 1e9, [model.shot_noise_a(current, window) * 1e9 for current in currents],
                "k", label="photon shot noise, sqrt(q I / T)")
    for name, data in records.items():
        for temp, noise in data["noise_a"].items():
            totals.axhline(noise["total"] * 1e9, linestyle="--" if temp == "85" else "-",
                           label=f"circuit total, {name} at {temp} C", color=f"C{CORNER_ORDER.index(name)}")
    totals.set_xlabel("photocurrent (nA)")
    totals.set_ylabel("input noise per sample (nA rms)")
    totals.legend(fontsize=6)
    for axes in (terms, totals):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_yield(records, path, plt):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    bins = np.linspace(-2, 2, 41)
    for name, data in records.items():
        worst = [value for value in data["worst_pct"] if value is not None]
        axes.hist(worst, bins=bins, histtype="step", label=f"{name}, {data['yield_pct']:.1f}%")
    for edge in (-TOLERANCE_PCT, TOLERANCE_PCT):
        axes.axvline(edge, color="k", linestyle=":")
    axes.set_xlabel("worst error over supply and temperature (%)")
    axes.set_ylabel("parts")
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def write(folder, document, plots):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    records = load(folder)
    plots.mkdir(parents=True, exist_ok=True)
    for name, draw in (("rt_code", plot_rt), ("transfer", plot_transfer), ("noise", plot_noise),
                       ("yield", plot_yield)):
        draw(records, plots / f"{name}.png", plt)
        print(f"wrote {plots / name}.png", flush=True)
    document.write_text(markdown(records, os.path.relpath(plots, document.parent)))
    print(f"wrote {document}", flush=True)


def markdown(records, plots):
    names = list(records)
    header = "| | " + " | ".join(names) + " |\n|---|" + "---|" * len(names) + "\n"

    def row(label, values):
        return f"| {label} | " + " | ".join(values) + " |\n"

    corners = [f"{data['process']}, {data['vdd']:g} V, {data['temp']:g} C" for data in records.values()]
    summary = header + row("corner", corners)
    summary += row("trimmed code", [str(data["code"]) for data in records.values()])
    summary += row("transimpedance at that code", [f"{data['rt_ohm'][data['code']] / 1e6:.4f} MOhm"
                                                   for data in records.values()])
    summary += row("ramp term", [f"{data['terms_pct']['ramp']:.3f}%" for data in records.values()])
    summary += row("nonlinearity, 50 nA to 1 uA", [f"{1e4 * data['nonlinearity_pct_fs']:.2f} ppm FS"
                                                   for data in records.values()])
    for temp in (str(value) for value in NOISE_TEMPS):
        summary += row(f"input noise at {temp} C", [f"{data['noise_a'][temp]['total'] * 1e9:.3f} nA rms"
                                                    for data in records.values()])
    summary += row("trimmed yield", [f"{data['yield_pct']:.1f}%" for data in records.values()])

    codes = sorted(set(range(0, 64, 8)) | {63} | {data["code"] for data in records.values()})
    by_code = header.replace("| |", "| code |", 1)
    for code in codes:
        by_code += row(str(code), [f"{data['rt_ohm'][code] / 1e6:.4f}" for data in records.values()])

    by_current = header.replace("| |", "| current |", 1)
    deviations = {name: deviation_pct(data) for name, data in records.items()}
    for index, current in enumerate(records["tt"]["currents_a"]):
        if index % 2:
            continue
        by_current += row(f"{current * 1e9:.0f} nA", [
            f"{data['steps_v'][index]:.5f} V ({1e4 * deviations[name][index]:+.2f} ppm)"
            for name, data in records.items()])

    noise = "| term | " + " | ".join(f"{name}, {temp} C" for name in names for temp in ("27", "85")) + " |\n"
    noise += "|---|" + "---|" * (2 * len(names)) + "\n"
    for term, label in TERMS.items():
        noise += row(label, [f"{records[name]['noise_a'][temp][term] * 1e9:.4f}"
                             for name in names for temp in ("27", "85")])
    window = records["tt"]["window_s"]
    shot = model.shot_noise_a(FULL_SCALE_A, window)

    tt = records["tt"]
    return f"""# Model records

These records come from the Python model of the front end (`mazer/model.py`), whose figures are taken from
block runs at each corner: ac runs of the front end held in its integrating state for the trim array, the
capacitance on SUM and S and the subtractor's capacitors, and open-loop ac, noise and dc runs of ota_int and
ota_cds. The block runs use the integrator's netlist extracted from its layout (capacitance only), with the
bias and the double-sampling stage as schematics. No figure here comes from a transistor frame. `make records`
runs the `records` bench of `records/records.toml` at tt, slow and fast and writes this page and its plots.
The `model` bench holds the model's transimpedance against the transistors' at each corner (the
model_agreement row).

## Summary

The trimmed code is the model's own production trim at the corner's process and capacitors, at 27 C and
1.8 V, and every other figure is at the corner's own supply and temperature.

{summary}
## Transimpedance against code

Transimpedance in MOhm at the corner's supply and temperature. The plot marks the trimmed code and the
1.5% band.

{by_code}
![transimpedance against code]({plots}/rt_code.png)

## Transfer and nonlinearity

The held step above the dark baseline at the trimmed code, with its deviation from the line through the
50 nA and 1 uA points in ppm of full scale. The model bends the transfer through the dc error curves of
ota_int and ota_cds over the output range, so its nonlinearity is that of the amplifiers' static gain
alone. Settling and charge injection, which the transistor benches include, are not in it.

{by_current}
![transfer and nonlinearity]({plots}/transfer.png)

## Noise per sample

Input-referred noise in nA rms per sample at zero photocurrent, at the corner's process and supply, at
27 C and 85 C. Each kT/C term is the charge that a sampling switch leaves on its island, and each
amplifier term is the white input noise of that amplifier from its own .noise run, through a single-pole
loop whose noise bandwidth is beta wu / 4. This is an estimate that ignores flicker noise and the
correlation between events, which the noise bench's .noise runs at the four events include, so the noise
bench's figure in doc/noise.md is the one the noise row judges.

{noise}
Photon shot noise is that of the mean current over one window, sqrt(q I / T) with T = {window * 1e6:.3g} us,
because the window collects I T / q electrons with a Poisson spread. It is {shot * 1e9:.3f} nA rms at 1 uA
and grows with the square root of the current. It would equal the circuit's own noise at 27 C (tt) at
{(tt['noise_a']['27']['total'] / shot) ** 2 * 1e3:.0f} nA.

![noise against photon shot noise]({plots}/noise.png)

## Trimmed yield

{tt['parts']} model parts (seed {tt['seed']}) are trimmed at 27 C and 1.8 V from their zero and full-scale
readings at codes 48 and 63, then checked at 1.71 and 1.89 V and at -40 and 85 C. A part passes when it
stays within 1.5% of 1.00 MOhm at every end. The table in the summary gives the share that passes, and the
histogram shows each part's worst error.

| spread | one sigma | source |
|---|---|---|
| capacitor corner | a third of the way to the kit's low or high capacitor corner | runs of the front end at the kit's three capacitor corners |
| amplifier gain and bandwidth | a third of the way to ss or ff | ota_int runs at ss, tt and ff, each at -40, 27 and 85 C and at 1.71, 1.8 and 1.89 V |
| Miller capacitor | follows the fixed plates along the capacitor corner | the same capacitor corner runs |
| unit-to-plate mismatch | 0.47% over the square root of the area in um2, each cell and plate | the kit's MIM mismatch figure, sw_mm_cmim in its combined models |
| gradient, plates against the array | 0.1% | assumed, because the kit gives no gradient; the two-code trim removes it |
| tester reading noise | the model's total noise per held sample, on each reading | the noise terms above at the corner's temperature |

The kit's own process statistics put its capacitor corners at about four sigma (2.7% of sw_cap_mim_ca and
24 nm of sw_cap_mim_dw against corners of 11.5% and 95 nm), so three sigma is the wider draw. The readings
are single frames. Averaging frames at the tester narrows the error that the two-code fit carries to codes
far from 48 and 63.

![trimmed yield]({plots}/yield.png)
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", metavar="FOLDER", help="write tables and plots from the corner runs in FOLDER")
    parser.add_argument("--document", default=str(ROOT / "doc" / "records.md"))
    parser.add_argument("--plots", default=str(ROOT / "doc" / "plots"))
    arguments = parser.parse_args()
    if arguments.write:
        write(arguments.write, Path(arguments.document), Path(arguments.plots))
    else:
        bench()


if __name__ == "__main__":
    main()
