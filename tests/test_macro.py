import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("macro_bench", ROOT / "benches" / "macro.py")
macro = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(macro)


def test_inner_net_of_a_leaf_joins_instance_and_net():
    assert macro.flat("xdut.xquad.qp") == "xdut.xquad_qp"


def test_net_of_the_top_level_keeps_its_name():
    assert macro.flat("xdut.vb_quad") == "xdut.vb_quad"
    assert macro.flat("vdd") == "vdd"


def test_every_settled_gate_is_flattened():
    assert len(macro.GATES) == len(macro.sim.SETTLED_GATES)
    assert all(node.count(".") <= 1 and reference.count(".") <= 1 for node, reference in macro.GATES)
