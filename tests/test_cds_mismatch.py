"""Scoped mismatch of the ota_cds development bench."""

import importlib.util
import os
import re
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "benches" / "dev" / "cds_mismatch.py"
SPEC = importlib.util.spec_from_file_location("cds_mismatch", SCRIPT)
cds_mismatch = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cds_mismatch)

DECK = """\
* offset stand-in
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.option seed=7 reltol=1e-4
.subckt ota_cds inp inn out
+ vdd vss
R1 out vss 1k
.ends ota_cds
.end
"""


def test_scoped_deck_known_answer():
    print("the global mismatch goes to 0, ota_cds gets its own 1 after its pin lines, and the seed is replaced")
    text = cds_mismatch.scoped_deck(DECK, 12)
    assert ".param mismatch_factor=0\n" in text and ".param MC_MM_SWITCH=1\n" in text
    assert "+ vdd vss\n.param mismatch_factor=1\nR1" in text
    assert text.count("mismatch_factor=1") == 1
    assert ".option seed=12 reltol=1e-4" in text and "seed=7" not in text


@pytest.mark.parametrize("broken", [
    DECK.replace(".option seed=7 reltol=1e-4\n", ""),
    DECK.replace(".param mismatch_factor=1\n", ""),
    DECK.replace(".ends ota_cds", ".ends ota_cds\n.subckt ota_cds a b\n.ends ota_cds"),
    DECK.replace("ota_cds", "ota_int"),
])
def test_scoped_deck_refuses_a_deck_it_cannot_scope(broken):
    with pytest.raises(cds_mismatch.MismatchError):
        cds_mismatch.scoped_deck(broken, 1)


def test_read_offset_takes_exactly_one_figure():
    assert cds_mismatch.read_offset("trim_word = 32\noffset_mv = -0.125\n") == -0.125
    for log in ("trim_word = 32\n", "offset_mv = 1\noffset_mv = 2\n"):
        with pytest.raises(cds_mismatch.MismatchError):
            cds_mismatch.read_offset(log)
    with pytest.raises(ValueError):
        cds_mismatch.read_offset("offset_mv = 0.3x\n")


def test_spread_known_answer_in_either_order():
    mean, sigma, worst = cds_mismatch.spread([1.0, 3.0])
    assert (mean, sigma) == (pytest.approx(2.0), pytest.approx(2 ** 0.5))
    assert cds_mismatch.spread([-3.0, 1.0])[2] == -3.0
    assert cds_mismatch.spread([1.0, -3.0])[2] == -3.0
    for values in ([0.5], [0.1, float("nan")]):
        with pytest.raises(cds_mismatch.MismatchError):
            cds_mismatch.spread(values)


def kit_header():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT must name the folder that holds sky130A"
    kit = Path(pdk) / "sky130A" / "libs.tech" / "combined"
    assert kit.is_dir(), f"{kit} is missing"
    models = ["parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet"]
    lines = [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0"]
    lines += [f".include {kit}/continuous/{name}.spice" for name in models]
    lines += [f".include {kit}/corners/tt.spice"]
    return "\n".join(lines) + "\n"


def drain_currents(folder, seed):
    """Currents of a small nfet inside ota_cds and of its twin outside, for one seed."""
    deck = "".join([
        "* scope of the mismatch parameter\n",
        kit_header(),
        ".option seed=1\n",
        ".subckt ota_cds d g vss\n",
        "XM1 d g vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15\n",
        ".ends ota_cds\n",
        "Vd d 0 1.0\nVg g 0 0.7\nVe e 0 1.0\n",
        "Xamp d g 0 ota_cds\n",
        "XM2 e g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15\n",
        ".control\nop\nprint -i(vd)\nprint -i(ve)\n.endc\n.end\n",
    ])
    path = folder / f"seed_{seed}.sp"
    path.write_text(cds_mismatch.scoped_deck(deck, seed))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    inside = re.search(r"-i\(vd\) = (\S+)", result.stdout)
    outside = re.search(r"-i\(ve\) = (\S+)", result.stdout)
    assert inside and outside, result.stdout
    return float(inside.group(1)), float(outside.group(1))


def test_mismatch_reaches_ota_cds_alone(tmp_path):
    print("three seeds move the device inside ota_cds and leave its twin outside unchanged")
    currents = [drain_currents(tmp_path, seed) for seed in (1, 2, 3)]
    for seed, (inside, outside) in zip((1, 2, 3), currents):
        print(f"seed {seed}: inside {inside:.4e} A, outside {outside:.4e} A")
    insides = [inside for inside, _ in currents]
    outsides = [outside for _, outside in currents]
    assert max(insides) - min(insides) > 0.01 * abs(insides[0])
    assert max(outsides) == min(outsides)
