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
GAIN_START = 5e-9  # window of each compression run
GAIN_WINDOW = 4e-9


def one_tone_gain(header_text, netlist, code, pin, folder):
    """Gain from a 4 ns window after 5 ns of settling."""
    tone = sim.one_tone(header_text, netlist, code, pin, folder, GAIN_START, GAIN_WINDOW, name="p1db")
    return 20 * math.log10(abs(tone["if"]) / abs(tone["pins"]))


def main():
    paths = sim.environment()
    work = paths["SIGNOFF_DIR"]
    netlist = paths["SIGNOFF_NETLIST"]

    # PROCEDURE AT THE TESTER CONDITION, AND THE MODEL AT THE CORNER
    # A mismatch sample runs only the procedure and the held code, because the rows that read the
    # model and P1dB are judged at the corners, without samples.
    tester = sim.header(paths["SIGNOFF_HEADER"], vdd=TESTER_VDD, temp=TESTER_TEMP)
    corner = sim.header(paths["SIGNOFF_HEADER"])
    sampled = "_mismatch" in corner
    readings = []
    with ThreadPoolExecutor(len(TRIAL_CODES) + 1) as pool:
        modelled = None if sampled else pool.submit(characterize.mixer_model, corner, netlist, work / "model", PIN)
        runs = pool.map(lambda code: sim.twotone_figures(tester, netlist, code, PIN, work / f"tester{code}"), TRIAL_CODES)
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
            figures = sim.twotone_figures(corner, netlist, code, PIN, work / "held")
        if modelled is not None:
            _, responses, backend, code0 = modelled.result()
    print(f"iip3_dbm = {figures['iip3_dbm']:.3f}")
    print(f"im3_side_high = {int(figures['im3_side'] == 'high')}")
    print(f"gain_db = {figures['gain_db']:.3f}")
    if sampled:
        return

    # MODEL AND CODE-0 RUN AS PREDICTORS
    predicted = backend.iip3_dbm(PIN, responses[code])
    print(f"model_iip3_dbm = {predicted:.3f}")
    print(f"model_error_db = {abs(predicted - figures['iip3_dbm']):.3f}")
    print(f"code0_iip3_dbm = {code0['iip3_dbm']:.3f}")
    print(f"code0_error_db = {abs(code0['iip3_dbm'] - figures['iip3_dbm']):.3f}")

    # MODEL'S LOSS AT THE PART'S CODE
    # Read at the code found on transistors, because the model's own procedure returns another.
    model_iip3 = {trial: backend.iip3_dbm(PIN, response) for trial, response in responses.items()}
    best = max(model_iip3, key=model_iip3.get)
    print(f"model_best_code = {best}")
    print(f"code_loss_part_db = {model_iip3[best] - model_iip3[code]:.3f}")

    # COMPRESSION
    small = one_tone_gain(corner, netlist, code, SMALL_PIN, work / "small")
    calls = iter(range(P1DB_RUNS))
    result = tones.compression(lambda pin: one_tone_gain(corner, netlist, code, pin, work / f"p1db{next(calls)}"),
                               small, *P1DB_RANGE, runs=P1DB_RUNS)
    print(f"small_gain_db = {small:.3f}")
    print(f"p1db_dbm = {result['p1db_dbm']:.3f}")
    print(f"expansion_db = {result['expansion_db']:.3f}")
    print(f"p1db_above_range = {int(result['above_range'])}")


if __name__ == "__main__":
    sim.bench(main, "trim")
