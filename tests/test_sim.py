from pathlib import Path

import pytest

from ossicle import sim

FIXTURES = Path(__file__).resolve().parent / "fixtures"
SS_COLD = FIXTURES / "header_ss_cold.spice"


# CORNER HEADER

def test_header_unchanged_without_arguments():
    assert sim.header(SS_COLD) == SS_COLD.read_text()


def test_header_tester_condition():
    text = sim.header(SS_COLD, vdd=1.2, temp=27)
    assert ".param vdd=1.2\n" in text and ".temp 27\n" in text
    assert "cornerRES.lib res_wcs" in text


def test_header_without_temperature_fails(tmp_path):
    path = tmp_path / "notemp.spice"
    path.write_text(SS_COLD.read_text().replace(".temp -40\n", ""))
    with pytest.raises(sim.SimulationError):
        sim.header(path, temp=85)


def test_supply_of_header():
    assert sim.supply(SS_COLD.read_text()) == 1.08
    assert sim.supply(sim.header(SS_COLD, vdd=1.2)) == 1.2


def test_header_without_supply_fails():
    with pytest.raises(sim.SimulationError):
        sim.supply(".temp 27\n")


# COMMAND BENCH ENTRY

def test_bench_passes_through_a_good_run(capsys):
    sim.bench(lambda: print("figure = 1"), "demo")
    assert capsys.readouterr().out == "figure = 1\n"


@pytest.mark.parametrize("error", [sim.SimulationError("ngspice failed"), ValueError("garbled"), OSError("missing")])
def test_bench_failure_exits_non_zero(capsys, error):
    def main():
        raise error
    with pytest.raises(SystemExit) as stop:
        sim.bench(main, "demo")
    assert stop.value.code == 1
    assert "demo bench failed" in capsys.readouterr().err
