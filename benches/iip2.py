import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ossicle import characterize, model, sim  # noqa: E402

PIN = -20.0
CODE = sim.PART_CODE
GAIN_PIN = -30.0  # one tone for the conversion, well inside the linear range
LO_HZ = 2.25e9


def conversion(header_text, netlist, gm, folder):
    """IF volts at the load per ampere of the model's differential drain current, one tone at the part's code."""
    tone = sim.one_tone(header_text, netlist, CODE, GAIN_PIN, folder, characterize.START, characterize.SHORT_WINDOW, name="gain")
    return abs(tone["if"]) / abs(gm.response(model.emf_per_tone(GAIN_PIN)).fundamental)


def main():
    paths = sim.environment()
    work = paths["SIGNOFF_DIR"]
    netlist = paths["SIGNOFF_NETLIST"]
    header_text = sim.header(paths["SIGNOFF_HEADER"])
    if "_mismatch" not in header_text:
        raise sim.SimulationError("the header carries no mismatch models; this bench compares mismatch samples")

    # TRANSISTORS, AND THE MODEL PARAMETERS OF THE SAME SAMPLE
    # The independent runs go side by side; under make signoff the slots still hold every bench
    # to one ngspice run a core.
    with ThreadPoolExecutor(4) as pool:
        measured_job = pool.submit(sim.twotone_figures, header_text, netlist, CODE, PIN, work / "twotone")
        offsets_job = pool.submit(characterize.pair_offsets, header_text, netlist, work / "offsets")
        commutation_job = pool.submit(characterize.commutation, header_text, netlist, work / "commutation")
        feed_job = pool.submit(characterize.feedthrough, header_text, netlist, 0, work / "feed")
        levels = characterize.rest_levels(header_text, netlist, work / "rest")
        gm = characterize.transconductors(header_text, netlist, levels, work, codes=(CODE,))[CODE]
        response = gm.response(model.emf_per_tone(PIN))
        gain = conversion(header_text, netlist, gm, work / "gain")
        measured = measured_job.result()
        offsets = offsets_job.result()
        pairs, slope = commutation_job.result()
        feed_p, feed_n, load = feed_job.result()
    quad = model.QuadIM2(pairs={"p": pairs["gm_p"], "n": pairs["gm_n"]}, load=load)
    backend = model.BackEnd(ratio_low=0, ratio_high=0, fundamental=response.fundamental, conversion=gain)

    # FIGURES
    predicted = model.iip2_dbm(PIN, response, backend, feed_p, feed_n, quad=quad)
    without_quad = model.iip2_dbm(PIN, response, backend, feed_p, feed_n)
    for pair, side in (("gm_p", "p"), ("gm_n", "n")):
        print(f"offset_{pair}_mv = {1000 * offsets[pair]:.4f}")
        print(f"duty_error_{pair} = {model.duty_error(offsets[pair], slope, LO_HZ):.4e}")
        print(f"curvature_{pair}_per_a = {pairs[pair].curvature():.4f}")
        print(f"quad_im2_{pair}_na = {1e9 * abs(pairs[pair].im2(*getattr(response, f'tones_{side}'))):.3f}")
    print(f"lo_slope_v_per_ns = {slope * 1e-9:.4f}")
    print(f"load_ohm = {abs(load):.2f}")
    print(f"feed_p_ohm = {abs(feed_p):.4f}")
    print(f"feed_n_ohm = {abs(feed_n):.4f}")
    print(f"conversion_ohm = {backend.conversion:.2f}")
    print(f"gm_term_uv = {1e6 * abs(feed_p * response.im2_p + feed_n * response.im2_n):.4f}")
    print(f"quad_term_uv = {1e6 * abs(quad.if_volts(response)):.4f}")
    print(f"transistor_iip2_dbm = {measured['iip2_dbm']:.3f}")
    print(f"model_iip2_without_quad_dbm = {without_quad:.3f}")
    print(f"iip2_dbm = {predicted:.3f}")
    print(f"iip2_model_error_db = {model.iip2_error_db(predicted, measured['iip2_dbm']):.3f}")


if __name__ == "__main__":
    sim.bench(main, "iip2")
