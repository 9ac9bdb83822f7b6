import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ossicle import sim  # noqa: E402

# A plain deck run as a command bench, so that its ngspice run takes a slot like every other run
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)


def main():
    if len(sys.argv) != 2:
        raise sim.SimulationError("usage: python3 benches/deck.py DECK")
    source = Path(sys.argv[1])
    paths = sim.environment()
    lines = source.read_text().split("\n")
    deck = "\n".join([lines[0], sim.header(paths["SIGNOFF_HEADER"]), f'.include "{paths["SIGNOFF_NETLIST"]}"', *lines[1:]])
    log = sim.run(deck, paths["SIGNOFF_DIR"], source.stem)
    figures = FIGURE.findall(log)
    if not figures:
        raise sim.SimulationError(f"{source} printed no figure")
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    sim.bench(main, "deck")
