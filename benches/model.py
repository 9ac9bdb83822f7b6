import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ossicle import characterize, model, sim, trim  # noqa: E402

PIN = -20.0
TRIAL_CODES = (4, 8, 12)
TESTER_VDD = 1.2
TESTER_TEMP = 27


def main():
    paths = sim.environment()
    work = paths["SIGNOFF_DIR"]
    netlist = paths["SIGNOFF_NETLIST"]
    held_header = sim.header(paths["SIGNOFF_HEADER"])
    tester_header = sim.header(paths["SIGNOFF_HEADER"], vdd=TESTER_VDD, temp=TESTER_TEMP)
    sampled = "_mismatch" in held_header

    # BOTH CONDITIONS, AND THE FEEDTHROUGH AND COMMUTATION UNDER MISMATCH
    with ThreadPoolExecutor(3) as pool:
        held_job = pool.submit(characterize.mixer_model, held_header, netlist, work / "held", PIN)
        tester_job = None if tester_header == held_header else pool.submit(characterize.mixer_model, tester_header, netlist, work / "tester", PIN)
        feed_job = pool.submit(characterize.feedthrough, held_header, netlist, 0, work / "feed") if sampled else None
        commutation_job = pool.submit(characterize.commutation, held_header, netlist, work / "commutation") if sampled else None
        gms, held, backend, measured = held_job.result()
        tester, tester_backend = (held, backend) if tester_job is None else tester_job.result()[1:3]
        feed = feed_job.result() if feed_job else None
        pairs = commutation_job.result()[0] if commutation_job else None

    # PROCEDURE ON THE MODEL AT THE TESTER CONDITION
    code = trim.best_code(TRIAL_CODES, [tester_backend.im3_watts(tester[trial]) for trial in TRIAL_CODES])

    # IIP3 AGAINST CODE, HELD AT THE CORNER
    iip3 = {trial: backend.iip3_dbm(PIN, response) for trial, response in held.items()}
    for trial, response in held.items():
        print(f"gm_iip3_code{trial}_dbm = {model.iip3_dbm(PIN, response.ratio_low, response.ratio_high):.3f}")
    for trial in held:
        print(f"model_iip3_code{trial}_dbm = {iip3[trial]:.3f}")
    for trial in (0, 8):
        for device in model.DEVICES:
            gm1, gm2, gm3 = gms[trial].curves[(device, "p")].derivatives()
            print(f"{device}_code{trial}_gm1_ms = {gm1 * 1e3:.4f}")
            print(f"{device}_code{trial}_gm2_ma_per_v2 = {gm2 * 1e3:.4f}")
            print(f"{device}_code{trial}_gm3_ma_per_v3 = {gm3 * 1e3:.4f}")
    print(f"backend_iip3_dbm = {model.iip3_dbm(PIN, backend.ratio_low, backend.ratio_high):.3f}")
    print(f"calibration_iip3_dbm = {measured['iip3_dbm']:.3f}")
    best = max(iip3, key=iip3.get)
    print(f"code = {code}")
    print(f"best_code = {best}")
    print(f"code_loss_db = {iip3[best] - iip3[code]:.3f}")

    # IIP2 UNDER MISMATCH
    if feed:
        feed_p, feed_n, load = feed
        quad = model.QuadIM2(pairs={"p": pairs["gm_p"], "n": pairs["gm_n"]}, load=load)
        print(f"feed_p_ohm = {abs(feed_p):.4f}")
        print(f"feed_n_ohm = {abs(feed_n):.4f}")
        print(f"load_ohm = {abs(load):.2f}")
        print(f"iip2_code8_dbm = {model.iip2_dbm(PIN, held[8], backend, feed_p, feed_n, quad=quad):.3f}")
        print(f"iip2_dbm = {model.iip2_dbm(PIN, held[code], backend, feed_p, feed_n, quad=quad):.3f}")


if __name__ == "__main__":
    sim.bench(main, "model")
