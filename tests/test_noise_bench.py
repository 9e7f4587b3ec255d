"""Switch states and event combination of the noise bench."""

import os
from pathlib import Path

import numpy as np
import pytest

from mazer import noise_bench, readings, spice
from mazer.framedeck import inline

CELLS = ["bias", "ota_int", "integrator", "ota_cds", "cds"]
GAINS = {"k": 1.0, "sample1": 1.8, "int_in": 1.7, "sample2": 1.8}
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


def test_quantities_carry_the_measured_gains():
    combos = noise_bench.quantities(GAINS)
    assert combos["sample1"] == {"xlux.out_int": 1, "xlux.s": -1.8}
    assert combos["int_in"] == {"xlux.out_int": 1, "xlux.sum": -1.7}
    assert combos["sample2"] == {"out": 1, "xlux.s": -1.8}
    assert combos["hold"] == {"out": 1}
    line = noise_bench.combination(combos["sample1"])
    assert line == "Ecomb comb 0 vol='(1)*v(xlux.out_int) + (-1.8)*v(xlux.s)'\n"


def flat(low, high, points=400):
    freq = np.logspace(np.log10(low), np.log10(high), points)
    return freq, np.full_like(freq, LEVEL)


def white_frozen(freq, delay, sign=-1):
    low, high = freq[0], freq[-1]
    cosine = (np.sin(2 * np.pi * high * delay) - np.sin(2 * np.pi * low * delay)) / (2 * np.pi * delay)
    return LEVEL * (high - low + sign * cosine)


@pytest.mark.parametrize("ratio", [1.0, 2.0])
def test_white_noise_known_answer(ratio):
    print(f"white noise through every event with Cs/Cfb = {ratio}")
    freq, psd = flat(1e3, 1e9)
    gains = dict(GAINS, k=ratio)
    device = "xlux.xint.xamp.xm1"
    expected = {
        "sample1": ratio ** 2 * white_frozen(freq, 1e-6),
        "int_in": ratio ** 2 * white_frozen(freq, 1e-6),
        "sample2": white_frozen(freq, 18 * 62.5e-9),
        "hold": white_frozen(freq, 23.5 * 62.5e-9),
    }
    for event, value in expected.items():
        variance = noise_bench.device_variances(event, freq, {device: psd}, gains)[device]
        assert variance == pytest.approx(value, rel=1e-6)


def slow(event, device, signs=None, monkeypatch=None):
    freq, psd = flat(1, 1e4)
    if signs:
        monkeypatch.setattr(noise_bench, "SIGNS", dict(noise_bench.SIGNS, **signs))
    return noise_bench.device_variances(event, freq, {device: psd}, GAINS)[device] / (LEVEL * (1e4 - 1))


def test_slow_noise_of_the_integrator_cancels():
    print("ota_int's slow noise leaves every event's share")
    for event in noise_bench.EVENTS:
        assert slow(event, "xlux.xint.xamp.xm1") < 1e-2


def test_slow_noise_of_ota_cds_enters_once():
    print("ota_cds's slow noise stays in sample 2 and cancels between sample 1 and the hold")
    assert slow("sample2", "xlux.xcds.xamp.xm1") == pytest.approx(1, rel=1e-6)
    assert slow("sample1", "xlux.xcds.xamp.xm1") < 1e-2
    assert slow("hold", "xlux.xcds.xamp.xm1") < 1e-2


@pytest.mark.parametrize("event", ["sample1", "int_in", "sample2", "hold"])
def test_a_wrong_sign_in_the_combination_is_caught(event, monkeypatch):
    print(f"{event} with its sign at OUT flipped keeps its slow noise twice over")
    sign, scaled = noise_bench.SIGNS[event]
    device = "xlux.xint.xamp.xm1" if event != "hold" else "xlux.xcds.xamp.xm1"
    assert slow(event, device, {event: (-sign, scaled)}, monkeypatch) > 1.9


def test_breakdown_ranks_in_either_order():
    variances = {"xlux.xint.xamp.xm5": 1e-8, "xlux.xcds.xamp.xm4": 3e-8, "rpd": 1e-9}
    for order in (variances, dict(reversed(list(variances.items())))):
        lines = noise_bench.breakdown(order)
        assert lines[0].strip().startswith("ota_cds 73.2%, ota_int 24.4%, photodiode shunt 2.4%")
        assert [line.split()[0] for line in lines[1:]] == ["xlux.xcds.xamp.xm4", "xlux.xint.xamp.xm5", "rpd"]


def test_missing_partner_fails():
    freq, psd = flat(1e3, 1e6)
    with pytest.raises(KeyError):
        noise_bench.device_variances("sample3", freq, {"rpd": psd}, GAINS)
    with pytest.raises(ValueError):
        noise_bench.device_variances("hold", freq, {"rpd": psd[:-1]}, GAINS)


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


def fake_runs(monkeypatch, broken=None):
    ratio, island = 0.98, 1.8 * 0.98
    runs = {
        "gain_sample1_out": {"s": 0.3 + 0.8j, "out_int": 0.01j},
        "gain_sample1_photodiode": {"s": 0.02 - 0.01j, "out_int": 5 - 3j},
        "gain_int_in_out_int": {"sum": 0.1 + 0.02j, "out_int": 0.17 + 0.034j, "s": 0.001, "out": 0.002},
        "gain_sample2_out": {"s": 0.2 - 0.1j, "out": 0.36 - 0.18j, "out_int": 0.001, "sum": 0.001},
    }
    for name in ("gain_sample1_out", "gain_sample1_photodiode"):
        node = runs[name]
        node["out"] = (1 + island) * node["s"] - ratio * node["out_int"]
        node["sum"] = 0.001

    def run(folder, name, deck, wanted):
        lines = []
        for node, value in runs[name].items():
            lines += [f"{node}_re = {complex(value).real!r}", f"{node}_im = {complex(value).imag!r}"]
        if broken and broken[0] == name:
            lines = [line for line in lines if not line.startswith(broken[1] + " ")]
            lines.append(broken[2])
        return readings.figures("\n".join(lines), wanted)

    monkeypatch.setattr(noise_bench.spice, "run", run)
    return spice.Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
                         "SIGNOFF_HEADER": __file__, "SIGNOFF_NETLIST": __file__, "SIGNOFF_DIR": "unused"})


def test_gains_known_answer(monkeypatch):
    print("gains from exact phasors: Cs/Cfb 0.98, g 1.8 at sample 1, 1.7 at int_in, 1.8 at sample 2")
    gains = noise_bench.measure_gains(fake_runs(monkeypatch))
    assert gains == pytest.approx({"k": 0.98, "sample1": 1.8, "int_in": 1.7, "sample2": 1.8}, rel=1e-9)


def test_missing_or_garbled_gain_fails(monkeypatch):
    with pytest.raises(readings.ReadingError):
        noise_bench.measure_gains(fake_runs(monkeypatch, ("gain_sample2_out", "s_im", "")))
    with pytest.raises(readings.ReadingError):
        noise_bench.measure_gains(fake_runs(monkeypatch, ("gain_int_in_out_int", "sum_re", "sum_re = 1.0.2")))
    with pytest.raises(ValueError):
        noise_bench.measure_gains(fake_runs(monkeypatch, ("gain_sample1_photodiode", "s_re", "s_re = -1e9")))
