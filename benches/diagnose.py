import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ossicle import characterize, sim, tones  # noqa: E402

CODES = (0, 8)
PIN = -20.0
START = 5e-9
WINDOW = 20e-9


def held_if_top(folder, level):
    """The top level with IFL_P and IFL_N held by DC sources and the load moved off them."""
    text = sim.TOP.read_text()
    load = "xload VDD VSS IFL_P IFL_N mixer_load"
    if load not in text:
        raise sim.SimulationError(f"{sim.TOP}: no line '{load}'")
    text = text.replace(load, f"xload VDD VSS IFLX_P IFLX_N mixer_load\nvholdp IFL_P VSS {level:.4f}\nvholdn IFL_N VSS {level:.4f}")
    path = Path(folder) / "mixer_held_if.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def main():
    paths = sim.environment()
    work = paths["SIGNOFF_DIR"]
    header_text = sim.header(paths["SIGNOFF_HEADER"])
    netlist = paths["SIGNOFF_NETLIST"]
    levels = characterize.rest_levels(header_text, netlist, work / "rest")
    print(f"rest_gm_v = {levels['gm_p']:.4f}")
    print(f"rest_ifl_v = {levels['ifl_p']:.4f}")

    for code in CODES:
        # TRANSCONDUCTOR ALONE, IM3 AT 2.45 AND 2.60 GHZ IN THE HOLDING SOURCES
        figures = characterize.gm_alone(header_text, netlist, levels, code, PIN, work / f"gm{code}")
        print(f"gm_alone_iip3_code{code}_dbm = {figures['iip3_dbm']:.3f}")

        # WHOLE MIXER, IF NODES HELD, IF READ AS THEIR CURRENT
        folder = work / f"held{code}"
        top = held_if_top(folder, levels['ifl_p'])
        deck = sim.twotone_deck(header_text, netlist, code, PIN, power=False, top=top)
        deck = deck.replace("let ifd = v(if_p)-v(if_n)", "let ifd = v.xdut.vholdp#branch - v.xdut.vholdn#branch")
        deck = deck.replace("save v(if_p) v(if_n)", "save v.xdut.vholdp#branch v.xdut.vholdn#branch v(if_p) v(if_n)")
        sim.run(deck, folder, "twotone")
        wave = tones.read_waveform(folder / "wave.txt")
        figures = tones.twotone(wave["time"], wave["ifd"], wave["rfd"], PIN, START, WINDOW)
        print(f"if_held_iip3_code{code}_dbm = {figures['iip3_dbm']:.3f}")


if __name__ == "__main__":
    sim.bench(main, "diagnose")
