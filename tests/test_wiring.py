import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "wiring.py"

# The macro's netlist names its own nets in lower case, the leaves theirs as drawn.
MACRO = """* mixer, extracted
.subckt mixer VDD VSS RF_P RF_N
C0 lob_p VSS {lob_p}
C1 lob_n VSS 20f
C2 ifl_p VSS 40f
C3 ifl_n VSS 40f
C4 gm_p VSS 30f
C5 gm_n VSS 31f
C6 RF_P VSS {rf_p}
C7 RF_N VSS 30f
.ends
"""
LEAVES = {
    "mixer_lo_buffer": "C0 LOB_P VSS 8f\nC1 LOB_N VSS 8f\n",
    "mixer_quad": "C0 LOB_P VSS 2f\nC1 LOB_N VSS 2f\nC2 IFL_P VSS 10f\nC3 IFL_N VSS 10f\n",
    "mixer_load": "C0 IFL_P VSS 5f\nC1 IFL_N VSS 5f\n",
    "mixer_if_buffer": "C0 IFL_P VSS 5f\nC1 IFL_N VSS 5f\n",
}


def run(tmp_path, lob_p="20f", rf_p="31f", leaves=LEAVES):
    (tmp_path / "mixer.spice").write_text(MACRO.format(lob_p=lob_p, rf_p=rf_p))
    for cell, body in leaves.items():
        (tmp_path / f"{cell}.spice").write_text(f"* {cell}\n.subckt {cell} VDD VSS\n{body}.ends\n")
    return subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)


def figures(result):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


def test_added_wiring_is_the_macro_less_its_leaves(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["macro.LOB_P_added_ff"] == 10.0
    assert values["macro.IFL_N_added_ff"] == 20.0
    assert values["macro.GM_N_ff"] == 31.0


def test_lo_route_over_its_budget_fails(tmp_path):
    result = run(tmp_path, lob_p="36f")
    assert result.returncode == 1
    assert "LOB_P carries 26.00 fF" in result.stderr


def test_unequal_rf_routes_fail(tmp_path):
    result = run(tmp_path, rf_p="32.5f")
    assert result.returncode == 1
    assert "RF_P and RF_N differ by 2.50 fF" in result.stderr


def test_missing_leaf_fails(tmp_path):
    result = run(tmp_path, leaves={cell: body for cell, body in LEAVES.items() if cell != "mixer_load"})
    assert result.returncode == 1
    assert "mixer_load.spice" in result.stderr


def test_net_missing_from_a_leaf_fails(tmp_path):
    result = run(tmp_path, leaves={**LEAVES, "mixer_load": "C0 IFL_P VSS 5f\n"})
    assert result.returncode == 1
    assert "no capacitance on IFL_N" in result.stderr
