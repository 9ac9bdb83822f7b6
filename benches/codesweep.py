import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ossicle import sim, tones, trim  # noqa: E402

PIN = -20.0
TRIAL_CODES = (4, 8, 12)
WORKERS = 4  # ngspice runs at once, each in its own folder on one thread


def main():
    paths = sim.environment()
    header_text = sim.header(paths["SIGNOFF_HEADER"])

    # EVERY CODE AT THIS CORNER
    iip3, im3 = {}, {}

    def one(code):
        return sim.twotone_figures(header_text, paths["SIGNOFF_NETLIST"], code, PIN, paths["SIGNOFF_DIR"] / f"code{code}")

    with ThreadPoolExecutor(WORKERS) as pool:
        for code, figures in zip(range(16), pool.map(one, range(16))):
            iip3[code], im3[code] = figures["iip3_dbm"], figures["im3_watts"]
            print(f"iip3_code{code}_dbm = {iip3[code]:.3f}")

    # PROCEDURE AT THE TESTER CONDITION
    # At the typical corner the tester condition is the corner itself, so the sweep's own runs serve.
    tester = sim.header(paths["SIGNOFF_HEADER"], vdd=1.2, temp=27)
    readings = []
    for code in TRIAL_CODES:
        if tester == header_text:
            readings.append(im3[code])
            continue
        folder = paths["SIGNOFF_DIR"] / f"tester{code}"
        readings.append(sim.twotone_figures(tester, paths["SIGNOFF_NETLIST"], code, PIN, folder)["im3_watts"])
    chosen = trim.best_code(TRIAL_CODES, readings)

    # ONE-TONE SELF-TEST OF THE DFT BINS
    folder = paths["SIGNOFF_DIR"] / "selftest"
    sim.run(sim.running_deck(header_text, paths["SIGNOFF_NETLIST"], 8, PIN, folder, tones=1), folder, "twotone")
    wave = tones.read_waveform(folder / "wave.txt")
    for name, level in tones.selftest(wave["time"], wave["ifd"], 5e-9, 20e-9).items():
        print(f"selftest_{name} = {level:.2f}")
    best = max(iip3, key=iip3.get)
    print(f"code = {chosen}")
    print(f"best_code = {best}")
    print(f"cancellation_db = {iip3[chosen] - iip3[0]:.3f}")
    print(f"code_loss_db = {iip3[best] - iip3[chosen]:.3f}")


if __name__ == "__main__":
    sim.bench(main, "codesweep")
