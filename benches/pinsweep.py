import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ossicle import sim  # noqa: E402

CODE = sim.PART_CODE
POWERS = range(-35, 0, 5)  # dBm per tone, -35 to -5
WORKERS = 4  # ngspice runs at once, each in its own folder on one thread


def label(pin):
    return f"m{-pin}" if pin < 0 else f"{pin}"


def figures_at(header_text, netlist, pin, folder):
    return sim.twotone_figures(header_text, netlist, CODE, pin, folder)


def main():
    paths = sim.environment()
    header_text = sim.header(paths["SIGNOFF_HEADER"])

    def one(pin):
        return figures_at(header_text, paths["SIGNOFF_NETLIST"], pin, paths["SIGNOFF_DIR"] / f"pin_{label(pin)}")

    # EVERY INPUT POWER AT THIS CORNER
    print(f"code = {CODE}")
    with ThreadPoolExecutor(WORKERS) as pool:
        for pin, figures in zip(POWERS, pool.map(one, POWERS)):
            name = f"pin_{label(pin)}"
            # im3_watts is the mean square of the worse IM3 tone, so twice it is the peak squared.
            print(f"{name}_fundamental_dbv = {20 * math.log10(abs(figures['fundamental'])):.3f}")
            print(f"{name}_im3_dbv = {10 * math.log10(2 * figures['im3_watts']):.3f}")
            print(f"{name}_iip3_dbm = {figures['iip3_dbm']:.3f}")


if __name__ == "__main__":
    sim.bench(main, "pinsweep")
