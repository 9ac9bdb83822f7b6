import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ossicle import characterize, model, sim  # noqa: E402

PIN = -20.0


def main():
    paths = sim.environment()
    work = paths["SIGNOFF_DIR"]
    netlist = paths["SIGNOFF_NETLIST"]
    header_text = sim.header(paths["SIGNOFF_HEADER"])

    # MODEL'S TRANSCONDUCTOR AT EVERY CODE
    levels = characterize.rest_levels(header_text, netlist, work / "rest")
    gms = characterize.transconductors(header_text, netlist, levels, work)
    emf = model.emf_per_tone(PIN)
    predicted = {}
    for code, gm in gms.items():
        response = gm.response(emf)
        predicted[code] = model.iip3_dbm(PIN, response.ratio_low, response.ratio_high)
        print(f"gm_iip3_code{code}_dbm = {predicted[code]:.3f}")
    best = max((code for code in predicted if code > 0), key=predicted.get)

    # DRAINS-HELD TRANSISTOR RUNS AT CODE 0 AND THE MODEL'S BEST CODE
    with ThreadPoolExecutor(2) as pool:
        runs = dict(zip((0, best), pool.map(
            lambda code: characterize.gm_alone(header_text, netlist, levels, code, PIN, work / f"gm{code}"), (0, best))))
    measured = {code: figures["iip3_dbm"] for code, figures in runs.items()}
    print(f"best_code = {best}")
    print(f"transistor_iip3_code0_dbm = {measured[0]:.3f}")
    print(f"transistor_iip3_best_dbm = {measured[best]:.3f}")
    print(f"transistor_cancellation_db = {measured[best] - measured[0]:.3f}")
    print(f"gm_cancellation_db = {predicted[best] - predicted[0]:.3f}")
    print(f"gm_model_error_db = {max(abs(predicted[code] - measured[code]) for code in (0, best)):.3f}")


if __name__ == "__main__":
    sim.bench(main, "gm_alone")
