import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ossicle import sim, tones  # noqa: E402

PIN = -20.0
START = 5e-9
WINDOW = 20e-9


def flat(node):
    """A net of the flattened macro: an inner net is named by its instance and net, joined by '_'."""
    parts = node.split(".")
    return ".".join([parts[0], "_".join(parts[1:])]) if len(parts) > 2 else node


GATES = tuple((flat(node), flat(reference)) for node, reference in sim.SETTLED_GATES)
QUAD_GATES = (flat("xdut.xquad.qp"), flat("xdut.xquad.qn"))

CONTROL = [
    f"save v(if_p) v(if_n) v(rf_p) v(rf_n) v(vdd) vdd#branch v({QUAD_GATES[0]}) v({QUAD_GATES[1]})",
    "run",
    "let pvdd = -v(vdd)*vdd#branch*1000",
    f"meas tran power_mw avg pvdd from={START:.4g} to={START + WINDOW:.4g}",
    *(f"meas tran {name}_{edge} {edge} v({node}) from={START:.4g} to={START + WINDOW:.4g}"
      for name, node in zip(("qp", "qn"), QUAD_GATES) for edge in ("max", "min")),
    "let ifd = v(if_p)-v(if_n)",
    "let rfd = v(rf_p)-v(rf_n)",
    "linearize ifd rfd",
    "set wr_singlescale",
    "set wr_vecnames",
    "wrdata wave.txt ifd rfd",
]


def main():
    paths = sim.environment()
    header_text = sim.header(paths["SIGNOFF_HEADER"])
    folder = Path(paths["SIGNOFF_DIR"])
    code = sim.PART_CODE

    # The extracted macro holds the subcircuit mixer itself, so the deck's own include of the
    # hand-written top level is given an empty file.
    empty = folder / "no_top.spice"
    empty.write_text("* the macro comes from the extracted netlist\n")

    # TWO TONES FROM THE SETTLED STATE
    deck = sim.running_deck(header_text, paths["SIGNOFF_NETLIST"], code, PIN, folder, top=empty, gates=GATES)
    log = sim.run(sim.with_control(deck, CONTROL), folder, "twotone")
    peaks = [(sim.measured(log, f"{name}_max") - sim.measured(log, f"{name}_min")) / 2 for name in ("qp", "qn")]
    print(f"code = {code}")
    print(f"power_mw = {sim.measured(log, 'power_mw'):.6g}")
    print(f"lo_at_quad_v = {min(peaks):.4g}")
    if tones.main(["twotone", str(folder / "wave.txt"), "--pin", str(PIN), "--start", str(START),
                   "--window", str(WINDOW)]) != 0:
        raise sim.SimulationError("the two-tone waveform could not be measured")


if __name__ == "__main__":
    sim.bench(main, "macro")
