import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ossicle import sim, tones  # noqa: E402

PIN = -20.0
START = 5e-9
WINDOW = 20e-9


def main():
    paths = sim.environment()
    header_text = sim.header(paths["SIGNOFF_HEADER"])
    folder = paths["SIGNOFF_DIR"]
    code = float(os.environ.get("SIGNOFF_CODE", str(sim.PART_CODE)))
    if not code.is_integer() or not 0 <= code <= 15:
        raise sim.SimulationError(f"trim code {code:g} is not one of 0 to 15")
    code = int(code)

    # TWO TONES FROM THE SETTLED STATE
    log = sim.run(sim.running_deck(header_text, paths["SIGNOFF_NETLIST"], code, PIN, folder), folder, "twotone")
    print(f"code = {code}")
    print(f"power_mw = {sim.measured(log, 'power_mw'):.6g}")
    if tones.main(["twotone", str(folder / "wave.txt"), "--pin", str(PIN), "--start", str(START),
                   "--window", str(WINDOW)]) != 0:
        raise sim.SimulationError("the two-tone waveform could not be measured")


if __name__ == "__main__":
    sim.bench(main, "twotone")
