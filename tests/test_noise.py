"""Sampled noise from .noise spectra."""

from pathlib import Path

import numpy as np
import pytest

from mazer import noise_bench
from mazer.noise import (GROUPS, charge_spectrum, checked_devices, device_spectra, flatten, frozen_variance,
                         last_decade, noise_groups, paired_variance, parse_netlist, read_raw, real_gain,
                         sampled_variance, sense_switch, source_device, total)
from mazer.readings import ReadingError

CASES = Path(__file__).parent / "cases"
LEVEL = 1e-14


def white(top, points=200001):
    freq = np.linspace(0, top, points)
    return freq, np.full_like(freq, LEVEL)


def two_sample_white(low, top, delay):
    # integral of 4 sin^2(pi f d) from low to top
    return LEVEL * (2 * (top - low) - (np.sin(2 * np.pi * top * delay) - np.sin(2 * np.pi * low * delay))
                    / (np.pi * delay))


def test_white_noise_known_answer():
    print("two samples of white noise on a fine linear grid")
    top, delay = 10.3e6, 1e-6
    freq, psd = white(top)
    assert sampled_variance(freq, psd, delay) == pytest.approx(two_sample_white(0, top, delay), rel=1e-6)


def test_coarse_log_grid_does_not_alias():
    print("white noise on the benches' own grid, 20 points a decade, far coarser than the weight's ripple")
    freq = np.logspace(3, 9, 121)
    psd = np.full_like(freq, LEVEL)
    delay = 1e-6
    expected = two_sample_white(freq[0], freq[-1], delay)
    assert sampled_variance(freq, psd, delay) == pytest.approx(expected, rel=1e-9)
    assert frozen_variance(freq, psd, delay) == pytest.approx(expected / 2, rel=1e-9)


def test_slow_noise_is_cancelled():
    print("a 1 kHz band seen 1 us apart keeps at most (2 pi 1e3 1e-6)^2 of its power")
    freq = np.linspace(0, 1e3, 1001)
    psd = np.full_like(freq, 1e-10)
    assert sampled_variance(freq, psd, 1e-6) < 1e-10 * 1e3 * 4e-5


def test_delay_scales_slow_noise_by_its_square():
    freq = np.linspace(0, 1e3, 1001)
    psd = np.full_like(freq, 1e-10)
    ratio = sampled_variance(freq, psd, 2e-6) / sampled_variance(freq, psd, 1e-6)
    assert ratio == pytest.approx(4, rel=1e-3)


def test_frozen_white_noise_counts_once():
    top, delay = 50e6, 1e-6
    freq, psd = white(top)
    assert frozen_variance(freq, psd, delay) == pytest.approx(LEVEL * top, rel=1e-3)


def test_partner_sign_decides_slow_noise():
    print("slow noise: opposite signs cancel, equal signs double, no partner keeps it once")
    freq = np.linspace(1, 1e3, 1000)
    psd = np.full_like(freq, 1e-10)
    plain = 1e-10 * (1e3 - 1)
    assert paired_variance(freq, psd) == pytest.approx(plain, rel=1e-9)
    assert paired_variance(freq, psd, 1e-6, -1) < 1e-4 * plain
    assert paired_variance(freq, psd, 1e-6, 1) == pytest.approx(2 * plain, rel=1e-4)
    with pytest.raises(ValueError):
        paired_variance(freq, psd, 1e-6, 0)


def test_bad_spectra_fail():
    freq, psd = white(1e6, 11)
    with pytest.raises(ValueError):
        sampled_variance(freq[::-1], psd, 1e-6)
    with pytest.raises(ValueError):
        sampled_variance(freq, psd[:-1], 1e-6)
    bad = psd.copy()
    bad[3] = np.nan
    with pytest.raises(ValueError):
        sampled_variance(freq, bad, 1e-6)
    with pytest.raises(ValueError):
        sampled_variance(freq, -psd, 1e-6)
    with pytest.raises(ValueError):
        sampled_variance(freq, psd, 0)


def test_total():
    assert total([0.3, 0.4]) == pytest.approx(0.5)
    assert total([0.4, 0.3]) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        total([])
    with pytest.raises(ValueError):
        total([0.1, -0.2])


def test_charge_spectrum_known_answer():
    print("1 pA/rtHz at 1 MHz carries (1e-12 / 2 pi 1e6)^2 C^2/Hz, four times less at 2 MHz")
    freq = np.array([1e6, 2e6])
    charge = charge_spectrum(freq, np.array([1e-24, 1e-24]))
    assert charge == pytest.approx([1e-24 / (2 * np.pi * 1e6) ** 2, 1e-24 / (2 * np.pi * 2e6) ** 2], rel=1e-12)
    with pytest.raises(ValueError):
        charge_spectrum(np.array([0, 1e6]), np.array([1e-24, 1e-24]))


def test_last_decade():
    freq = np.logspace(3, 11, 161)
    inside = last_decade(freq)
    assert inside.sum() == 21 and freq[inside][0] == pytest.approx(1e10)
    with pytest.raises(ValueError):
        last_decade(np.logspace(3, 3.5, 11))


def test_real_gain():
    assert real_gain(-1.7 + 0.017j, "gain") == pytest.approx(-1.7)
    for bad in (1 + 1j, 0, complex("nan")):
        with pytest.raises(ReadingError):
            real_gain(bad, "gain")


SAMPLER = (CASES / "noise_sampler.spice").read_text()


def test_sense_switch_rewires_the_island_side():
    print("the sense source sits between the switch and the island, and feeds isense_<label>")
    text = sense_switch(SAMPLER, "sampler", "isl", "drive", (), "ktc")
    assert "R1 drive sense_ktc {rswitch}" in text
    assert "Vsense_ktc sense_ktc isl 0" in text and "Hsense_ktc isense_ktc 0 Vsense_ktc 1" in text
    assert text.index("Hsense_ktc") < text.index(".ends sampler")


def test_sense_switch_refuses_a_missing_or_unclear_switch():
    with pytest.raises(ReadingError):
        sense_switch(SAMPLER, "sampler", "isl", "nowhere", (), "ktc")
    with pytest.raises(ReadingError):
        sense_switch(SAMPLER, "nocell", "isl", "drive", (), "ktc")
    twin = SAMPLER.replace("C1 isl 0 1p", "C1 isl 0 1p\nM2 drive g isl 0 nfet")
    with pytest.raises(ReadingError):
        sense_switch(twin, "sampler", "isl", "drive", (), "ktc")
    with pytest.raises(ReadingError):
        parse_netlist(SAMPLER.replace(".ends sampler", ""))


SCHEMATIC = (CASES / "noise_groups.spice").read_text()

# devices of ota_int by their schematic names, and each one's group
AMPLIFIER_INT = {
    "xm1": "input pairs", "xm2": "input pairs", "xm3": "input pairs",
    "xm4": "folding sinks", "xm5": "folding sinks", "xr1a": "folding sinks", "xr1b": "folding sinks",
    "xm6": "mirror loads", "xm7": "mirror loads", "xm8": "mirror loads", "xm9": "mirror loads",
    "xm10": "mirror loads", "xm11": "mirror loads",
    "xr2": "nulling resistors", "xm12": "second stages", "xm13": "second stages",
    "xm14": "bias", "xr3": "bias", "xm15": "bias", "xm16": "bias", "xr4": "bias", "xcnsink": "bias",
    "xcvbp": "bias",
}
AMPLIFIER_CDS = {
    "xm1": "input pairs", "xm2": "input pairs", "xm3": "input pairs",
    "xr1a": "folding sinks", "xr1b": "folding sinks",
    "xm6": "mirror loads", "xm7": "mirror loads", "xm8": "mirror loads", "xm9": "mirror loads",
    "xm10": "mirror loads", "xm11": "mirror loads",
    "xr2": "nulling resistors", "xm12": "second stages", "xm13": "second stages",
    "xm14": "bias", "xm16": "bias", "xr4": "bias", "xcncasc": "bias",
}


def grouped(name):
    devices, instances = flatten((CASES / name).read_text())
    return noise_groups(devices, instances, SCHEMATIC, noise_bench.AMPLIFIERS, noise_bench.CELL_GROUPS)


def test_groups_follow_the_nets():
    print("resistor sinks under folding sinks, the cascode replica under bias, switches by their cell")
    groups = grouped("noise_groups.spice")
    expected = {f"xlux.xint.xamp.{name}": ("ota_int", group) for name, group in AMPLIFIER_INT.items()}
    expected.update({f"xlux.xcds.xamp.{name}": ("ota_cds", group) for name, group in AMPLIFIER_CDS.items()})
    expected.update({f"xlux.xbias.{name}": ("bias", "bias") for name in ("xb1", "xb2", "xrb")})
    expected.update({f"xlux.xint.{name}": ("integrator", "switches") for name in ("xnin1", "xsin", "xsfb")})
    expected.update({"xlux.xcds.xsaz": ("cds", "switches"), "rpd": ("bench", "bench sources"),
                     "rvref": ("bench", "bench sources")})
    assert groups == expected
    assert {group for _, group in groups.values()} == set(GROUPS)


def test_groups_hold_on_the_extracted_integrator():
    print("renumbered devices, swapped ends, split fingers and flattened nets give the schematic's split")
    schematic, extracted = grouped("noise_groups.spice"), grouped("noise_groups_extracted.spice")
    counts = {}
    for label, groups in (("schematic", schematic), ("extracted", extracted)):
        for path, (block, group) in groups.items():
            if path.startswith("xlux.xint."):
                counts.setdefault(label, {}).setdefault((block, group), 0)
                counts[label][(block, group)] += 1
    # the extracted case splits one input device and one sink into two fingers each
    counts["schematic"][("ota_int", "input pairs")] += 1
    counts["schematic"][("ota_int", "folding sinks")] += 1
    assert counts["extracted"] == counts["schematic"]


def test_a_noisy_device_across_the_block_edge_fails():
    text = (CASES / "noise_groups_extracted.spice").read_text().replace(
        "Cw0 xamp_fold1 sum", "Rw0 xamp_fold1 sum")
    devices, instances = flatten(text)
    with pytest.raises(ReadingError):
        noise_groups(devices, instances, SCHEMATIC, noise_bench.AMPLIFIERS, noise_bench.CELL_GROUPS)


def test_an_amplifier_without_a_pair_fails():
    text = SCHEMATIC.replace("XM1 fold1 inn tail", "XM1 fold1 vss tail").replace("XM2 fold2 inp tail",
                                                                                  "XM2 fold2 vss tail")
    devices, instances = flatten(text)
    with pytest.raises(ReadingError):
        noise_groups(devices, instances, SCHEMATIC, noise_bench.AMPLIFIERS, noise_bench.CELL_GROUPS)


def test_noise_sources_find_their_devices():
    paths = {"xlux.xint.x12", "xlux.xint.x1", "rpd"}
    assert source_device("xlux.xint.x12", paths) == "xlux.xint.x12"
    assert source_device("xlux.xint.x1.rbody", paths) == "xlux.xint.x1"
    with pytest.raises(ReadingError):
        source_device("xlux.xcds.xm1", paths)


def test_raw_file_known_answer():
    print("2, 3 and 6 nV/rtHz from three devices make the 7 nV/rtHz total")
    vectors = read_raw(CASES / "noise_spectra.raw")
    freq, psd, devices = checked_devices(vectors)
    assert list(freq) == [1e3, 1e4, 1e5]
    assert psd == pytest.approx([49e-18] * 3)
    assert sorted(devices) == ["rpd", "xlux.xcds.xamp.xr1.rbody", "xlux.xint.xamp.xm1"]
    assert devices["xlux.xint.xamp.xm1"] == pytest.approx([4e-18] * 3)
    assert devices["rpd"] == pytest.approx([36e-18] * 3)


def test_garbled_raw_files_fail(tmp_path):
    with pytest.raises(ReadingError):
        read_raw(CASES / "noise_spectra_garbled.raw")
    with pytest.raises(ReadingError):
        read_raw(tmp_path / "missing.raw")
    text = (CASES / "noise_spectra.raw").read_text()
    for name, broken in [("value", text.replace("6.000000000000000e-09", "6.0e-09x", 1)),
                         ("count", text.replace("No. Variables: 8", "No. Variables: 9")),
                         ("flags", text.replace("Flags: real", "Flags: complex")),
                         ("values", text.replace("Values:", "Data:"))]:
        path = tmp_path / f"{name}.raw"
        path.write_text(broken)
        with pytest.raises(ReadingError):
            read_raw(path)


def test_missing_device_fails():
    vectors = read_raw(CASES / "noise_spectra.raw")
    del vectors["onoise_rpd"]
    with pytest.raises(ReadingError):
        checked_devices(vectors)
    vectors = read_raw(CASES / "noise_spectra.raw")
    del vectors["onoise_spectrum"]
    with pytest.raises(ReadingError):
        checked_devices(vectors)


def test_device_names():
    vectors = {
        "onoise.m.xlux.xbias.xm1.msky130_fd_pr__nfet_01v8": [1.0],
        "onoise.m.xlux.xbias.xm1.msky130_fd_pr__nfet_01v8.id": [1.0],
        "onoise_r.xlux.xbias.xr1.rhead": [2.0],
        "onoise_r.xlux.xbias.xr1.rhead_1overf": [2.0],
        "onoise_rvref": [3.0],
        "onoise_rvref_thermal": [3.0],
        "inoise_spectrum": [4.0],
        "onoise_spectrum": [5.0],
    }
    assert {name: list(value) for name, value in device_spectra(vectors).items()} == {
        "xlux.xbias.xm1": [1.0], "xlux.xbias.xr1.rhead": [4.0], "rvref": [9.0]}
