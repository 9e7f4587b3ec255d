"""Corner handling of the command benches."""

from pathlib import Path

import pytest

from mazer.readings import ReadingError
from mazer.spice import Corner

HEADER = "* slow\n.temp -40\n.param vdd=1.71\n.param vref=0.5\n"


def environment(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias a b\n.ends bias\n")
    return {"SIGNOFF_CORNER": "slow", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.71",
            "SIGNOFF_TEMP": "-40", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(tmp_path)}


def test_trim_conditions_replace_supply_and_temperature(tmp_path):
    corner = Corner(environment(tmp_path))
    header = corner.header_at(vdd=1.8, temp=27)
    assert ".temp 27" in header and ".temp -40" not in header
    assert ".param vdd=1.8" in header and "vdd=1.71" not in header
    assert ".param vref=0.5" in header


def test_corner_header_kept_without_overrides(tmp_path):
    corner = Corner(environment(tmp_path))
    assert corner.header_at() == HEADER
    assert corner.vdd == pytest.approx(1.71) and corner.temp == pytest.approx(-40)


def test_missing_environment_fails(tmp_path):
    values = environment(tmp_path)
    del values["SIGNOFF_HEADER"]
    with pytest.raises(SystemExit):
        Corner(values)


def test_replacing_a_missing_line_fails(tmp_path):
    values = environment(tmp_path)
    Path(values["SIGNOFF_HEADER"]).write_text(HEADER.replace(".param vdd=1.71\n", ""))
    corner = Corner(values)
    assert ".temp 27" in corner.header_at(temp=27)
    with pytest.raises(ReadingError):
        corner.header_at(vdd=1.8)
