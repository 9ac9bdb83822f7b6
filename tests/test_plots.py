import os
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PLOTS = ("iip3_code.png", "corners.png", "pin_sweep.png")

EXTRACTED = "* The cells of bench twotone\n* mixer_gm, extracted by Magic\n* mixer_bias\n"
SCHEMATIC = "* The cells of bench twotone\n* mixer_gm\n* mixer_bias\n"


# SYNTHETIC BUILD FOLDER

def write_log(folder, name, figures, cells=EXTRACTED):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))
    (folder / "cells.spice").write_text(cells)
    return folder / name


@pytest.fixture
def build(tmp_path):
    spec = tmp_path / "build" / "signoff" / "mixer" / "spec"
    write_log(spec / "codesweep" / "tt", "command.log",
              {**{f"iip3_code{code}_dbm": f"{3.7 - 0.02 * code:.3f}" for code in range(16)}, "best_code": 0})
    write_log(spec / "model" / "tt", "command.log",
              {**{f"gm_iip3_code{code}_dbm": f"{20 - 0.1 * code:.3f}" for code in range(16)},
               **{f"model_iip3_code{code}_dbm": f"{3.9 - 0.01 * code:.3f}" for code in range(16)}})
    write_log(spec / "gm_alone" / "tt", "command.log",
              {"best_code": 1, "transistor_iip3_code0_dbm": "13.6", "transistor_iip3_best_dbm": "23.8"})
    for corner in ("tt", "ss_cold", "ff_hot"):
        write_log(spec / "twotone" / corner, "command.log", {"code": 1, "gain_db": "4.9", "iip3_dbm": "3.5", "im3_side_high": 0})
    for corner in ("ss_hot", "ff_hot_low", "ff_cold"):
        write_log(tmp_path / "build" / "signoff" / "crossings" / "spec" / "twotone" / corner, "command.log",
                  {"code": 1, "gain_db": "3.5", "iip3_dbm": "3.2"}, cells=SCHEMATIC)
    for corner in ("tt", "ss_cold"):
        sweep = {"code": 1}
        for pin in range(-35, 0, 5):
            sweep[f"pin_m{-pin}_fundamental_dbv"] = f"{pin - 2:.3f}"
            sweep[f"pin_m{-pin}_im3_dbv"] = f"{3 * pin - 10:.3f}"
            sweep[f"pin_m{-pin}_iip3_dbm"] = "4.0"
        write_log(tmp_path / "build" / "signoff" / "mixer.sim.pinsweep" / "spec" / "pinsweep" / corner, "command.log", sweep)
    return tmp_path / "build"


def run_plots(build, out):
    environment = dict(os.environ, MPLBACKEND="Agg", OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    return subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), str(build), str(out)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# PLOTS

def test_plots_are_small(build, tmp_path):
    run = run_plots(build, tmp_path / "out")
    assert run.returncode == 0, run.stderr
    for name in PLOTS:
        path = tmp_path / "out" / name
        width, height = png_size(path)
        assert width <= 800 and height <= 500
        assert path.stat().st_size <= 100_000


def test_missing_log_fails(build, tmp_path):
    log = build / "signoff" / "mixer" / "spec" / "model" / "tt" / "command.log"
    log.unlink()
    run = run_plots(build, tmp_path / "out")
    assert run.returncode != 0
    assert str(log) in run.stderr
    assert not any((tmp_path / "out" / name).exists() for name in PLOTS)


@pytest.mark.parametrize("old, new, name", [
    ("iip3_code3_dbm = 3.640", "iip3_code3_dbm = 3.6x0", "iip3_code3_dbm"),
    ("iip3_code3_dbm = 3.640", "iip3_code3_dbm = nan", "iip3_code3_dbm"),
    ("iip3_code3_dbm = 3.640", "iip3_code3_dbm =", "iip3_code3_dbm"),
    ("iip3_code3_dbm = 3.640\n", "", "iip3_code3_dbm"),
], ids=["garbled", "nan", "empty", "absent"])
def test_bad_value_fails(build, tmp_path, old, new, name):
    edit(build / "signoff" / "mixer" / "spec" / "codesweep" / "tt" / "command.log", old, new)
    run = run_plots(build, tmp_path / "out")
    assert run.returncode != 0
    assert name in run.stderr


def test_garbled_sweep_level_fails(build, tmp_path):
    edit(build / "signoff" / "mixer.sim.pinsweep" / "spec" / "pinsweep" / "tt" / "command.log",
         "pin_m15_im3_dbv = -55.000", "pin_m15_im3_dbv = -55.0.0")
    run = run_plots(build, tmp_path / "out")
    assert run.returncode != 0
    assert "pin_m15_im3_dbv" in run.stderr


def test_best_code_out_of_range_fails(build, tmp_path):
    edit(build / "signoff" / "mixer" / "spec" / "gm_alone" / "tt" / "command.log", "best_code = 1", "best_code = 16")
    run = run_plots(build, tmp_path / "out")
    assert run.returncode != 0
    assert "best_code" in run.stderr


def test_unknown_netlist_fails(build, tmp_path):
    (build / "signoff" / "crossings" / "spec" / "twotone" / "ff_cold" / "cells.spice").unlink()
    run = run_plots(build, tmp_path / "out")
    assert run.returncode != 0
    assert "cells.spice" in run.stderr


def test_corner_runs_at_two_codes_fail(build, tmp_path):
    edit(build / "signoff" / "mixer" / "spec" / "twotone" / "ss_cold" / "command.log", "code = 1", "code = 8")
    run = run_plots(build, tmp_path / "out")
    assert run.returncode != 0
    assert "codes [1, 8]" in run.stderr


def test_netlist_kind_of_every_leaf_extracted(tmp_path):
    sys.path.insert(0, str(ROOT / "doc"))
    import plots
    cells = tmp_path / "cells.spice"
    cells.write_text("* The cells of bench twotone\n* mixer_gm, extracted by Magic\n* mixer_bias, extracted by Magic\n")
    assert plots.netlist_kind(cells) == "every leaf extracted"
    cells.write_text(EXTRACTED)
    assert plots.netlist_kind(cells) == "extracted core"
    cells.write_text(SCHEMATIC)
    assert plots.netlist_kind(cells) == "schematic"
