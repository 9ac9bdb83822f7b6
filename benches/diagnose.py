import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ossicle import characterize, sim, tones  # noqa: E402

CODES = (0, 8)
CASCODE_CODES = (0, 4, 8, 12)
PIN = -20.0
START = 5e-9
WINDOW = 20e-9
WORKERS = 2  # ngspice runs at once, each in its own folder on one thread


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


def cascode_top(folder, levels):
    """The top level with an ideal cascode between the Gm drains and the quad.

    GM_P and GM_N are held at their rest levels, and each holding source's current is
    copied into the quad's source on that side, so the quad carries the Gm current while
    the Gm drains see no signal.
    """
    text = sim.TOP.read_text()
    quad = "xquad VSS LOB_P LOB_N GM_P GM_N IFL_P IFL_N VB_QUAD mixer_quad"
    if quad not in text:
        raise sim.SimulationError(f"{sim.TOP}: no line '{quad}'")
    # ngspice counts a source's current from its + node through the source, so the Gm current reads
    # negative there and is copied with a gain of -1.
    ideal = "\n".join([
        "xquad VSS LOB_P LOB_N QS_P QS_N IFL_P IFL_N VB_QUAD mixer_quad",
        f"vholdp GM_P VSS {levels['gm_p']:.5f}",
        f"vholdn GM_N VSS {levels['gm_n']:.5f}",
        "fcopyp QS_P VSS vholdp -1",
        "fcopyn QS_N VSS vholdn -1",
    ])
    text = text.replace(quad, ideal)
    path = Path(folder) / "mixer_cascode.spice"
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
    print(f"rest_gm_n_v = {levels['gm_n']:.4f}")
    print(f"rest_ifl_v = {levels['ifl_p']:.4f}")

    # TRANSCONDUCTOR ALONE, IM3 AT 2.45 AND 2.60 GHZ IN THE HOLDING SOURCES
    def alone(code):
        return characterize.gm_alone(header_text, netlist, levels, code, PIN, work / f"gm{code}")

    # WHOLE MIXER, IF NODES HELD, IF READ AS THEIR CURRENT
    def if_held(code):
        folder = work / f"held{code}"
        top = held_if_top(folder, levels['ifl_p'])
        deck = sim.running_deck(header_text, netlist, code, PIN, folder, power=False, top=top)
        deck = deck.replace("let ifd = v(if_p)-v(if_n)", "let ifd = v.xdut.vholdp#branch - v.xdut.vholdn#branch")
        deck = deck.replace("save v(if_p) v(if_n)", "save v.xdut.vholdp#branch v.xdut.vholdn#branch v(if_p) v(if_n)")
        sim.run(deck, folder, "twotone")
        wave = tones.read_waveform(folder / "wave.txt")
        return tones.twotone(wave["time"], wave["ifd"], wave["rfd"], PIN, START, WINDOW)

    # WHOLE MIXER BEHIND AN IDEAL CASCODE, IF READ AT THE PINS
    def cascode(code):
        folder = work / f"cascode{code}"
        deck = sim.running_deck(header_text, netlist, code, PIN, folder, power=False, top=cascode_top(folder, levels))
        sim.run(deck, folder, "twotone")
        wave = tones.read_waveform(folder / "wave.txt")
        return tones.twotone(wave["time"], wave["ifd"], wave["rfd"], PIN, START, WINDOW)

    with ThreadPoolExecutor(WORKERS) as pool:
        alone_runs = {code: pool.submit(alone, code) for code in CODES}
        held_runs = {code: pool.submit(if_held, code) for code in CODES}
        cascode_runs = {code: pool.submit(cascode, code) for code in CASCODE_CODES}

    for code in CODES:
        print(f"gm_alone_iip3_code{code}_dbm = {alone_runs[code].result()['iip3_dbm']:.3f}")
    for code in CODES:
        print(f"if_held_iip3_code{code}_dbm = {held_runs[code].result()['iip3_dbm']:.3f}")
    cascode_iip3 = {}
    for code in CASCODE_CODES:
        figures = cascode_runs[code].result()
        cascode_iip3[code] = figures["iip3_dbm"]
        print(f"cascode_iip3_code{code}_dbm = {figures['iip3_dbm']:.3f}")
        print(f"cascode_gain_code{code}_db = {figures['gain_db']:.3f}")
    best = max(cascode_iip3, key=cascode_iip3.get)
    print(f"cascode_best_code = {best}")
    print(f"cascode_cancellation_db = {cascode_iip3[best] - cascode_iip3[0]:.3f}")


if __name__ == "__main__":
    sim.bench(main, "diagnose")
