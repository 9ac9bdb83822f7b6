import threading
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


# START-UP STATE

def test_next_start_first_step_takes_the_offset_out():
    assert sim.next_start(0.80, 0.09) == pytest.approx(0.71)
    assert sim.next_start(0.80, -0.09) == pytest.approx(0.89)


def test_next_start_secant_lands_on_a_linear_root():
    # mean offset = 1.45 * (start - 0.75), so the root is 0.75 whatever the first two starts
    def offset(start):
        return 1.45 * (start - 0.75)
    first, second = 0.80, sim.next_start(0.80, offset(0.80))
    third = sim.next_start(second, offset(second), previous=(first, offset(first)))
    assert third == pytest.approx(0.75, abs=1e-12)
    assert second != pytest.approx(0.75, abs=1e-3)


def test_next_start_clamps_a_flat_slope():
    low = sim.SLOPE_RANGE[0]
    assert sim.next_start(0.5, 0.002, previous=(0.4, 0.002)) == pytest.approx(0.5 - 0.002 / low)


def test_ic_line_lists_every_node():
    assert sim.ic_line({"xdut.xquad.qp": 0.9, "xdut.vb_quad": 0.81}) == ".ic v(xdut.xquad.qp)=0.900000 v(xdut.vb_quad)=0.810000"


def test_twotone_deck_puts_the_start_before_the_run():
    deck = sim.twotone_deck(SS_COLD.read_text(), "cells.spice", 8, start=".ic v(xdut.xquad.qp)=0.9")
    lines = deck.split("\n")
    assert lines.index(".ic v(xdut.xquad.qp)=0.9") + 1 == lines.index(".tran 2p 25n 0 2p")
    assert ".ic" not in sim.twotone_deck(SS_COLD.read_text(), "cells.spice", 8)


# LO PERIOD

CASES = Path(__file__).resolve().parent / "cases"
LO_SOURCE = CASES / "lo_source.sp"


def test_lo_period_of_the_twotone_testbench():
    assert sim.lo_period(sim.TWOTONE.read_text()) == pytest.approx(1 / 2.25e9, rel=1e-8)


def test_lo_period_of_another_frequency_and_duty():
    assert sim.lo_period(LO_SOURCE.read_text()) == pytest.approx(1e-9, rel=1e-12)


def test_lo_period_repeats_from_its_r_point():
    text = LO_SOURCE.read_text().replace(") r=0", ") r=20p", 1)
    assert sim.lo_period(text) == pytest.approx(0.98e-9, rel=1e-12)


def test_garbled_lo_source_fails():
    with pytest.raises(sim.SimulationError):
        sim.lo_period((CASES / "lo_source_garbled.sp").read_text())


@pytest.mark.parametrize("change", [
    (") r=0", ")"),
    (") r=0", ") r=30p"),
    ("380p 0.3 420p", "380p 0.3 300p"),
    ("1n 0)", "1n)"),
    ("vlop LOSP", "vlo LOSP"),
    ("vlon LOSN", "vlop LOSN"),
])
def test_lo_source_that_cannot_be_read_fails(change):
    with pytest.raises(sim.SimulationError):
        sim.lo_period(LO_SOURCE.read_text().replace(*change, 1))


def test_spice_numbers_with_scale_factors():
    assert sim.spice_number("202.2222222p") == pytest.approx(202.2222222e-12)
    assert sim.spice_number("2.25g") == pytest.approx(2.25e9)
    assert sim.spice_number("1meg") == 1e6
    assert sim.spice_number("1m") == 1e-3
    assert sim.spice_number("4.5e-10") == 4.5e-10


# CORNER NAME

def test_corner_from_signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    assert sim.corner() == "ss_cold"


def test_corner_missing_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(sim.SimulationError):
        sim.corner()


# RUN SLOTS

def test_no_slot_folder_means_no_limit():
    assert sim.slots("") is None and sim.slots(None) is None


def test_empty_slot_folder_fails(tmp_path):
    with pytest.raises(sim.SimulationError):
        sim.slots(tmp_path)


def test_a_taken_slot_waits_for_its_release(tmp_path):
    (tmp_path / "slot0").touch()
    pool = sim.slots(tmp_path)
    entered = threading.Event()

    def second():
        with pool.held():
            entered.set()

    with pool.held():
        waiter = threading.Thread(target=second)
        waiter.start()
        assert not entered.wait(3 * sim.SLOT_POLL)
    assert entered.wait(10)
    waiter.join()


def test_two_slots_hold_two_runs(tmp_path):
    for index in range(2):
        (tmp_path / f"slot{index}").touch()
    pool = sim.slots(tmp_path)
    with pool.held() as first, pool.held() as second:
        assert first != second
