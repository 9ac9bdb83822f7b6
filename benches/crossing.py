import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ossicle import sim  # noqa: E402

PIN = -20.0
CODE = 8
HOT = 85
PASSIVES = {"res": "res_bcs", "cap": "cap_bcs"}


def main():
    paths = sim.environment()
    # signoff sim moves supply and temperature but not the passive corner, so the sections are swapped here
    header_text = sim.header(paths["SIGNOFF_HEADER"], temp=HOT, passives=PASSIVES)
    folder = paths["SIGNOFF_DIR"] / "crossing"
    figures = sim.twotone_figures(header_text, paths["SIGNOFF_NETLIST"], CODE, PIN, folder)
    print(f"gain_db = {figures['gain_db']:.3f}")
    print(f"iip3_dbm = {figures['iip3_dbm']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, OSError) as error:
        print(f"crossing bench failed: {error}", file=sys.stderr)
        sys.exit(1)
