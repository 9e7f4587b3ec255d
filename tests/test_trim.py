"""Production trim procedure."""

import numpy as np
import pytest

from mazer.trim import (ENDS, OutOfRange, TrimError, choose_code, production_reader, transimpedance_mohm,
                        trim_part, trimmed_yield_pct)

WINDOW_S = 1e-6


def readings_for(fixed_pf, unit_ff, baseline=0.4, current=1e-6):
    """Held readings of an ideal T/Cf integrator at the two trim codes."""
    result = {}
    for code in (48, 63):
        capacitance = fixed_pf * 1e-12 + code * unit_ff * 1e-15
        result[code] = (baseline, baseline + current * WINDOW_S / capacitance)
    return result


def test_typical_array_gives_code_32():
    result = choose_code(readings_for(0.70, 9.25))
    assert result.code == 32
    assert result.predicted_mohm == pytest.approx(1.0, abs=0.006)


def test_capacitors_low_need_a_higher_code():
    # plates 12% low and cells 21% low, as at the fast corner
    assert choose_code(readings_for(0.616, 7.31)).code == 53


def test_capacitors_high_need_a_lower_code():
    assert choose_code(readings_for(0.784, 11.19)).code == 19


def test_swapped_zero_and_full_scale_fail():
    readings = {code: (full, zero) for code, (zero, full) in readings_for(0.70, 9.25).items()}
    with pytest.raises(TrimError):
        choose_code(readings)


def test_swapped_codes_fail():
    good = readings_for(0.70, 9.25)
    with pytest.raises(TrimError):
        choose_code({48: good[63], 63: good[48]})


@pytest.mark.parametrize("drop", [48, 63])
def test_missing_reading_fails(drop):
    readings = readings_for(0.70, 9.25)
    del readings[drop]
    with pytest.raises(TrimError):
        choose_code(readings)


def test_missing_value_fails():
    readings = readings_for(0.70, 9.25)
    readings[48] = (0.4, None)
    with pytest.raises(TrimError):
        choose_code(readings)


def test_out_of_range_fails():
    with pytest.raises(TrimError):
        choose_code(readings_for(1.2, 9.25))


def test_transimpedance_units():
    assert transimpedance_mohm(0.40, 1.40) == pytest.approx(1.0)
    assert transimpedance_mohm(0.40, 0.90, 0.5e-6) == pytest.approx(1.0)


# Trim over a population

def ideal_part(fixed_pf, unit_ff, drift_pct=None):
    """T/Cf of a part, with a transimpedance drift in % at each supply and temperature."""
    drift_pct = drift_pct or {}

    def check(code, vdd, temp):
        return WINDOW_S / (fixed_pf * 1e-12 + code * unit_ff * 1e-15) * (1 + drift_pct.get((vdd, temp), 0) / 100)
    return check


def quiet_tester(check, baseline=0.4):
    return production_reader(lambda code: check(code, 1.8, 27), baseline, 0.0, np.random.default_rng(1))


def test_part_trims_to_the_nearest_code():
    check = ideal_part(0.70, 9.25)
    result = trim_part(quiet_tester(check), check)
    print(result)
    assert result.code == 32 and result.passed
    # 0.70 pF and 32 cells of 9.25 fF make 0.996 pF, 0.40% high
    assert result.errors_pct[(1.71, -40)] == pytest.approx(0.4016, rel=1e-3)


def test_part_fails_on_drift_at_one_end():
    check = ideal_part(0.70, 9.25, {(1.89, 85): 1.2})
    result = trim_part(quiet_tester(check), check)
    assert not result.passed
    assert result.errors_pct[(1.89, 85)] == pytest.approx(1.606, rel=1e-3)
    assert trim_part(quiet_tester(check), check, ENDS[:3]).passed


def test_population_yield():
    # the third part needs a code above 63, the fourth drifts out at the cold end
    parts = [ideal_part(0.70, 9.25), ideal_part(0.784, 11.19), ideal_part(0.55, 7.0),
             ideal_part(0.616, 7.31, {(1.71, -40): -1.8})]
    results = [trim_part(quiet_tester(check), check) for check in parts]
    assert [result.code for result in results] == [32, 19, -1, 53]
    assert trimmed_yield_pct(results) == pytest.approx(50.0)


def test_yield_of_no_parts_fails():
    with pytest.raises(TrimError):
        trimmed_yield_pct([])


def test_reading_noise_reaches_the_readings():
    check = ideal_part(0.70, 9.25)
    read = production_reader(lambda code: check(code, 1.8, 27), 0.4, 1e-3, np.random.default_rng(3))
    zeros = np.array([read(48)[0] for _ in range(2000)])
    assert zeros.std() == pytest.approx(1e-3, rel=0.1)
    assert zeros.mean() == pytest.approx(0.4, abs=1e-4)


def test_population_trim_fails_on_swapped_readings():
    check = ideal_part(0.70, 9.25)
    read = quiet_tester(check)
    with pytest.raises(TrimError) as error:
        trim_part(lambda code: read(code)[::-1], check)
    assert not isinstance(error.value, OutOfRange)


def test_population_trim_fails_on_a_missing_reading():
    check = ideal_part(0.70, 9.25)
    read = quiet_tester(check)
    with pytest.raises(TrimError):
        trim_part(lambda code: None if code == 63 else read(code), check)
    with pytest.raises(TrimError):
        trim_part(lambda code: (read(code)[0], None), check)


def test_population_trim_fails_on_a_missing_transimpedance():
    check = ideal_part(0.70, 9.25)
    with pytest.raises(TrimError):
        trim_part(quiet_tester(check), lambda code, vdd, temp: float("nan"))
