import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ossicle.tones import compression, phasor, read_waveform, selftest, twotone

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

START = 5e-9
WINDOW = 20e-9
STOP = 25e-9
PIN = -20.0


# SYNTHETIC WAVEFORMS

def uneven_time(step=5e-12, seed=1):
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.6, 1.4, size=int(1.2 * STOP / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[: np.searchsorted(time, STOP) + 1]


def even_time(count=4000):
    return np.arange(count * STOP / WINDOW + 1) * (WINDOW / count)


def tones(time, amplitudes, seed=2):
    phases = np.random.default_rng(seed).uniform(-np.pi, np.pi, size=len(amplitudes))
    signal = np.zeros_like(time)
    for (frequency, amplitude), phase in zip(amplitudes.items(), phases):
        signal += amplitude * np.cos(2 * np.pi * frequency * time + phase)
    return signal


RF_AMPLITUDE = 0.1
MAIN = {250e6: 0.2, 300e6: 0.18, 50e6: 2e-5}
LOW_WORSE = {200e6: 4e-4, 350e6: 1e-4}
HIGH_WORSE = {200e6: 1e-4, 350e6: 4e-4}


def expected(if_amplitudes):
    level = {frequency: 20 * math.log10(amplitude) for frequency, amplitude in if_amplitudes.items()}
    low = PIN + (level[250e6] - level[200e6]) / 2
    high = PIN + (level[300e6] - level[350e6]) / 2
    return {
        "gain_db": level[250e6] - 20 * math.log10(RF_AMPLITUDE),
        "iip3_low_dbm": low,
        "iip3_high_dbm": high,
        "iip2_dbm": PIN + level[250e6] - level[50e6],
    }


def run_twotone(time, im3):
    amplitudes = {**MAIN, **im3}
    if_diff = tones(time, amplitudes)
    rf_diff = tones(time, {2.50e9: RF_AMPLITUDE, 2.55e9: RF_AMPLITUDE}, seed=3)
    return twotone(time, if_diff, rf_diff, PIN, START, WINDOW), amplitudes


# PHASOR

@pytest.mark.parametrize("time", [uneven_time(), even_time()], ids=["uneven", "even"])
def test_phasor_recovers_amplitude_and_phase(time):
    values = 0.37 * np.cos(2 * np.pi * 250e6 * time + 0.6)
    value = phasor(time, values, 250e6, START, WINDOW)
    assert abs(value) == pytest.approx(0.37, rel=1e-4)
    assert np.angle(value) == pytest.approx(0.6, abs=1e-3)

    values = 0.37 * np.cos(2 * np.pi * 250e6 * time - 0.6)
    assert np.angle(phasor(time, values, 250e6, START, WINDOW)) == pytest.approx(-0.6, abs=1e-3)


def test_phasor_dc_is_the_mean():
    time = uneven_time()
    values = 0.5 + 0.3 * np.cos(2 * np.pi * 250e6 * time)
    assert phasor(time, values, 0.0, START, WINDOW) == pytest.approx(0.5, abs=1e-5)


def test_phasor_rejects_partial_periods():
    time = even_time()
    values = np.cos(2 * np.pi * 260e6 * time)
    with pytest.raises(ValueError):
        phasor(time, values, 260e6, START, WINDOW)
    with pytest.raises(ValueError):
        phasor(time, values, 250e6, START, 21e-9)


def test_phasor_rejects_uncovered_window():
    time = even_time()
    values = np.cos(2 * np.pi * 250e6 * time)
    with pytest.raises(ValueError):
        phasor(time, values, 250e6, 10e-9, WINDOW)
    with pytest.raises(ValueError):
        phasor(time + 6e-9, values, 250e6, START, WINDOW)


# TWO-TONE FIGURES

@pytest.mark.parametrize("time", [uneven_time(), even_time()], ids=["uneven", "even"])
@pytest.mark.parametrize("im3, side", [(LOW_WORSE, "low"), (HIGH_WORSE, "high")])
def test_twotone_figures(time, im3, side):
    figures, amplitudes = run_twotone(time, im3)
    target = expected(amplitudes)
    for name, value in target.items():
        assert figures[name] == pytest.approx(value, abs=0.02), name

    assert figures["im3_side"] == side
    worse = min(target["iip3_low_dbm"], target["iip3_high_dbm"])
    assert figures["iip3_dbm"] == pytest.approx(worse, abs=0.02)

    tone = amplitudes[200e6] if side == "low" else amplitudes[350e6]
    assert figures["im3_watts"] == pytest.approx(tone**2 / 2, rel=0.01)


def test_im3_watts_scales_with_amplitude_squared():
    time = even_time()
    small, _ = run_twotone(time, LOW_WORSE)
    large, _ = run_twotone(time, {200e6: 8e-4, 350e6: 1e-4})
    assert large["im3_watts"] / small["im3_watts"] == pytest.approx(4.0, rel=0.01)


def test_twotone_follows_the_tone_plan():
    time = even_time()
    amplitudes = {150e6: 0.2, 200e6: 0.18, 100e6: 2e-4, 250e6: 1e-4, 50e6: 2e-5}
    if_diff = tones(time, amplitudes)
    rf_diff = tones(time, {2.40e9: RF_AMPLITUDE, 2.45e9: RF_AMPLITUDE}, seed=3)
    figures = twotone(time, if_diff, rf_diff, PIN, START, WINDOW, rf=(2.40e9, 2.45e9), lo=2.25e9)
    assert figures["iip3_low_dbm"] == pytest.approx(PIN + 20 * math.log10(0.2 / 2e-4) / 2, abs=0.02)
    assert figures["iip3_high_dbm"] == pytest.approx(PIN + 20 * math.log10(0.18 / 1e-4) / 2, abs=0.02)


def test_twotone_rejects_a_dead_input():
    time = even_time()
    if_diff = tones(time, {**MAIN, **LOW_WORSE})
    with pytest.raises(ValueError):
        twotone(time, if_diff, np.zeros_like(time), PIN, START, WINDOW)


# ONE-TONE SELF-TEST

def test_selftest_reports_the_worst_bin():
    time = uneven_time()
    carrier = 0.2
    spurs = {50e6: -90.0, 200e6: -70.0, 350e6: -85.0}
    amplitudes = {250e6: carrier}
    amplitudes.update({frequency: carrier * 10 ** (dbc / 20) for frequency, dbc in spurs.items()})
    result = selftest(time, tones(time, amplitudes), START, WINDOW)
    assert result["50mhz_dbc"] == pytest.approx(-90.0, abs=0.2)
    assert result["200mhz_dbc"] == pytest.approx(-70.0, abs=0.05)
    assert result["350mhz_dbc"] == pytest.approx(-85.0, abs=0.1)
    assert result["worst_dbc"] == pytest.approx(-70.0, abs=0.05)


# WAVEFORM FILES

def write_table(path, names, columns, digits=15):
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<{digits + 7}}" for name in names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value: .{digits}e}" for value in row) + " \n")


def test_read_waveform_round_trip(tmp_path):
    time = even_time(400)
    path = tmp_path / "wave.txt"
    write_table(path, ["time", "ifd", "rfd"], [time, np.sin(time * 1e9), np.cos(time * 1e9)])
    waveform = read_waveform(path)
    assert list(waveform) == ["time", "ifd", "rfd"]
    assert np.allclose(waveform["time"], time, rtol=1e-14, atol=0)
    assert np.allclose(waveform["rfd"], np.cos(time * 1e9), rtol=1e-14, atol=1e-300)


BAD_TABLES = {
    "empty": "",
    "no_time": "ifd rfd\n1 2\n3 4\n",
    "numeric_header": "0 1 2\n1 2 3\n2 3 4\n",
    "short_row": "time ifd rfd\n0 1 2\n1 2\n2 3 4\n",
    "long_row": "time ifd rfd\n0 1 2\n1 2 3 4\n2 3 4\n",
    "text_field": "time ifd rfd\n0 1 2\n1 x 3\n2 3 4\n",
    "nan_field": "time ifd rfd\n0 1 2\n1 nan 3\n2 3 4\n",
    "inf_field": "time ifd rfd\n0 1 2\n1 2 inf\n2 3 4\n",
    "repeated_time": "time ifd rfd\n0 1 2\n1 2 3\n1 3 4\n",
    "falling_time": "time ifd rfd\n0 1 2\n2 2 3\n1 3 4\n",
    "header_only": "time ifd rfd\n",
}


@pytest.mark.parametrize("name", sorted(BAD_TABLES))
def test_read_waveform_rejects(tmp_path, name):
    path = tmp_path / f"{name}.txt"
    path.write_text(BAD_TABLES[name])
    with pytest.raises(ValueError):
        read_waveform(path)


def test_read_waveform_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_waveform(tmp_path / "absent.txt")


# COMPRESSION SEARCH

def compressing(small_gain_db, p0_dbm):
    def gain_at(pin_dbm):
        return small_gain_db - 10 * math.log10(1 + 10 ** ((pin_dbm - p0_dbm) / 10))
    return gain_at


def test_compression_finds_the_1db_point():
    gain_at = compressing(7.0, 0.0)
    true_point = 10 * math.log10(10**0.1 - 1)
    result = compression(gain_at, 7.0, -20.0, 0.0)
    assert len(result["calls"]) == 6
    assert result["p1db_dbm"] == pytest.approx(true_point, abs=0.5)
    assert result["expansion_db"] == 0.0
    assert not result["above_range"] and not result["below_range"]


def test_compression_reports_expansion():
    squeeze = compressing(7.0, 5.0)

    def gain_at(pin_dbm):
        return squeeze(pin_dbm) + math.exp(-(((pin_dbm + 10) / 4) ** 2))

    result = compression(gain_at, 7.0, -30.0, 10.0)
    peak = max(gain for _, gain in result["calls"]) - 7.0
    assert result["expansion_db"] == pytest.approx(peak)
    assert result["expansion_db"] == pytest.approx(1.0 - 10 * math.log10(1 + 10**-1.5), abs=1e-6)
    assert result["p1db_dbm"] == pytest.approx(5 + 10 * math.log10(10**0.1 - 1), abs=0.5)


def test_compression_above_range():
    result = compression(lambda pin_dbm: 7.0, 7.0, -20.0, 0.0)
    assert result["above_range"] and not result["below_range"]
    assert result["p1db_dbm"] == 0.0
    assert len(result["calls"]) == 6


def test_compression_below_range():
    result = compression(lambda pin_dbm: 3.0, 7.0, -20.0, 0.0)
    assert result["below_range"] and not result["above_range"]
    assert result["p1db_dbm"] == -20.0


def test_compression_rejects_nan_gain():
    with pytest.raises(ValueError):
        compression(lambda pin_dbm: float("nan"), 7.0, -20.0, 0.0)


# COMMAND LINE

def run_module(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", "ossicle.tones", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures_of(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures


@pytest.fixture(scope="module")
def case_files(tmp_path_factory):
    time = even_time(2048)
    if_diff = tones(time, {**MAIN, **HIGH_WORSE})
    rf_diff = tones(time, {2.50e9: RF_AMPLITUDE, 2.55e9: RF_AMPLITUDE}, seed=3)
    good = tmp_path_factory.mktemp("waves") / "twotone_high.txt"
    write_table(good, ["time", "ifd", "rfd"], [time, if_diff, rf_diff], digits=9)
    return good, CASES / "twotone_garbled.txt"


def test_command_line_twotone(case_files):
    good, _ = case_files
    run = run_module("twotone", str(good), "--pin", "-20", "--start", "5e-9", "--window", "20e-9")
    assert run.returncode == 0, run.stderr
    figures = figures_of(run.stdout)
    target = expected({**MAIN, **HIGH_WORSE})
    assert figures["iip3_dbm"] == pytest.approx(target["iip3_high_dbm"], abs=0.02)
    assert figures["gain_db"] == pytest.approx(target["gain_db"], abs=0.02)
    assert figures["im3_side_high"] == 1


def test_command_line_selftest(case_files):
    good, _ = case_files
    run = run_module("selftest", str(good), "--start", "5e-9", "--window", "20e-9")
    assert run.returncode == 0, run.stderr
    figures = figures_of(run.stdout)
    assert figures["selftest_350mhz_dbc"] == pytest.approx(20 * math.log10(4e-4 / 0.2), abs=0.02)
    assert figures["selftest_worst_dbc"] == figures["selftest_350mhz_dbc"]


def test_command_line_rejects_a_garbled_file(case_files):
    _, garbled = case_files
    run = run_module("twotone", str(garbled), "--pin", "-20", "--start", "5e-9", "--window", "20e-9")
    assert run.returncode != 0
    assert "2 fields" in run.stderr
    assert figures_of(run.stdout) == {}
