import math
from pathlib import Path

import numpy as np
import pytest

from ossicle import characterize, model, tones

CASES = Path(__file__).resolve().parent / "cases"
PIN = -20.0
GM1 = 0.014  # S, near the main pair's
GM3 = -0.10  # A/V^3, compressive like the main pair at rest
TRANSFER = 0.5


def write_sweep(path, drain_p, drain_n=None, low=-0.12, high=0.12, step=0.002):
    sweep = np.arange(round((high - low) / step) + 1) * step + low
    drain_n = drain_p if drain_n is None else drain_n
    lines = ["v-sweep drain_p drain_n"]
    lines += [f"{x:.15e} {drain_p(x):.15e} {drain_n(-x):.15e}" for x in sweep]
    path.write_text("\n".join(lines) + "\n")
    return path


def cubic(gm1=GM1, gm3=GM3, rest=2e-3):
    return lambda v: rest + gm1 * v + gm3 * v ** 3 / 6


def stage(tmp_path, main=None, aux=None, transfer=TRANSFER):
    """A transconductor whose main pair follows main(v) and auxiliary pair aux(v) on both halves."""
    curves, gates = {}, {}
    for device, law in (("main", main or cubic()), ("aux", aux or (lambda v: 0 * v))):
        sweep = model.read_sweep(write_sweep(tmp_path / f"{device}.txt", law))
        curves[(device, "p")], curves[(device, "n")] = model.halves(sweep)
        gates[(device, "p")], gates[(device, "n")] = transfer, -transfer
    return model.Transconductor(curves=curves, transfer=gates)


def expected_iip3(gm1=GM1, gm3=GM3, transfer=TRANSFER):
    gate = math.sqrt(8 * abs(gm1 / gm3))
    return 10 * math.log10((2 * gate / transfer) ** 2 / 0.8)


# SWEEP FILES

def test_sweep_reads_columns(tmp_path):
    sweep = model.read_sweep(write_sweep(tmp_path / "s.txt", cubic()))
    assert sweep["sweep"][0] == pytest.approx(-0.12) and sweep["sweep"][-1] == pytest.approx(0.12)
    assert sweep["drain_p"][60] == pytest.approx(2e-3)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.read_sweep(tmp_path / "none.txt")


def test_truncated_sweep_fails(tmp_path):
    path = write_sweep(tmp_path / "s.txt", cubic())
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[:20]) + "\n")
    with pytest.raises(ValueError, match="points"):
        model.read_sweep(path)


def test_sweep_cut_mid_row_fails(tmp_path):
    path = write_sweep(tmp_path / "s.txt", cubic())
    text = path.read_text().rstrip("\n")
    path.write_text(text[:text.rindex(" ")] + "\n")
    with pytest.raises(ValueError, match="fields"):
        model.read_sweep(path)


def test_garbled_sweep_fails():
    with pytest.raises(ValueError, match="not numeric"):
        model.read_sweep(CASES / "sweep_garbled.txt")


def test_sweep_without_drain_column_fails(tmp_path):
    path = write_sweep(tmp_path / "s.txt", cubic())
    path.write_text(path.read_text().replace("drain_n", "other", 1))
    with pytest.raises(ValueError, match="no column"):
        model.read_sweep(path)


def test_sweep_with_a_gap_fails(tmp_path):
    path = write_sweep(tmp_path / "s.txt", cubic())
    lines = path.read_text().split("\n")
    del lines[30]
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError, match="equal steps"):
        model.read_sweep(path)


def test_gate_swing_outside_sweep_fails(tmp_path):
    with pytest.raises(ValueError, match="leaves the sweep"):
        stage(tmp_path).response(model.emf_per_tone(0.0))


# KNOWN CUBIC

def test_derivatives_of_cubic(tmp_path):
    gm1, gm2, gm3 = stage(tmp_path).curves[("main", "p")].derivatives()
    assert gm1 == pytest.approx(GM1, rel=1e-6)
    assert gm2 == pytest.approx(0, abs=1e-6)
    assert gm3 == pytest.approx(GM3, rel=1e-4)


def test_derivatives_of_n_half_are_its_own(tmp_path):
    sweep = model.read_sweep(write_sweep(tmp_path / "s.txt", cubic(), cubic(gm1=0.02, gm3=0.3)))
    _, half_n = model.halves(sweep)
    gm1, _, gm3 = half_n.derivatives()
    assert gm1 == pytest.approx(0.02, rel=1e-6) and gm3 == pytest.approx(0.3, rel=1e-4)


def test_cubic_iip3_within_a_tenth_of_a_db(tmp_path):
    response = stage(tmp_path).response(model.emf_per_tone(PIN))
    assert model.iip3_dbm(PIN, response.ratio_low, response.ratio_high) == pytest.approx(expected_iip3(), abs=0.1)
    assert model.small_signal_iip3_dbm(GM1, GM3, TRANSFER) == pytest.approx(expected_iip3(), abs=1e-9)


def test_twice_the_gm3_is_three_db_lower(tmp_path):
    response = stage(tmp_path, main=cubic(gm3=2 * GM3)).response(model.emf_per_tone(PIN))
    iip3 = model.iip3_dbm(PIN, response.ratio_low, response.ratio_high)
    assert iip3 == pytest.approx(expected_iip3(gm3=2 * GM3), abs=0.1)
    assert expected_iip3() - iip3 == pytest.approx(10 * math.log10(2), abs=0.1)


@pytest.mark.parametrize("gm3, sign", [(GM3, -1), (-GM3, 1)])
def test_ratio_sign_follows_gm3(tmp_path, gm3, sign):
    response = stage(tmp_path, main=cubic(gm3=gm3)).response(model.emf_per_tone(PIN))
    for ratio in (response.ratio_low, response.ratio_high):
        assert np.sign(ratio.real) == sign
        assert abs(ratio.imag) < 1e-6 * abs(ratio.real)


def test_ratio_ignores_gate_phase(tmp_path):
    straight = stage(tmp_path).response(model.emf_per_tone(PIN))
    turned = stage(tmp_path, transfer=TRANSFER * np.exp(0.7j)).response(model.emf_per_tone(PIN))
    assert turned.ratio_low == pytest.approx(straight.ratio_low, rel=1e-6)


def test_auxiliary_pair_cancels_main(tmp_path):
    """An expansive auxiliary pair with the opposite gm3 leaves no third-order term."""
    plain = stage(tmp_path).response(model.emf_per_tone(PIN))
    cancelled = stage(tmp_path, aux=lambda v: 1e-4 * v - GM3 * v ** 3 / 6).response(model.emf_per_tone(PIN))
    assert abs(cancelled.ratio_low) < 1e-6 * abs(plain.ratio_low)


# TWO TERMS

def response(ratio, fundamental=1e-3):
    return model.Response(fundamental=fundamental, ratio_low=ratio, ratio_high=ratio, im2_p=0, im2_n=0)


def backend(ratio, fundamental=1e-3):
    return model.BackEnd(ratio_low=ratio, ratio_high=ratio, fundamental=fundamental, conversion=100.0)


@pytest.mark.parametrize("front, back", [(1e-3, 1e-4), (1e-4, 1e-3), (-1e-3, 1e-4), (1e-4, -1e-3), (1e-3, 1e-3j)])
def test_terms_add_as_phasors(front, back):
    total = backend(back).iip3_dbm(PIN, response(front))
    assert total == pytest.approx(PIN - 10 * math.log10(abs(front + back)), abs=1e-9)


def test_swapped_sign_of_a_term_moves_iip3():
    same = backend(-1e-3).iip3_dbm(PIN, response(-5e-4))
    swapped = backend(-1e-3).iip3_dbm(PIN, response(5e-4))
    assert swapped - same == pytest.approx(10 * math.log10(1.5e-3 / 0.5e-3), abs=1e-9)


def test_backend_grows_with_square_of_drive():
    total = backend(1e-3).iip3_dbm(PIN, response(0, fundamental=2e-3))
    assert total == pytest.approx(PIN - 10 * math.log10(4e-3), abs=1e-9)


def test_calibration_takes_out_the_transconductor():
    measured = {"ratio_low": -4e-3 + 1e-3j, "ratio_high": -3e-3, "fundamental": 0.1}
    code0 = model.Response(fundamental=1e-3, ratio_low=-4e-4, ratio_high=-4e-4, im2_p=0, im2_n=0)
    back = model.BackEnd.calibrate(measured, code0)
    assert back.ratio_low == pytest.approx(-3.6e-3 + 1e-3j)
    assert back.ratio_high == pytest.approx(-2.6e-3)
    assert back.conversion == pytest.approx(100.0)
    assert back.iip3_dbm(PIN, code0) == pytest.approx(PIN - 10 * math.log10(abs(-4e-3 + 1e-3j)), abs=1e-9)


@pytest.mark.parametrize("low, high", [(2e-3, 1e-3), (1e-3, 2e-3)])
def test_worse_side_sets_iip3(low, high):
    assert model.iip3_dbm(PIN, low, high) == pytest.approx(PIN - 10 * math.log10(2e-3), abs=1e-9)


def test_im3_watts_of_the_worse_side():
    back = model.BackEnd(ratio_low=1e-3, ratio_high=3e-3, fundamental=1e-3, conversion=100.0)
    assert back.im3_watts(response(1e-3)) == pytest.approx((4e-3 * 1e-3 * 100.0) ** 2 / 2)


# IIP2

@pytest.mark.parametrize("a2_p, a2_n", [(0.05, 0.03), (0.03, 0.05)])
def test_iip2_from_half_mismatch(tmp_path, a2_p, a2_n):
    curves, gates = {}, {}
    sweep = model.read_sweep(write_sweep(tmp_path / "m.txt", lambda v: GM1 * v + a2_p * v ** 2,
                                         lambda v: GM1 * v + a2_n * v ** 2))
    curves[("main", "p")], curves[("main", "n")] = model.halves(sweep)
    zero = model.read_sweep(write_sweep(tmp_path / "a.txt", lambda v: 0 * v))
    curves[("aux", "p")], curves[("aux", "n")] = model.halves(zero)
    for device in model.DEVICES:
        gates[(device, "p")], gates[(device, "n")] = TRANSFER, -TRANSFER
    emf = model.emf_per_tone(PIN)
    result = model.Transconductor(curves=curves, transfer=gates).response(emf)
    gate = TRANSFER * emf
    assert result.im2_p == pytest.approx(a2_p * gate ** 2, rel=1e-6)
    assert result.im2_n == pytest.approx(a2_n * gate ** 2, rel=1e-6)

    # Differential feedthrough passes the halves' difference
    feed = 2.0
    back = backend(0, fundamental=result.fundamental)
    expected = PIN + 20 * math.log10(100.0 * 2 * GM1 * gate / (feed * abs(a2_p - a2_n) * gate ** 2))
    assert model.iip2_dbm(PIN, result, back, feed, -feed) == pytest.approx(expected, abs=0.01)


def test_iip2_without_feedthrough_fails():
    with pytest.raises(ValueError):
        model.iip2_dbm(PIN, response(1e-3), backend(0), 0, 0)



# QUAD'S OWN IM2

OP_LOG = CASES / "quad_op.log"
OP_FINGERS = {(pair, side): [f"@n.xdut.xquad.x{index}.nsg13_lv_nmos" for index in indices]
              for (pair, side), indices in {("gm_p", "ifl_p"): (1, 2), ("gm_p", "ifl_n"): (3, 4),
                                            ("gm_n", "ifl_p"): (5, 6), ("gm_n", "ifl_n"): (7, 8)}.items()}


def test_pair_offset_known_answer():
    assert model.pair_offset(0.74e-3, 0.73e-3, 7.7e-3, 7.6e-3) == pytest.approx(0.01e-3 / 7.65e-3, rel=1e-12)


def test_pair_offset_sign_follows_the_stronger_switch():
    assert model.pair_offset(0.73e-3, 0.74e-3, 7.6e-3, 7.7e-3) == pytest.approx(-0.01e-3 / 7.65e-3, rel=1e-12)


@pytest.mark.parametrize("values", [(0.7e-3, -0.7e-3, 7e-3, 7e-3), (0.7e-3, 0.7e-3, 0, 7e-3),
                                    (math.nan, 0.7e-3, 7e-3, 7e-3), (0.7e-3, 0.7e-3, 7e-3, math.inf)])
def test_pair_offset_of_bad_point_fails(values):
    with pytest.raises(ValueError):
        model.pair_offset(*values)


def test_offsets_read_from_operating_point():
    offsets = characterize.read_pair_offsets(OP_LOG.read_text(), OP_FINGERS)
    assert offsets["gm_p"] == pytest.approx(1e-5 / 7.65e-3, rel=1e-9)
    assert offsets["gm_n"] == pytest.approx(-2e-5 / 7.6e-3, rel=1e-9)


def test_garbled_operating_point_fails():
    with pytest.raises(ValueError):
        characterize.read_pair_offsets((CASES / "quad_op_garbled.log").read_text(), OP_FINGERS)


def test_operating_point_without_a_finger_fails():
    text = "\n".join(line for line in OP_LOG.read_text().split("\n") if ".x7." not in line)
    with pytest.raises(characterize.sim.SimulationError):
        characterize.read_pair_offsets(text, OP_FINGERS)


def test_switch_fingers_grouped_by_nets_without_dummies():
    groups = characterize.switch_fingers(CASES / "quad_fingers.spice")
    assert {key: len(paths) for key, paths in groups.items()} == {
        ("gm_p", "ifl_p"): 2, ("gm_p", "ifl_n"): 2, ("gm_n", "ifl_p"): 2, ("gm_n", "ifl_n"): 2}
    assert "@n.xdut.xquad.x2.nsg13_lv_nmos" in groups[("gm_p", "ifl_p")]


def test_quad_without_a_switch_group_fails(tmp_path):
    path = tmp_path / "quad.spice"
    path.write_text("\n".join(line for line in (CASES / "quad_fingers.spice").read_text().split("\n")
                              if not line.startswith(("X7", "X8"))))
    with pytest.raises(characterize.sim.SimulationError):
        characterize.switch_fingers(path)


def test_test_sources_go_ahead_of_the_run():
    deck = characterize.with_sources("* deck\nvdd VDD 0 1.2\n.ic v(a)=0\n.tran 2p 9n 0 2p\n.end\n", ["itailp xdut.gm_p 0 dc 1e-4"])
    assert deck == "* deck\nvdd VDD 0 1.2\n.ic v(a)=0\nitailp xdut.gm_p 0 dc 1e-4\n.tran 2p 9n 0 2p\n.end\n"


@pytest.mark.parametrize("deck", ["* deck\n.op\n.end\n", "* deck\n.tran 2p 9n\n.tran 2p 25n\n.end\n"])
def test_test_sources_without_a_single_run_fail(deck):
    with pytest.raises(characterize.sim.SimulationError):
        characterize.with_sources(deck, ["itailp xdut.gm_p 0 dc 1e-4"])


def test_crossing_slope_of_a_sine():
    time = np.linspace(0, 4e-9, 40001)
    lo = 0.8 * np.sin(2 * np.pi * 2.25e9 * time + 0.3)
    assert model.crossing_slope(time, lo, 0.5e-9, 3e-9) == pytest.approx(2 * np.pi * 2.25e9 * 0.8, rel=1e-4)


def test_crossing_slope_without_crossings_fails():
    time = np.linspace(0, 4e-9, 401)
    with pytest.raises(ValueError, match="crossings"):
        model.crossing_slope(time, 0.1 + 0 * time, 0, 4e-9)


def test_duty_error_known_answer():
    assert model.duty_error(1e-3, 2e10, 2.25e9) == pytest.approx(4.5e-4, rel=1e-12)
    assert model.duty_error(-1e-3, 2e10, 2.25e9) == pytest.approx(-4.5e-4, rel=1e-12)


def quadratic(tails, offset=3e-6, slope=2e-3, curvature=-15.0):
    return model.Commutation(tails=tails, outputs=[offset + slope * x + curvature / 2 * x ** 2 for x in tails])


@pytest.mark.parametrize("curvature", [-15.0, 7.5])
def test_commutation_curvature_with_unequal_steps(curvature):
    assert quadratic((1.33e-3, 1.65e-3, 1.94e-3), curvature=curvature).curvature() == pytest.approx(curvature, rel=1e-6)


def test_commutation_im2_known_answer():
    pair = quadratic((1.3e-3, 1.6e-3, 1.9e-3), curvature=-10.0)
    low, high = 3e-4 * np.exp(0.2j), 2e-4 * np.exp(-0.5j)
    assert pair.im2(low, high) == pytest.approx(-5.0 * 3e-4 * 2e-4 * np.exp(-0.7j), rel=1e-6)


@pytest.mark.parametrize("tails, outputs", [((1e-3, 1e-3, 2e-3), (0, 0, 0)), ((2e-3, 1.5e-3, 1e-3), (0, 0, 0)),
                                            ((1e-3, 1.5e-3), (0, 0)), ((1e-3, 1.5e-3, 2e-3), (0, math.nan, 0)),
                                            ((1e-3, 1.5e-3, 2e-3), (0, "x", 0))])
def test_bad_commutation_fails(tails, outputs):
    with pytest.raises(ValueError):
        model.Commutation(tails=tails, outputs=outputs)


def tone_response(low=3e-4, high=3e-4, im2=1e-5):
    return model.Response(fundamental=2 * low, ratio_low=0, ratio_high=0, im2_p=im2, im2_n=im2,
                          tones_p=(low, high), tones_n=(-low, -high))


def test_quad_pairs_add_with_their_own_signs():
    """Opposite curvatures cancel; equal ones add, since each tail's tones square alike."""
    p = quadratic((1.3e-3, 1.6e-3, 1.9e-3), curvature=-10.0)
    response = tone_response()
    cancelled = model.QuadIM2(pairs={"p": p, "n": quadratic((1.3e-3, 1.6e-3, 1.9e-3), curvature=10.0)}, load=200.0)
    added = model.QuadIM2(pairs={"p": p, "n": p}, load=200.0)
    assert abs(cancelled.current(response)) < 1e-18
    assert added.if_volts(response) == pytest.approx(200.0 * -10.0 * 9e-8, rel=1e-6)


def test_quad_needs_tone_phasors():
    p = quadratic((1.3e-3, 1.6e-3, 1.9e-3))
    with pytest.raises(ValueError, match="tone"):
        model.QuadIM2(pairs={"p": p, "n": p}, load=200.0).current(response(1e-3))


@pytest.mark.parametrize("sign", [1, -1])
def test_iip2_adds_the_quad_term_as_a_phasor(sign):
    """The transconductor's term through the feedthrough and the quad's own, with either sign."""
    pair = quadratic((1.3e-3, 1.6e-3, 1.9e-3), curvature=sign * 1.0)
    quad = model.QuadIM2(pairs={"p": pair, "n": pair}, load=200.0)
    result = tone_response(im2=1e-5)
    back = model.BackEnd(ratio_low=0, ratio_high=0, fundamental=6e-4, conversion=250.0)
    quad_volts = 200.0 * sign * 9e-8
    feed_volts = 2.0 * 1e-5 + (-1.0) * 1e-5
    expected = PIN + 20 * math.log10(250.0 * 6e-4 / abs(feed_volts + quad_volts))
    assert model.iip2_dbm(PIN, result, back, 2.0, -1.0, quad=quad) == pytest.approx(expected, abs=1e-9)
    assert model.iip2_dbm(PIN, result, back, 2.0, -1.0) == pytest.approx(
        PIN + 20 * math.log10(250.0 * 6e-4 / abs(feed_volts)), abs=1e-9)


def test_response_gives_each_half_its_tones(tmp_path):
    result = stage(tmp_path).response(model.emf_per_tone(PIN))
    gate = TRANSFER * model.emf_per_tone(PIN)
    for tone in result.tones_p:
        assert abs(tone) == pytest.approx(GM1 * gate, rel=5e-3)  # gm3 compresses it slightly
    for tone_p, tone_n in zip(result.tones_p, result.tones_n):
        assert tone_n == pytest.approx(-tone_p, rel=1e-6)


@pytest.mark.parametrize("model_dbm, transistor_dbm", [(55.0, 51.0), (51.0, 55.0)])
def test_iip2_error_either_side(model_dbm, transistor_dbm):
    assert model.iip2_error_db(model_dbm, transistor_dbm) == pytest.approx(4.0, abs=1e-12)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_iip2_error_of_bad_figure_fails(value):
    with pytest.raises(ValueError):
        model.iip2_error_db(value, 50.0)

# NOISE ESTIMATE

SOURCE_NOISE = 4 * model.BOLTZMANN * 290 * 100  # V^2/Hz of differential EMF
HELD_GAIN = 3.2
RATIO_DB = 5.22  # held gain over conversion gain
CONVERSION_GAIN = HELD_GAIN / 10 ** (RATIO_DB / 20)


def if_noise(excess, gain=CONVERSION_GAIN):
    """IF density of device noise excess times the source's own in both sidebands."""
    return math.sqrt(excess * 2 * gain ** 2 * SOURCE_NOISE)


def test_noise_known_answer_from_gain_ratio():
    # Held input-referred noise equal to the source's gives 1 + ratio^2 / 2.
    density = math.sqrt(SOURCE_NOISE) * HELD_GAIN
    assert model.noise_figure_db((density, density), CONVERSION_GAIN) == pytest.approx(4.2542, abs=1e-4)


def test_noise_with_half_pi_ratio():
    density = math.sqrt(SOURCE_NOISE) * HELD_GAIN
    gain = HELD_GAIN * 2 / math.pi
    assert model.noise_figure_db((density, density), gain) == pytest.approx(3.4902, abs=1e-4)


def test_noise_counts_both_sidebands():
    # Device noise equal to the source noise of one sideband is half of both.
    one_sideband = CONVERSION_GAIN * math.sqrt(SOURCE_NOISE)
    assert model.noise_figure_db((one_sideband, one_sideband), CONVERSION_GAIN) == pytest.approx(1.7609, abs=1e-4)
    assert model.noise_figure_db((if_noise(1), if_noise(1)), CONVERSION_GAIN) == pytest.approx(3.0103, abs=1e-4)


def test_twice_the_gain_quarters_the_excess():
    density = if_noise(9)
    assert model.noise_figure_db((density, density), CONVERSION_GAIN) == pytest.approx(10.0, abs=1e-9)
    assert model.noise_figure_db((density, density), 2 * CONVERSION_GAIN) == pytest.approx(
        10 * math.log10(1 + 9 / 4), abs=1e-9)


def test_twice_the_noise_power_doubles_the_excess():
    density = if_noise(18)
    assert model.noise_figure_db((density, density), CONVERSION_GAIN) == pytest.approx(12.7875, abs=1e-4)


@pytest.mark.parametrize("densities", [(if_noise(1), if_noise(3)), (if_noise(3), if_noise(1))])
def test_noise_averages_the_held_states_in_power(densities):
    assert model.noise_figure_db(densities, CONVERSION_GAIN) == pytest.approx(4.7712, abs=1e-4)


@pytest.mark.parametrize("densities", [(), (3e-9,), (3e-9, 3e-9, 3e-9), None, (3e-9, math.nan), (math.inf, 3e-9),
                                       (3e-9, -1e-9), (0.0, 3e-9), ("3e-9", 3e-9), (3e-9, None), (True, 3e-9)])
def test_bad_noise_densities_fail(densities):
    with pytest.raises(ValueError):
        model.noise_figure_db(densities, CONVERSION_GAIN)


@pytest.mark.parametrize("gain", [0.0, -1.0, math.nan, math.inf, None, "1.2"])
def test_bad_conversion_gain_fails(gain):
    with pytest.raises(ValueError):
        model.noise_figure_db((3e-9, 3e-9), gain)


NOISE_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
if_noise_1 = {noise_1}
held_gain_1 = 1.6566e+00
held_gain_pins_1 = 3.1925e+00
Reset re-loads circuit
if_noise_2 = {noise_2}
held_gain_2 = 1.6572e+00
held_gain_pins_2 = 3.1926e+00
"""


def test_noise_log_read(tmp_path):
    path = tmp_path / "noise.log"
    path.write_text(NOISE_LOG.format(noise_1="6.4132e-09", noise_2="6.4130e-09"))
    held = model.read_noise(path)
    assert held["if_noise"] == (6.4132e-09, 6.4130e-09)
    assert held["held_gain"] == (1.6566, 1.6572)
    assert held["held_gain_pins"] == (3.1925, 3.1926)


@pytest.mark.parametrize("text", [
    NOISE_LOG.format(noise_1="6.4e-09", noise_2="6.4e-09").replace("held_gain_2", "held_gain_3"),
    NOISE_LOG.format(noise_1="6.4e-09", noise_2="nine"),
    NOISE_LOG.format(noise_1="6.4e-09", noise_2="6.4e-09") + "if_noise_1 = 6.4e-09\n",
    "",
])
def test_bad_noise_log_fails(tmp_path, text):
    path = tmp_path / "noise.log"
    path.write_text(text)
    with pytest.raises(ValueError):
        model.read_noise(path)


def test_missing_noise_log_fails(tmp_path):
    with pytest.raises(OSError):
        model.read_noise(tmp_path / "noise.log")


def write_tone(path, gain, emf=0.02, pins=0.5, columns=("ifd", "rfd", "emfd"), stop=9e-9, leakage=0.01):
    """One-tone run: EMF at 2.50 GHz, the pins at a fraction of it, and the IF with LO and RF leakage."""
    time = np.arange(0, stop + 1e-15, 2e-12)
    signal = {"emfd": emf * np.cos(2 * np.pi * 2.50e9 * time),
              "rfd": pins * emf * np.cos(2 * np.pi * 2.50e9 * time - 0.3),
              "ifd": gain * emf * np.cos(2 * np.pi * 0.25e9 * time + 1.1)
              + leakage * (np.cos(2 * np.pi * 2.25e9 * time) + 0.5 * np.cos(2 * np.pi * 2.50e9 * time))}
    rows = ["time " + " ".join(columns)]
    rows += [" ".join(f"{value:.12e}" for value in (instant, *(signal[name][index] for name in columns)))
             for index, instant in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_conversion_gains_from_emf_and_pins(tmp_path):
    emf_gain, pin_gain = model.conversion_gains(model.read_tone(write_tone(tmp_path / "wave.txt", 0.9)))
    # The phasor's resampling leaves the leakage about 1e-4 of the IF
    assert emf_gain == pytest.approx(0.9, rel=1e-3)
    assert pin_gain == pytest.approx(1.8, rel=1e-3)


@pytest.mark.parametrize("columns", [("ifd", "rfd"), ("ifd", "emfd"), ("rfd", "emfd")])
def test_tone_without_a_column_fails(tmp_path, columns):
    with pytest.raises(ValueError):
        model.conversion_gains(model.read_tone(write_tone(tmp_path / "wave.txt", 0.9, columns=columns)))


def test_tone_shorter_than_window_fails(tmp_path):
    with pytest.raises(ValueError):
        model.conversion_gains(model.read_tone(write_tone(tmp_path / "wave.txt", 0.9, stop=8e-9)))


def test_garbled_tone_fails(tmp_path):
    path = write_tone(tmp_path / "wave.txt", 0.9)
    lines = path.read_text().split("\n")
    lines[1000] = lines[1000].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError):
        model.conversion_gains(model.read_tone(path))


def test_silent_tone_fails(tmp_path):
    with pytest.raises(ValueError):
        model.conversion_gains(model.read_tone(write_tone(tmp_path / "wave.txt", 0.0, leakage=0.0)))


def test_noise_figures_of_a_run(tmp_path):
    gain = 0.9
    density = if_noise(9, gain)
    log = tmp_path / "noise.log"
    log.write_text(NOISE_LOG.format(noise_1=f"{density:.10e}", noise_2=f"{density:.10e}"))
    figures = model.noise_figures(log, model.read_tone(write_tone(tmp_path / "wave.txt", gain)))
    held = math.sqrt((1.6566 ** 2 + 1.6572 ** 2) / 2)
    assert figures["nf_dsb_db"] == pytest.approx(10.0, abs=1e-2)
    assert figures["conversion_gain_db"] == pytest.approx(20 * math.log10(gain), abs=1e-2)
    assert figures["conversion_gain_pins_db"] == pytest.approx(20 * math.log10(2 * gain), abs=1e-2)
    assert figures["held_gain_db"] == pytest.approx(20 * math.log10(held), abs=1e-9)
    assert figures["gain_ratio_db"] == pytest.approx(20 * math.log10(held / gain), abs=1e-2)
    assert figures["nf_dsb_half_pi_db"] == pytest.approx(model.noise_figure_db((density, density), held * 2 / math.pi))


def test_one_tone_phasors_of_a_run(tmp_path):
    tone = tones.one_tone(tones.read_waveform(write_tone(tmp_path / "wave.txt", 0.9)), 5e-9, 4e-9)
    assert abs(tone["source"]) == pytest.approx(0.02, rel=1e-3)
    assert abs(tone["pins"]) == pytest.approx(0.01, rel=1e-3)
    assert abs(tone["if"]) == pytest.approx(0.018, rel=1e-3)


def test_noise_command_reads_a_run(tmp_path, capsys):
    log = tmp_path / "noise.log"
    log.write_text(NOISE_LOG.format(noise_1="6.4e-09", noise_2="6.4e-09"))
    assert model.main(["noise", str(log), str(write_tone(tmp_path / "wave.txt", 0.9))]) == 0
    assert "nf_dsb_db = " in capsys.readouterr().out


def test_noise_command_fails_on_a_bad_log(tmp_path, capsys):
    log = tmp_path / "noise.log"
    log.write_text(NOISE_LOG.format(noise_1="6.4e-09", noise_2="-6.4e-09"))
    assert model.main(["noise", str(log), str(write_tone(tmp_path / "wave.txt", 0.9))]) == 1
    assert "nf_dsb_db" not in capsys.readouterr().out


# TONE PHASES

@pytest.mark.parametrize("sign", [1, -1])
def test_im3_ratio_takes_out_tone_phases(sign):
    low, high = 0.3 * np.exp(0.4j), 0.3 * np.exp(-1.1j)
    product = sign * 1e-4 * np.exp(1j * (2 * 0.4 + 1.1))
    ratio_low, _ = tones.im3_ratios(low, high, product, 1e-4)
    assert ratio_low == pytest.approx(sign * 1e-4 / 0.3, rel=1e-9)
