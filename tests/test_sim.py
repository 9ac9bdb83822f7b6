from pathlib import Path

import pytest

from ossicle import sim

FIXTURES = Path(__file__).resolve().parent / "fixtures"
SS_COLD = FIXTURES / "header_ss_cold.spice"


# CORNER HEADER

def test_header_unchanged_without_arguments():
    assert sim.header(SS_COLD) == SS_COLD.read_text()


def test_header_crossing_swaps_only_the_named_lines():
    text = sim.header(SS_COLD, temp=85, passives={"res": "res_bcs", "cap": "cap_bcs"})
    assert "cornerRES.lib res_bcs" in text
    assert "cornerCAP.lib cap_bcs" in text
    assert "cornerMOSlv.lib mos_ss" in text
    assert "cornerHBT.lib hbt_wcs" in text
    assert ".temp 85\n" in text
    assert ".param vdd=1.08" in text
    assert "res_wcs" not in text and "cap_wcs" not in text


def test_header_tester_condition():
    text = sim.header(SS_COLD, vdd=1.2, temp=27)
    assert ".param vdd=1.2\n" in text and ".temp 27\n" in text
    assert "cornerRES.lib res_wcs" in text


def test_header_without_the_passive_line_fails(tmp_path):
    path = tmp_path / "typical.spice"
    path.write_text("".join(line for line in SS_COLD.read_text().splitlines(keepends=True)
                            if "cornerRES" not in line))
    with pytest.raises(sim.SimulationError):
        sim.header(path, passives={"res": "res_bcs"})


def test_header_without_temperature_fails(tmp_path):
    path = tmp_path / "notemp.spice"
    path.write_text(SS_COLD.read_text().replace(".temp -40\n", ""))
    with pytest.raises(sim.SimulationError):
        sim.header(path, temp=85)
