"""Model of gain, errors and noise, and the figures the model bench reads."""

import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from mazer import model, model_bench, records
from mazer.readings import ReadingError

WU_INT = 2 * math.pi * 20e6
WU_CDS = 2 * math.pi * 10e6


def blocks(**changes):
    """A front end with round figures: 1.00 pF at code 30, 2 pF photodiode, Cs = Cfb = 2 pF."""
    figures = dict(
        fclk=16e6,
        array=model.Array(0.7e-12, [10e-15 * 2 ** bit for bit in range(6)]),
        photodiode_f=2e-12,
        sum_other_f=0.8e-12,
        integrator_amp=model.Amplifier(1e4, WU_INT, 1e-16),
        cs_f=2e-12,
        cfb_f=2e-12,
        s_total_f=5.5e-12,
        cds_amp=model.Amplifier(1e4, WU_CDS, 4e-16),
        shunt_ohm=1e9,
        adc_f=2e-12,
        temp_c=27,
    )
    figures.update(changes)
    return model.Blocks(**figures)


# Transimpedance

def test_window_over_one_picofarad_is_one_megaohm():
    front = blocks()
    print(f"T = {front.window_s * 1e6:.4g} us, Cf(30) = {front.array.capacitance(30) * 1e12:.4g} pF")
    assert front.window_s == pytest.approx(1e-6, rel=1e-12)
    assert model.ideal_ohm(front, 30) == pytest.approx(1.00e6, rel=1e-12)


def test_array_adds_the_selected_bits():
    array = blocks().array
    assert array.capacitance(0) == pytest.approx(0.70e-12)
    assert array.capacitance(63) == pytest.approx(1.33e-12)
    assert array.capacitance(0b100001) == pytest.approx(1.03e-12)
    assert array.unit_f == pytest.approx(10e-15)


def test_quantisation_is_half_a_code():
    # 10 fF steps on 1.00 pF at code 30 and on 1.33 pF at code 63
    assert model.quantisation_pct(blocks(), 30) == pytest.approx(0.5, rel=1e-9)
    assert model.quantisation_pct(blocks(), 63) == pytest.approx(50 * 10 / 1330, rel=1e-9)


def test_finite_gain_lowers_the_transimpedance():
    # 1 + (1 + 0.8 + 2) pF / (1e4 x 1 pF)
    factor = model.finite_gain_factor(blocks(), 30)
    assert factor == pytest.approx(1 / 1.00038, rel=1e-9)
    lower = model.finite_gain_factor(blocks(integrator_amp=model.Amplifier(5e3, WU_INT)), 30)
    assert 1 - lower == pytest.approx(2 * (1 - factor), rel=1e-3)


def test_ramp_term_raises_the_transimpedance():
    # (1 + 0.8) pF / (1 pF x 2 pi 20 MHz x 1 us) = 1.432%
    assert model.terms_pct(blocks(), 30)["ramp"] == pytest.approx(1.4324, rel=1e-4)
    faster = blocks(integrator_amp=model.Amplifier(1e4, 2 * WU_INT))
    assert model.terms_pct(faster, 30)["ramp"] == pytest.approx(0.7162, rel=1e-4)


def test_photodiode_is_not_in_the_ramp_term():
    heavier = blocks(photodiode_f=4e-12)
    assert model.ramp_factor(heavier, 30) == model.ramp_factor(blocks(), 30)
    assert model.finite_gain_factor(heavier, 30) < model.finite_gain_factor(blocks(), 30)


def test_shunt_and_subtractor_terms():
    terms = model.terms_pct(blocks(), 30)
    assert terms["shunt"] == pytest.approx(-7.958e-4, rel=1e-3)
    assert terms["cds"] == pytest.approx(-0.02749, rel=1e-3)
    assert model.cds_gain(blocks(cs_f=4e-12, s_total_f=7.5e-12)) == pytest.approx(2 / 1.000375, rel=1e-9)


def test_transimpedance_combines_every_term():
    assert model.transimpedance_ohm(blocks(), 30) == pytest.approx(1.013652e6, rel=1e-6)


def test_transfer_is_linear_without_a_dc_sweep():
    front = blocks()
    steps = model.transfer(front, 30, [0, 0.5e-6, 1e-6])
    assert steps[0] == 0
    assert steps[2] == pytest.approx(model.transimpedance_ohm(front, 30) * 1e-6, rel=1e-9)
    assert steps[1] == pytest.approx(steps[2] / 2, rel=1e-9)


def test_static_error_curve_bends_the_transfer():
    # the gain falls from 1e4 to 400 below 0.5 V, where only the 1 uA step ends
    levels = [0.1, 0.5, 1.5]
    bent = replace(blocks().integrator_amp, levels_v=levels, error_v=[-1.0e-3, 0.0, 1.0e-4])
    front = blocks(integrator_amp=bent)
    half, full = model.transfer(front, 30, [0.5e-6, 1e-6])
    print(f"half scale {half:.6f} V, full scale {full:.6f} V")
    assert full < 2 * half - 1e-3
    assert 2 * half - full == pytest.approx(2.1e-3, rel=0.05)


# Noise

EXPECTED_UV = {
    "sample1_ktc_s": 60.22,
    "sample1_ktc_photodiode": 91.04,
    "sample1_ota_int": 109.26,
    "sample1_ota_cds": 138.72,
    "int_in_ktc_photodiode": 91.04,
    "int_in_ota_int": 109.26,
    "sample2_ktc_s": 45.52,
    "sample2_ota_cds": 131.45,
    "hold_ktc_adc": 45.52,
    "hold_ota_cds": 104.86,
}


@pytest.mark.parametrize("term", list(EXPECTED_UV))
def test_noise_term(term):
    value = model.noise_terms_v(blocks(), 30)[term] * 1e6
    print(f"{term}: {value:.4g} uV at OUT")
    assert value == pytest.approx(EXPECTED_UV[term], rel=2e-3)


def test_ktc_terms_follow_temperature():
    cold = model.noise_terms_v(blocks(temp_c=-273.15 + 75.0375), 30)
    warm = model.noise_terms_v(blocks(), 30)
    assert cold["hold_ktc_adc"] == pytest.approx(warm["hold_ktc_adc"] / 2, rel=1e-6)


def test_shunt_and_shot_noise():
    assert model.shunt_noise_a(blocks()) == pytest.approx(2.879e-12, rel=1e-3)
    assert model.shot_noise_a(1e-6, 1e-6) == pytest.approx(0.4003e-9, rel=1e-3)
    assert model.shot_noise_a(0.25e-6, 1e-6) == pytest.approx(0.2001e-9, rel=1e-3)


def test_input_noise_is_referred_through_the_transimpedance():
    terms = model.input_noise_a(blocks(), 30)
    rt = model.transimpedance_ohm(blocks(), 30)
    assert terms["hold_ktc_adc"] == pytest.approx(45.52e-6 / rt, rel=2e-3)
    assert terms["total"] == pytest.approx(0.3053e-9, rel=1e-3)


# Missing or garbled figures

@pytest.mark.parametrize("change", [
    {"cfb_f": float("nan")},
    {"cs_f": -2e-12},
    {"photodiode_f": 0},
    {"s_total_f": 3e-12},
    {"fclk": None},
])
def test_garbled_block_figure_fails(change):
    with pytest.raises(model.ModelError):
        blocks(**change)


def test_garbled_array_fails():
    with pytest.raises(model.ModelError):
        model.Array(0.7e-12, [10e-15] * 5)
    with pytest.raises(model.ModelError):
        model.Array(0.7e-12, [10e-15, -20e-15, 40e-15, 80e-15, 160e-15, 320e-15])
    with pytest.raises(model.ModelError):
        blocks().array.capacitance(64)


def test_garbled_amplifier_fails():
    with pytest.raises(model.ModelError):
        model.Amplifier(0.5, WU_INT)
    with pytest.raises(model.ModelError):
        model.Amplifier(1e4, float("nan"))
    with pytest.raises(model.ModelError):
        model.Amplifier(1e4, WU_INT, levels_v=[1.0, 0.5], error_v=[0, 0])


# Model bench readings

def single_pole(a0, wu_hz):
    frequency = 10.0 ** (np.arange(91) / 10)
    pole = 2 * math.pi * wu_hz / a0
    return frequency, a0 / (1 + 2j * math.pi * frequency / pole)


def test_open_loop_gives_a0_and_wu():
    frequency, gain = single_pole(2e5, 22e6)
    a0, wu = model_bench.open_loop(frequency, gain)
    assert a0 == pytest.approx(2e5, rel=1e-6)
    assert wu / (2 * math.pi) == pytest.approx(22e6, rel=1e-6)


def test_open_loop_refuses_a_rising_phase():
    frequency, gain = single_pole(2e5, 22e6)
    with pytest.raises(ReadingError):
        model_bench.open_loop(frequency, np.conj(gain))


CASES = Path(__file__).parent / "cases"
TAGS = ["int0", "cds0", "int1", "cds1", "int2", "cds2"]


def test_gains_from_an_ac_run():
    # ota_int and ota_cds at tt, 27 C, 1.71, 1.8 and 1.89 V
    gains = model_bench.read_gains(CASES / "model_gains.txt", TAGS)
    a0, wu = gains["int1"]
    print(f"ota_int at 1.8 V: {20 * math.log10(a0):.3f} dB, {wu / 2 / math.pi / 1e6:.3f} MHz")
    assert 20 * math.log10(a0) == pytest.approx(108.28, abs=0.01)
    assert wu / (2 * math.pi) == pytest.approx(22.42e6, rel=1e-3)
    assert gains["cds1"][1] / (2 * math.pi) == pytest.approx(9.815e6, rel=1e-3)
    assert gains["int0"][1] < gains["int1"][1] < gains["int2"][1]


def test_garbled_gains_fail():
    with pytest.raises(ReadingError):
        model_bench.read_gains(CASES / "model_gains_garbled.txt", TAGS)
    with pytest.raises(ReadingError):
        model_bench.read_gains(CASES / "model_gains.txt", TAGS[::-1])
    with pytest.raises(ReadingError):
        model_bench.read_gains(CASES / "model_missing.txt", TAGS)


# Switch states of the capacitance runs

# cycle 20, inside the integration window, from the frame timing table
INTEGRATING_CLOSED = {"int_in", "int_fb", "cds_trk", "cds_shr"}
PHASE_PINS = {"int_in", "int_park", "cds_trk", "cds_clamp", "cds_az", "cds_shg", "cds_shr", "int_rst",
              "int_fb", "int_gnd", "int_ped"}


def closed_per_run(deck, vdd):
    """The phase pins held high in each ac run of a capacitance deck, in run order."""
    runs, held = [], {}
    for line in deck.splitlines():
        words = line.split()
        if words[:1] == ["alter"] and words[1].startswith("vpin_") and words[1][5:] in PHASE_PINS:
            held[words[1][5:]] = float(words[2].split("=")[1]) == vdd
        elif words[:2] == ["ac", "lin"]:
            runs.append({pin for pin, high in held.items() if high})
            if set(held) != PHASE_PINS:
                raise AssertionError(f"run {len(runs)} sets only {sorted(held)}")
            held = {}
    return runs


def test_capacitance_runs_hold_the_integrating_state():
    deck, names = model_bench.capacitance_deck("* header\n", "* netlist\n", (0, 1, 63), 33, 1.8)
    runs = dict(zip(names, closed_per_run(deck, 1.8), strict=True))
    assert names == ["c0", "c1", "c2", "own", "open", "fb"]
    for name, closed in runs.items():
        expected = INTEGRATING_CLOSED - {"int_in"} if name == "open" else INTEGRATING_CLOSED
        assert closed == expected, name


def test_a_wrong_switch_state_is_found():
    deck, _ = model_bench.capacitance_deck("* header\n", "* netlist\n", (0,), 33, 1.8)
    flipped = deck.replace("alter vpin_cds_az dc=0\n", "alter vpin_cds_az dc=1.8\n", 1)
    assert closed_per_run(flipped, 1.8)[0] == INTEGRATING_CLOSED | {"cds_az"}


def test_array_from_bit_runs():
    cf = {0: 0.7e-12, **{1 << bit: 0.7e-12 + 10e-15 * 2 ** bit for bit in range(6)}, 63: 1.33e-12}
    array = model_bench.array_from(cf)
    assert array.fixed_f == pytest.approx(0.7e-12)
    assert array.bits_f[5] == pytest.approx(320e-15)


def test_array_from_refuses_runs_that_do_not_add_up():
    cf = {0: 0.7e-12, **{1 << bit: 0.7e-12 + 10e-15 * 2 ** bit for bit in range(6)}, 63: 1.40e-12}
    with pytest.raises(ReadingError):
        model_bench.array_from(cf)
    del cf[63], cf[16]
    with pytest.raises(ReadingError):
        model_bench.array_from(cf)


def test_spice_values():
    assert model_bench.value("2p") == pytest.approx(2e-12)
    assert model_bench.value("1g") == pytest.approx(1e9)
    assert model_bench.value("10meg") == pytest.approx(1e7)
    with pytest.raises(ReadingError):
        model_bench.value("2x")


HEADER = """* tt
.include /kit/continuous/parameters_fet_tt.spice
.include /kit/continuous/parameters_res_nom.spice
.include /kit/continuous/parameters_cap_nom.spice
.include /kit/corners/tt.spice
.include /kit/corners/tt/specialized_cells.spice
.include /kit/rescap/res_typical__cap_typical.spice
.include /kit/rescap/res_typical__cap_typical__lin.spice
.temp 27
.param vdd=1.8
"""


def test_header_variant_swaps_process_and_capacitors():
    text = model_bench.variant(HEADER, process="ss", capacitors="high", temp=-40, vdd=1.71)
    print(text)
    assert "parameters_fet_ss.spice" in text and "corners/ss.spice" in text and "corners/ss/" in text
    assert "parameters_cap_high.spice" in text and "parameters_res_high.spice" in text
    assert "rescap/res_high__cap_high.spice" in text and "rescap/res_high__cap_high__lin.spice" in text
    assert ".temp -40" in text and ".param vdd=1.71" in text
    assert "_tt" not in text and "typical" not in text


def test_header_variant_fails_on_a_missing_line():
    with pytest.raises(ReadingError):
        model_bench.variant(HEADER.replace(".temp 27\n", ""), temp=85)
    with pytest.raises(ReadingError):
        model_bench.variant(HEADER.replace("parameters_fet_tt", "fets"), process="ff")


# Population

def test_corner_axis():
    assert model.between(-3, 1.0, 2.0, 4.0) == pytest.approx(1.0)
    assert model.between(0, 1.0, 2.0, 4.0) == pytest.approx(2.0)
    assert model.between(1.5, 1.0, 2.0, 4.0) == pytest.approx(3.0)
    assert model.between(-1.5, 1.0, 2.0, 4.0) == pytest.approx(1.5)


def lot():
    low = model.Array(0.616e-12, [7.31e-15 * 2 ** bit for bit in range(6)])
    typical = model.Array(0.70e-12, [9.25e-15 * 2 ** bit for bit in range(6)])
    high = model.Array(0.784e-12, [11.19e-15 * 2 ** bit for bit in range(6)])
    amplifiers = {(process, temp, vdd): model.Amplifier(1e4, WU_INT * scale)
                  for process, scale in (("ss", 0.9), ("tt", 1.0), ("ff", 1.2))
                  for temp in (-40, 27, 85) for vdd in (1.71, 1.8, 1.89)}
    return model.Lot(blocks(), {"low": low, "typical": typical, "high": high}, amplifiers)


def test_part_at_the_corners_has_the_corner_array():
    # plates 12% and cells 21% apart at the capacitor corners
    quiet = model.Spread(cell_mismatch=0, gradient=0)
    for corner, name in ((-3, "low"), (3, "high")):
        part = model.Part(corner, 0, 0, 0, np.zeros(6))
        array = model.part_array(lot(), part, quiet)
        assert array.fixed_f == pytest.approx(lot().arrays[name].fixed_f, rel=1e-12)
        assert array.unit_f == pytest.approx(lot().arrays[name].unit_f, rel=1e-12)


def test_part_amplifier_follows_process_and_plates():
    part = model.Part(0, 3, 0, 0, np.zeros(6))
    assert model.part_amplifier(lot(), part, 1.8, 27).wu == pytest.approx(1.2 * WU_INT)
    part = model.Part(3, 0, 0, 0, np.zeros(6))
    assert model.part_amplifier(lot(), part, 1.8, 27).wu == pytest.approx(WU_INT * 0.70 / 0.784)
    with pytest.raises(model.ModelError):
        model.part_amplifier(lot(), part, 1.8, 50)


def test_bit_mismatch_shrinks_with_the_bit():
    spread = model.Spread(gradient=0)
    part = model.Part(0, 0, 0, 0, np.ones(6))
    array = model.part_array(lot(), part, spread)
    typical = lot().arrays["typical"]
    errors = [array.bits_f[bit] / typical.bits_f[bit] - 1 for bit in range(6)]
    unit_sigma = model.MIM_MISMATCH_UM / math.sqrt(9.25e-15 / model.MIM_AREA_F_PER_UM2)
    assert errors[0] == pytest.approx(unit_sigma, rel=1e-9)
    assert errors[2] == pytest.approx(unit_sigma / 2, rel=1e-9)


def test_parts_repeat_with_the_seed():
    first = model.draw_parts(5, 7, model.Spread())
    second = model.draw_parts(5, 7, model.Spread())
    assert [part.corner for part in first] == [part.corner for part in second]
    assert first[0].corner != model.draw_parts(5, 8, model.Spread())[0].corner


# Records

def corner_record(name, code=33, nonlinear=0.0):
    currents = list(np.linspace(0, 1e-6, 21))
    steps = [current * 1e6 - nonlinear * (current * 1e6) * (1 - current * 1e6) for current in currents]
    terms = {**{name: 0.1e-9 for name in records.TERMS}, "total": 0.45e-9}
    return {
        "corner": name, "process": "tt", "vdd": 1.8, "temp": 27, "window_s": 1e-6, "code": code,
        "rt_ohm": [1e6 * (1.3 - 0.3 * entry / 63) for entry in range(64)],
        "terms_pct": {"ramp": 1.27}, "currents_a": currents, "steps_v": steps, "nonlinearity_pct_fs": 0.0,
        "noise_a": {"27": terms, "85": terms}, "parts": 3, "seed": 1, "codes": [30, 33, -1],
        "worst_pct": [0.2, -1.7, None], "yield_pct": 33.3,
    }


def test_deviation_from_the_endpoint_line():
    assert np.allclose(records.deviation_pct(corner_record("tt")), 0, atol=1e-12)
    # a bow of 1% at mid-scale is 0.898% of full scale below the line through 50 nA and 1 uA
    bowed = records.deviation_pct(corner_record("tt", nonlinear=0.04))
    assert bowed[10] == pytest.approx(-0.898, rel=1e-3)
    assert bowed[1] == pytest.approx(0, abs=1e-12) and bowed[-1] == pytest.approx(0, abs=1e-12)


def test_records_need_every_corner(tmp_path):
    for name in ("tt", "fast"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "records.json").write_text(json.dumps(corner_record(name)))
    with pytest.raises(SystemExit):
        records.load(tmp_path)


def test_records_write_tables_and_plots(tmp_path):
    for name in records.CORNER_ORDER:
        (tmp_path / name).mkdir()
        (tmp_path / name / "records.json").write_text(json.dumps(corner_record(name)))
    document = tmp_path / "records.md"
    records.write(tmp_path, document, tmp_path / "plots")
    text = document.read_text()
    assert "| trimmed code | 33 | 33 | 33 |" in text
    assert "| 32 | 1.1476 | 1.1476 | 1.1476 |" in text
    assert "| total | 0.4500 | 0.4500 |" in text
    for name in ("rt_code", "transfer", "noise", "yield"):
        assert (tmp_path / "plots" / f"{name}.png").stat().st_size > 1000
