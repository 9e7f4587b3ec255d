"""Switch states and event combination of the noise bench."""

import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mazer import noise_bench, readings, spice
from mazer.framedeck import inline
from mazer.noise import charge_spectrum, checked_devices, paired_variance, read_raw, sense_switch

CELLS = ["bias", "ota_int", "integrator", "ota_cds", "cds"]
CASES = Path(__file__).parent / "cases"
GAINS = {"sample1": -5.0e11, "int_in": 1.0e12, "sample2": -5.0e11, "hold": 1.0}
LEVEL = 1e-14

# read from the frame timing table: int_in int_park int_rst int_fb int_gnd int_ped,
# then cds_az cds_trk cds_clamp cds_shg cds_shr
ORDER = ["int_in", "int_park", "int_rst", "int_fb", "int_gnd", "int_ped",
         "cds_az", "cds_trk", "cds_clamp", "cds_shg", "cds_shr"]
EXPECTED = {
    "sample1": ("100100 11010", "100100 01010"),
    "int_in": ("100100 01001", "000100 01001"),
    "sample2": ("010100 01001", "010100 00001"),
    "hold": ("010100 00101", "010100 00101"),
}


def bits(phases):
    text = "".join("1" if phases[name] else "0" for name in ORDER)
    return text[:6] + " " + text[6:]


@pytest.mark.parametrize("event", list(EXPECTED))
def test_event_states_follow_the_frame_table(event):
    before, after = noise_bench.event_states(event)
    print(f"{event}: before {bits(before)}, after {bits(after)}")
    assert (bits(before), bits(after)) == EXPECTED[event]


def test_hold_state_lasts_through_valid():
    start, end = noise_bench.VALID
    states = {bits(noise_bench.state(slot)) for slot in range(start, end)}
    assert states == {EXPECTED["hold"][0]}


def test_event_spacing():
    seconds = {event: noise_bench.EVENTS[event] * noise_bench.HALF_CYCLE_S for event in noise_bench.EVENTS}
    assert seconds["int_in"] - seconds["sample1"] == pytest.approx(1e-6)
    assert seconds["sample2"] - seconds["int_in"] == pytest.approx(125e-9)
    assert seconds["hold"] - seconds["sample2"] == pytest.approx(5.5 * 62.5e-9)


def test_dc_paths_follow_the_states():
    integrating = noise_bench.dc_paths(noise_bench.event_states("sample1")[0])
    assert "Rdc_int" in integrating and "Rdc_cds" not in integrating
    assert "(vpd - vref)/1g" in integrating
    holding = noise_bench.dc_paths(noise_bench.event_states("hold")[0])
    assert "Rdc_int" in holding and "Rdc_cds" in holding and "1g" not in holding
    assert all("noisy=0" in line for line in holding.splitlines() if line.startswith("R"))


def test_dc_path_current_joins_the_sensed_charge():
    print("the dc path lands on SUM before int_in opens and on S before sample 2, never before sample 1")
    islands = {"int_in": {"xlux.sum", "xlux.xint.l"}, "sample1": {"xlux.s", "xlux.xcds.a"}, "sample2": {"xlux.s"}}
    expected = {"int_in": "Vdc_int", "sample1": None, "sample2": "Vdc_cds"}
    for event, source in expected.items():
        lines, reference = noise_bench.dc_sense(noise_bench.event_states(event)[0], islands[event])
        if source is None:
            assert (lines, reference) == ("", "0")
        else:
            assert lines == f"Hsense_{source} {source}_sense 0 {source} -1\n" and reference == f"{source}_sense"


def flat(low, high, points=400):
    freq = np.logspace(np.log10(low), np.log10(high), points)
    return freq, np.full_like(freq, LEVEL)


def white_frozen(freq, delay, sign=-1):
    low, high = freq[0], freq[-1]
    cosine = (np.sin(2 * np.pi * high * delay) - np.sin(2 * np.pi * low * delay)) / (2 * np.pi * delay)
    return LEVEL * (high - low + sign * cosine)


# the partner of each event and block, and the delay in half cycles; every shared part cancels
KNOWN = {
    ("sample1", "ota_int"): 32, ("int_in", "ota_int"): 32, ("int_in", "ota_cds"): 32,
    ("sample2", "ota_int"): 36, ("hold", "ota_int"): 47,
}

# ota_cds at its three events: islands of 3.0 and 2.1 pF give -3.0, 0.9 and 2.1 times v/Cfb
ISLANDS = {"sample1": 3.0e-12, "sample2": 2.1e-12}
COEFFICIENTS = {"sample1": -3.0e-12, "sample2": 0.9e-12, "hold": 2.1e-12}
SLOTS = {"sample1": 32, "sample2": 68, "hold": 79}


def flat_cosine(freq, delay):
    low, high = freq[0], freq[-1]
    return (np.sin(2 * np.pi * high * delay) - np.sin(2 * np.pi * low * delay)) / (2 * np.pi * delay)


def cds_expected(freq, event):
    """White noise through ota_cds's three events, weighted by the other two coefficients."""
    weight = freq[-1] - freq[0]
    for other in SLOTS:
        if other != event:
            ratio = COEFFICIENTS[other] / COEFFICIENTS[event]
            weight += ratio * flat_cosine(freq, abs(SLOTS[other] - SLOTS[event]) * noise_bench.HALF_CYCLE_S)
    return LEVEL * weight


def pairing_misses(module):
    """Events whose white-noise variance differs from the known pairing."""
    misses = []
    coefficients = module.cds_coefficients(ISLANDS)
    cases = list(KNOWN.items()) + [((event, "ota_cds"), None) for event in SLOTS]
    for low, high in ((1e3, 1e9), (1, 1e4)):
        freq, psd = flat(low, high)
        for (event, block), slots in cases:
            spectra = {"source": psd}
            variance = module.device_variances(event, freq, spectra, GAINS, {"source": block}, coefficients)["source"]
            if slots is None:
                expected = cds_expected(freq, event)
            else:
                expected = white_frozen(freq, slots * noise_bench.HALF_CYCLE_S)
            scale = GAINS[event] ** 2
            if variance != pytest.approx(scale * expected, rel=1e-6, abs=1e-6 * scale * LEVEL * (high - low)):
                misses.append((event, block, low))
    return misses


def test_cds_coefficients_known_answer():
    print("islands of 3.0 and 2.1 pF give -3.0, 0.9 and 2.1 pF, summing to zero")
    coefficients = noise_bench.cds_coefficients(ISLANDS)
    assert coefficients == pytest.approx(COEFFICIENTS, rel=1e-12)
    assert sum(coefficients.values()) == pytest.approx(0, abs=1e-24)
    with pytest.raises(spice.ReadingError):
        noise_bench.cds_coefficients({"sample1": 2.1e-12, "sample2": 3.0e-12})


def test_pairing_known_answer():
    print("white and slow noise through every event and block, against the pairing of double sampling")
    assert pairing_misses(noise_bench) == []


def test_slow_noise_cancels_at_every_event():
    freq, psd = flat(1, 1e4)
    whole = LEVEL * (1e4 - 1)
    cases = list(KNOWN) + [(event, "ota_cds") for event in SLOTS]
    for event, block in cases:
        variance = noise_bench.device_variances(event, freq, {"x": psd}, GAINS, {"x": block}, COEFFICIENTS)["x"]
        share = variance / GAINS[event] ** 2 / whole
        print(f"{event}, {block}: {share:.3g} of its slow noise stays")
        assert abs(share) < 1e-2


def test_fast_noise_is_counted_once_per_event():
    print("far above the sample rate each event keeps its whole white noise, ota_cds's too")
    freq, psd = flat(1e9, 1e11)
    whole = LEVEL * (1e11 - 1e9)
    for event in SLOTS:
        variance = noise_bench.device_variances(event, freq, {"x": psd}, GAINS, {"x": "ota_cds"}, COEFFICIENTS)["x"]
        assert variance / GAINS[event] ** 2 == pytest.approx(whole, rel=1e-3)


def planted(tmp_path, name):
    """The noise bench with one deliberate test bug applied, as a module of its own."""
    copy = tmp_path / "noise_bench.py"
    shutil.copy(noise_bench.__file__, copy)
    subprocess.run(["patch", "-s", str(copy), str(CASES / name)], check=True)
    spec = importlib.util.spec_from_file_location(f"planted_{copy.stem}", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("name", ["noise_pairing_double.patch", "noise_pairing_sign.patch",
                                  "noise_cds_weight_sign.patch"])
def test_planted_pairing_bugs_are_caught(tmp_path, name):
    print(f"{name}: the known pairing must find it")
    assert pairing_misses(planted(tmp_path, name))


def test_tail_share_known_answer():
    print("a flat charge spectrum from 1 kHz to 100 GHz keeps nine tenths of it in the last decade")
    freq, psd = flat(1e3, 1e11, 161)
    share = noise_bench.tail_share("sample2", freq, {"x": psd}, GAINS, {"x": "ota_cds"}, COEFFICIENTS)
    assert share == pytest.approx(0.9, rel=1e-3)


def test_tails_above_one_percent_fail():
    noise_bench.check_tails({"sample1": 0.004, "hold": 0.0099})
    for tails in ({"sample1": 0.004, "hold": 0.011}, {"hold": 0.011, "sample1": 0.004}, {"int_in": float("nan")}):
        with pytest.raises(readings.ReadingError):
            noise_bench.check_tails(tails)


def test_group_table_in_either_order():
    variances = {"a": 3e-8, "b": 1e-8, "c": 1e-9}
    groups = {"a": "folding sinks", "b": "switches", "c": "bench sources"}
    for order in (variances, dict(reversed(list(variances.items())))):
        lines = noise_bench.group_table({"hold": (order, groups)})
        assert lines[1].split()[-1] == "73.2%" and lines[1].startswith("folding sinks")
        ranked = noise_bench.breakdown(order, groups)
        assert [line.split()[0] for line in ranked[1:]] == ["a", "b", "c"]


def test_island_capacitance_known_answer():
    print("1 A at 1 MHz into 2 pF moves the island by 1 / (2 pi 1e6 2e-12) V, lagging a quarter turn")
    volts = 1 / (2j * np.pi * 1e6 * 2e-12)
    assert noise_bench.island_capacitance([volts, volts * 1.001]) == pytest.approx(2e-12, rel=1e-9)
    assert noise_bench.charge_gain(-0.5 / (2j * np.pi * 1e4)) == pytest.approx(-0.5, rel=1e-9)
    with pytest.raises(readings.ReadingError):
        noise_bench.island_capacitance([volts, 0.5 * volts])
    with pytest.raises(readings.ReadingError):
        noise_bench.island_capacitance([-volts])
    with pytest.raises(readings.ReadingError):
        noise_bench.charge_gain(1.0 + 0j)


def test_missing_or_garbled_probe_fails(monkeypatch):
    outputs = {"missing": "v0_re = 1.0\n", "garbled": "v0_re = 1.0.2\nv0_im = 3\n"}
    for name, text in outputs.items():
        monkeypatch.setattr(noise_bench.spice, "run", lambda folder, run, deck, wanted: readings.figures(text, wanted))
        with pytest.raises(readings.ReadingError):
            noise_bench.probe(Path("unused"), name, "", ["out"])


def sampled_charge(folder, ohms):
    """The kT/C deck's frozen variance in V^2 and its island capacitance."""
    text = (CASES / "noise_sampler.spice").read_text()
    header = f"* kT/C\n.param rswitch={ohms}\n.temp 27\n"
    deck = (header + sense_switch(text, "sampler", "isl", "drive", (), "ktc")
            + "Vdrive drive 0 dc 0 ac 1\nXs drive isl sampler\n"
            + noise_bench.noise_commands("xs.isense_ktc", "vdrive"))
    spice.run(folder, "ktc", deck, ["noise_done"])
    freq, psd, _ = checked_devices(read_raw(folder / "spectra.raw"))
    opened = "* kT/C, switch open\n.param rswitch=1e15\n" + text + "Vdrive drive 0 0\nXs drive isl sampler\n"
    phasors = noise_bench.probe(folder, "island", opened + "Iprobe 0 isl dc 0 ac 1\n", ["isl"])
    capacitance = noise_bench.island_capacitance(phasors)
    return paired_variance(freq, charge_spectrum(freq, psd)) / capacitance ** 2, capacitance, freq, psd


@pytest.mark.parametrize("ohms", [10e3, 100e3])
def test_switch_sampling_a_capacitor_gives_kt_over_c(tmp_path, ohms):
    variance, capacitance, freq, psd = sampled_charge(tmp_path, ohms)
    expected = 1.380649e-23 * 300.15 / capacitance
    print(f"{ohms:g} ohm into {1e12 * capacitance:.4g} pF: {variance:.4g} V^2 against kT/C {expected:.4g} V^2")
    assert variance == pytest.approx(expected, rel=0.02)
    charge = charge_spectrum(freq, psd)
    tail = paired_variance(freq[noise_bench.last_decade(freq)], charge[noise_bench.last_decade(freq)])
    assert tail / paired_variance(freq, charge) < noise_bench.TAIL_LIMIT


def typical_corner(folder):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT must name the folder that holds sky130A"
    kit = Path(pdk) / "sky130A" / "libs.tech" / "combined"
    assert kit.is_dir(), f"{kit} is missing"
    models = ["parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet",
              "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]
    lines = [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0"]
    lines += [f".include {kit}/continuous/{name}.spice" for name in models]
    lines += [f".include {kit}/{name}" for name in ("corners/tt.spice", "corners/tt/specialized_cells.spice",
                                                     "rescap/res_typical__cap_typical.spice",
                                                     "rescap/res_typical__cap_typical__lin.spice")]
    lines += [".temp 27", ".param vdd=1.8", ".param vref=0.5", ".param vpd=1.0", ".param fclk=16000000.0"]
    header = folder / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join(inline(f"cells/{cell}.spice") for cell in CELLS))
    return spice.Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8",
                         "SIGNOFF_TEMP": "27", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                         "SIGNOFF_DIR": str(folder)})


def operating_point(corner, name, phases):
    deck = "".join([noise_bench.circuit(corner, name, phases), ".control\nset num_threads=1\nop\n",
                    noise_bench.operating_point(), ".endc\n.end\n"])
    return spice.run(corner.folder / name, name, deck, ["op_out_int_v", "op_sum_v", "op_out_v"])


def test_integrating_deck_centres_out_int(tmp_path):
    print("operating points of the sample-1 and int_in decks at tt, 27 C")
    corner = typical_corner(tmp_path)
    for event in ("sample1", "int_in"):
        point = operating_point(corner, event, noise_bench.event_states(event)[0])
        print(f"{event}: OUT_INT {point['op_out_int_v']:.4f} V, SUM {point['op_sum_v']:.4f} V")
        assert abs(point["op_out_int_v"] - noise_bench.CENTRE_V) < 0.03
        assert abs(point["op_sum_v"] - 0.5) < 0.01
    point = operating_point(corner, "sample1", noise_bench.event_states("sample1")[0])
    assert abs(point["op_out_v"] - 0.5) < 0.01


def test_reset_state_would_put_out_int_at_vref(tmp_path):
    print("the integrating state with int_rst closed sits at VREF, as the centring test must notice")
    corner = typical_corner(tmp_path)
    phases = dict(noise_bench.event_states("sample1")[0], int_rst=True)
    point = operating_point(corner, "reset", phases)
    assert abs(point["op_out_int_v"] - 0.5) < 0.01
    assert abs(point["op_out_int_v"] - noise_bench.CENTRE_V) > 0.3
