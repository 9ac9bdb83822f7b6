import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ossicle import characterize, sim, tones, trim  # noqa: E402

TESTER_VDD = 1.2
TESTER_TEMP = 27
TRIAL_CODES = (4, 8, 12)
PIN = -20.0
SMALL_PIN = -30.0
P1DB_RANGE = (-20.0, 4.0)
P1DB_RUNS = 6


def one_tone_gain(header_text, paths, code, pin, folder):
    """Gain from a 4 ns window after 5 ns of settling."""
    deck = sim.running_deck(header_text, paths["SIGNOFF_NETLIST"], code, pin, folder, tones=1, stop="9n", power=False)
    sim.run(deck, folder, "p1db")
    wave = tones.read_waveform(Path(folder) / "wave.txt")
    rf = tones.phasor(wave["time"], wave["rfd"], 2.50e9, 5e-9, 4e-9)
    if_ = tones.phasor(wave["time"], wave["ifd"], 0.25e9, 5e-9, 4e-9)
    return 20 * math.log10(abs(if_) / abs(rf))


def main():
    paths = sim.environment()
    work = paths["SIGNOFF_DIR"]

    # PROCEDURE AT THE TESTER CONDITION, AND THE MODEL AT THE CORNER
    tester = sim.header(paths["SIGNOFF_HEADER"], vdd=TESTER_VDD, temp=TESTER_TEMP)
    corner = sim.header(paths["SIGNOFF_HEADER"])
    readings = []
    with ThreadPoolExecutor(len(TRIAL_CODES) + 1) as pool:
        modelled = pool.submit(characterize.mixer_model, corner, paths["SIGNOFF_NETLIST"], work / "model", PIN)
        runs = pool.map(lambda code: sim.twotone_figures(tester, paths["SIGNOFF_NETLIST"], code, PIN, work / f"tester{code}"),
                        TRIAL_CODES)
        measured = dict(zip(TRIAL_CODES, runs))
        for code, figures in measured.items():
            readings.append(figures["im3_watts"])
            print(f"tester_iip3_code{code}_dbm = {figures['iip3_dbm']:.3f}")
        code = trim.best_code(TRIAL_CODES, readings)
        print(f"code = {code}")

        # CODE HELD AT THE CORNER
        # Where the corner is the tester condition, the tester's own run at that code serves.
        if corner == tester and code in measured:
            figures = measured[code]
        else:
            figures = sim.twotone_figures(corner, paths["SIGNOFF_NETLIST"], code, PIN, work / "held")
        _, responses, backend, _ = modelled.result()
    predicted = backend.iip3_dbm(PIN, responses[code])
    print(f"iip3_dbm = {figures['iip3_dbm']:.3f}")
    print(f"model_iip3_dbm = {predicted:.3f}")
    print(f"model_error_db = {abs(predicted - figures['iip3_dbm']):.3f}")
    print(f"im3_side_high = {int(figures['im3_side'] == 'high')}")
    print(f"gain_db = {figures['gain_db']:.3f}")

    # MODEL'S LOSS AT THE PART'S CODE
    # Read at the code found on transistors, because the model's own procedure returns another.
    model_iip3 = {trial: backend.iip3_dbm(PIN, response) for trial, response in responses.items()}
    best = max(model_iip3, key=model_iip3.get)
    print(f"model_best_code = {best}")
    print(f"code_loss_part_db = {model_iip3[best] - model_iip3[code]:.3f}")

    # COMPRESSION
    small = one_tone_gain(corner, paths, code, SMALL_PIN, work / "small")
    calls = iter(range(P1DB_RUNS))
    result = tones.compression(lambda pin: one_tone_gain(corner, paths, code, pin, work / f"p1db{next(calls)}"),
                               small, *P1DB_RANGE, runs=P1DB_RUNS)
    print(f"small_gain_db = {small:.3f}")
    print(f"p1db_dbm = {result['p1db_dbm']:.3f}")
    print(f"expansion_db = {result['expansion_db']:.3f}")
    print(f"p1db_above_range = {int(result['above_range'])}")


if __name__ == "__main__":
    sim.bench(main, "trim")
