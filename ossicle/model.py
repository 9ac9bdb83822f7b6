import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from ossicle import tones

DEVICES = ("main", "aux")
SIDES = ("p", "n")
SAMPLES = 1024  # points over one period of the model's two-tone grid
TONE_BINS = (20, 21)  # the two tones, one bin apart like 2.50 and 2.55 GHz
FIT_SPAN = 0.05  # V either side of rest for gm1 to gm3
FIT_DEGREE = 5
MIN_POINTS = 41


# SWEEP FILES

def read_sweep(path, columns=("drain_p", "drain_n")):
    """A DC sweep written by wrdata: the sweep voltage first, then the named drain currents.

    The sweep must rise in equal steps and hold zero. Any defect raises ValueError
    (FileNotFoundError for a missing file).
    """
    with open(path, encoding="ascii", errors="replace") as handle:
        rows = [line.split() for line in handle if line.strip()]
    if not rows:
        raise ValueError(f"{path}: empty sweep file")
    names = rows[0]
    missing = [name for name in columns if name not in names]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)} in header {' '.join(names)}")
    body = rows[1:]
    if len(body) < MIN_POINTS:
        raise ValueError(f"{path}: {len(body)} points, at least {MIN_POINTS} needed")

    table = np.empty((len(body), len(names)))
    for index, fields in enumerate(body):
        if len(fields) != len(names):
            raise ValueError(f"{path}: row {index + 2} has {len(fields)} fields, header has {len(names)}")
        try:
            table[index] = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}: row {index + 2} is not numeric") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")

    sweep = table[:, 0]
    steps = np.diff(sweep)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * np.mean(steps):
        raise ValueError(f"{path}: sweep does not rise in equal steps")
    if not sweep[0] < 0 < sweep[-1]:
        raise ValueError(f"{path}: sweep {sweep[0]:g}..{sweep[-1]:g} V does not hold the rest point")
    result = {"sweep": sweep}
    for name in columns:
        result[name] = table[:, names.index(name)]
    return result


# ONE DEVICE HALF

@dataclass
class Curve:
    """Drain current of one device half against its own gate voltage from rest."""
    gate: np.ndarray
    drain: np.ndarray

    def __post_init__(self):
        order = np.argsort(self.gate)
        self.gate = np.asarray(self.gate, dtype=float)[order]
        self.drain = np.asarray(self.drain, dtype=float)[order]
        self._spline = CubicSpline(self.gate, self.drain)

    def __call__(self, gate):
        gate = np.asarray(gate, dtype=float)
        if gate.min() < self.gate[0] or gate.max() > self.gate[-1]:
            raise ValueError(f"gate swing {gate.min():.4f}..{gate.max():.4f} V leaves the sweep "
                             f"{self.gate[0]:.4f}..{self.gate[-1]:.4f} V")
        return self._spline(gate)

    def derivatives(self):
        """gm1, gm2 and gm3 at rest (first to third derivative of the drain current)."""
        near = np.abs(self.gate) <= FIT_SPAN + 1e-12
        if np.count_nonzero(near) <= FIT_DEGREE + 2:
            raise ValueError(f"too few sweep points within {FIT_SPAN} V of rest")
        coefficients = np.polynomial.polynomial.polyfit(self.gate[near], self.drain[near], FIT_DEGREE)
        return coefficients[1], 2 * coefficients[2], 6 * coefficients[3]


def halves(sweep):
    """The two halves of a differential sweep, gates at rest +x (side p) and rest -x (side n)."""
    return Curve(sweep["sweep"], sweep["drain_p"]), Curve(-sweep["sweep"], sweep["drain_n"])


# TRANSCONDUCTOR AT ONE CODE

@dataclass
class Transconductor:
    """Drains held at the quad-source level.

    curves[(device, side)] is that half's drain current against its gate, and
    transfer[(device, side)] its gate voltage per volt of source EMF on side p at
    2.5 GHz (side n is driven in antiphase, so its transfer carries the sign).
    """
    curves: dict
    transfer: dict

    def response(self, emf):
        """Phasors of a two-tone drive with emf volts per tone on side p.

        The drain currents are memoryless functions of the gates, so the swept
        curves give the large-signal IM3 at the bench's own gate amplitude.
        """
        low, high = TONE_BINS
        phase = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
        carrier = np.exp(1j * low * phase) + np.exp(1j * high * phase)
        drain = {side: np.zeros(SAMPLES) for side in SIDES}
        for (device, side), curve in self.curves.items():
            gate = np.real(self.transfer[(device, side)] * emf * carrier)
            drain[side] += curve(gate)

        def bins(values):
            spectrum = np.fft.fft(values) * 2 / SAMPLES
            return {name: spectrum[index] for name, index in
                    (("low", low), ("high", high), ("im3_low", 2 * low - high), ("im3_high", 2 * high - low),
                     ("im2", high - low))}

        differential = bins(drain["p"] - drain["n"])
        ratio_low, ratio_high = tones.im3_ratios(differential["low"], differential["high"],
                                                 differential["im3_low"], differential["im3_high"])
        half = {side: bins(drain[side]) for side in SIDES}
        return Response(fundamental=differential["low"], ratio_low=ratio_low, ratio_high=ratio_high,
                        im2_p=half["p"]["im2"], im2_n=half["n"]["im2"],
                        tones_p=(half["p"]["low"], half["p"]["high"]), tones_n=(half["n"]["low"], half["n"]["high"]))

    def derivatives(self):
        return {key: curve.derivatives() for key, curve in self.curves.items()}


@dataclass
class Response:
    fundamental: complex  # differential drain current at the lower tone, A
    ratio_low: complex  # IM3 over fundamental, tones' phases taken out
    ratio_high: complex
    im2_p: complex  # each half's drain current at the difference frequency, A
    im2_n: complex
    tones_p: tuple = None  # each half's drain current at the two tones, A
    tones_n: tuple = None


# FIGURES

def emf_per_tone(pin_dbm):
    """Source EMF per side for pin_dbm available per tone from 50 ohm per side."""
    return math.sqrt(0.8 * 10 ** (pin_dbm / 10)) / 2


def iip3_dbm(pin_dbm, ratio_low, ratio_high):
    """IIP3 of the worse side."""
    worst = max(abs(ratio_low), abs(ratio_high))
    if not worst > 0:
        raise ValueError("no IM3 in the model")
    return pin_dbm - 10 * math.log10(worst)


def small_signal_iip3_dbm(gm1, gm3, transfer):
    """IIP3 of a stage i = gm1 v + gm3 v^3 / 6 whose gate sees transfer volts per volt of EMF."""
    if gm1 == 0 or gm3 == 0 or transfer == 0:
        raise ValueError("IIP3 needs non-zero gm1, gm3 and gate transfer")
    gate = math.sqrt(8 * abs(gm1 / gm3))
    return 10 * math.log10((2 * gate / abs(transfer)) ** 2 / 0.8)


# WHOLE MIXER

@dataclass
class BackEnd:
    """IM3 of the quad, load and IF buffer, as a ratio at the code-0 drive.

    It is the code-0 two-tone run of the whole mixer less the transconductor's own
    code-0 ratio, as phasors. Both terms come from the same tones through one signal
    path, so they add as amplitudes with a fixed phase and not in power; the run gives
    that phase directly once the tones' phases are taken out. The back end's ratio
    grows as the square of the current that drives it, so it is scaled by the
    transconductor's fundamental against code 0.
    """
    ratio_low: complex
    ratio_high: complex
    fundamental: complex  # transconductor fundamental at code 0, A
    conversion: float  # IF volts at the load per ampere of differential drain current

    @classmethod
    def calibrate(cls, measured, code0):
        """measured: tones.twotone of the code-0 run; code0: the model's code-0 Response."""
        return cls(ratio_low=measured["ratio_low"] - code0.ratio_low,
                   ratio_high=measured["ratio_high"] - code0.ratio_high,
                   fundamental=code0.fundamental,
                   conversion=abs(measured["fundamental"]) / abs(code0.fundamental))

    def ratios(self, response):
        scale = abs(response.fundamental / self.fundamental) ** 2
        return response.ratio_low + self.ratio_low * scale, response.ratio_high + self.ratio_high * scale

    def iip3_dbm(self, pin_dbm, response):
        return iip3_dbm(pin_dbm, *self.ratios(response))

    def im3_watts(self, response):
        """Mean-square IF voltage of the worse IM3 tone, as the trim procedure reads it."""
        low, high = self.ratios(response)
        return (max(abs(low), abs(high)) * abs(response.fundamental) * self.conversion) ** 2 / 2


def iip2_dbm(pin_dbm, response, backend, feed_p, feed_n, quad=None):
    """IIP2 from the transconductor's difference-frequency currents and the quad's own IM2.

    feed_p and feed_n are IF volts per ampere of low-frequency current sunk at GM_P
    and GM_N; mismatch in the switches and loads sets them. quad, where given, is the
    QuadIM2 of the same sample, whose IF product adds to theirs as a phasor.
    """
    product = feed_p * response.im2_p + feed_n * response.im2_n
    if quad is not None:
        product += quad.if_volts(response)
    fundamental = backend.conversion * abs(response.fundamental)
    if not abs(product) > 0:
        raise ValueError("no IM2 in the model")
    return pin_dbm + 20 * math.log10(fundamental / abs(product))


def iip2_error_db(model_dbm, transistor_dbm):
    """Distance of the model's IIP2 from the transistors', either side."""
    if not _finite(model_dbm, transistor_dbm):
        raise ValueError(f"IIP2 figures {model_dbm!r} and {transistor_dbm!r} must be finite")
    return abs(float(model_dbm) - float(transistor_dbm))


# QUAD'S OWN IM2

def _finite(*values):
    return all(math.isfinite(complex(value).real) and math.isfinite(complex(value).imag) for value in values)


def pair_offset(current_p, current_n, gm_p, gm_n):
    """Differential gate voltage that balances a switch pair, from its two halves at the crossing.

    current_p and gm_p belong to the switch on IFL_P, which carries more where the
    offset is positive.
    """
    if not _finite(current_p, current_n, gm_p, gm_n) or not (current_p > 0 and current_n > 0):
        raise ValueError(f"switch currents {current_p!r}, {current_n!r} must be positive")
    if not (gm_p > 0 and gm_n > 0):
        raise ValueError(f"switch transconductances {gm_p!r}, {gm_n!r} must be positive")
    return (current_p - current_n) / ((gm_p + gm_n) / 2)


def crossing_slope(time, lo, start, window):
    """Mean |d(LO)/dt| at the zero crossings of the differential LO at the quad gates, V/s."""
    time = np.asarray(time, dtype=float)
    lo = np.asarray(lo, dtype=float)
    if time.shape != lo.shape or time.size < 3 or not (np.all(np.isfinite(time)) and np.all(np.isfinite(lo))):
        raise ValueError("LO waveform must be finite and as long as its time axis")
    inside = (time >= start) & (time <= start + window)
    t, v = time[inside], lo[inside]
    edges = np.nonzero(np.sign(v[:-1]) * np.sign(v[1:]) < 0)[0]
    if edges.size < 2:
        raise ValueError(f"{edges.size} LO crossings in the window, at least 2 needed")
    slopes = np.abs((v[edges + 1] - v[edges]) / (t[edges + 1] - t[edges]))
    return float(np.mean(slopes))


def duty_error(offset, slope, lo_hz):
    """Mean of a pair's switching function: each crossing moves by offset/slope, twice a period."""
    if not (slope > 0 and lo_hz > 0) or not _finite(offset):
        raise ValueError("duty error needs a finite offset and positive slope and LO frequency")
    return 4 * offset / slope * lo_hz


@dataclass
class Commutation:
    """DC output of one switch pair (IFL_P side less IFL_N side) against its tail current.

    Three points, LO running and RF quiet. The slope is the pair's linear
    feedthrough of tail current and the curvature its own second-order term.
    """
    tails: tuple  # A, rising
    outputs: tuple  # A

    def __post_init__(self):
        tails = [float(value) for value in self.tails]
        outputs = [float(value) for value in self.outputs]
        if len(tails) != 3 or len(outputs) != 3:
            raise ValueError(f"three tail currents and outputs needed, got {len(tails)} and {len(outputs)}")
        if not _finite(*tails, *outputs):
            raise ValueError("non-finite commutation point")
        if not tails[0] < tails[1] < tails[2]:
            raise ValueError(f"tail currents {tails} do not rise")
        self.tails, self.outputs = tuple(tails), tuple(outputs)

    def curvature(self):
        """d2(output)/d(tail)2 through the three points, 1/A."""
        (x0, x1, x2), (y0, y1, y2) = self.tails, self.outputs
        return 2 * ((y2 - y1) / (x2 - x1) - (y1 - y0) / (x1 - x0)) / (x2 - x0)

    def im2(self, low, high):
        """Output at the difference frequency from tail tones low and high (phasors, A).

        The tail level moves as the square of the two tones, whose difference term
        has the phasor conj(low) * high.
        """
        return self.curvature() / 2 * np.conj(low) * high


@dataclass
class QuadIM2:
    """The quad's own IM2 at the IF: each pair's curvature times its own tail's tones."""
    pairs: dict  # {"p": Commutation of the pair on GM_P, "n": the pair on GM_N}
    load: complex  # IF volts per ampere of differential quad output at the difference frequency

    def current(self, response):
        if response.tones_p is None or response.tones_n is None:
            raise ValueError("the response carries no tone phasors per half")
        return self.pairs["p"].im2(*response.tones_p) + self.pairs["n"].im2(*response.tones_n)

    def if_volts(self, response):
        return self.load * self.current(response)


# NOISE ESTIMATE

BOLTZMANN = 1.380649e-23
SOURCE_OHMS = 100.0  # differential, 50 ohm per side
REFERENCE_KELVIN = 290.0
SIDEBANDS = 2
NOISE_STATES = (1, 2)
NOISE_LINES = tuple(f"{quantity}_{state}" for state in NOISE_STATES
                    for quantity in ("if_noise", "held_gain", "held_gain_pins"))
TONE_START = 5e-9  # window of the one-tone run
TONE_WINDOW = 4e-9


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return float(value)


def _held_pair(values, name):
    try:
        values = list(values)
    except TypeError:
        raise ValueError(f"{name}: two held states needed, got {values!r}") from None
    if len(values) != len(NOISE_STATES):
        raise ValueError(f"{name}: two held states needed, got {len(values)}")
    return [_positive(value, name) for value in values]


def noise_figure_db(if_noise_held, conversion_gain):
    """DSB noise figure from the IF noise with the switches held each way.

    if_noise_held holds the IF noise density (V/sqrt(Hz)) of each held state with the source
    noiseless, and conversion_gain is the IF voltage per volt of differential source EMF with
    the LO running. The source noise reaches the IF from both sidebands, each at that gain.
    """
    densities = _held_pair(if_noise_held, "IF noise density")
    gain = _positive(conversion_gain, "conversion gain")
    device = (densities[0] ** 2 + densities[1] ** 2) / 2
    source = SIDEBANDS * gain ** 2 * 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHMS
    return 10 * math.log10(1 + device / source)


def read_noise(path):
    """IF noise density and held gains of both states, one 'name = value' line each."""
    found = {}
    with open(path, encoding="ascii", errors="replace") as handle:
        for line in handle:
            words = line.replace("=", " ").split()
            if len(words) == 2 and words[0] in NOISE_LINES:
                if words[0] in found:
                    raise ValueError(f"{path}: {words[0]} given twice")
                try:
                    found[words[0]] = float(words[1])
                except ValueError:
                    raise ValueError(f"{path}: {words[0]} is not a number") from None
    missing = [name for name in NOISE_LINES if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return {quantity: tuple(found[f"{quantity}_{state}"] for state in NOISE_STATES)
            for quantity in ("if_noise", "held_gain", "held_gain_pins")}


def read_tone(path):
    """Phasors of a one-tone run's wave.txt over the noise bench's window."""
    wave = tones.read_waveform(path)
    try:
        return tones.one_tone(wave, TONE_START, TONE_WINDOW)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def conversion_gains(tone):
    """IF volts per volt of differential source EMF and per volt at the pins, from one-tone phasors."""
    output, emf, pins = (abs(tone[name]) for name in ("if", "source", "pins"))
    if not (output > 0 and emf > 0 and pins > 0):
        raise ValueError("no tone at the source, the pins or the IF")
    return output / emf, output / pins


def _power_mean(pair):
    return math.sqrt((pair[0] ** 2 + pair[1] ** 2) / 2)


def noise_figures(noise_log, tone):
    """The estimate and the gains beside it, as figure name to value.

    tone holds the one-tone run's phasors (read_tone, or sim.one_tone in the bench).
    """
    held = read_noise(noise_log)
    conversion, conversion_pins = conversion_gains(tone)
    held_gain = _power_mean(_held_pair(held["held_gain"], "held gain"))
    held_gain_pins = _power_mean(_held_pair(held["held_gain_pins"], "held gain at the pins"))
    figures = {f"if_noise_state{state}_nv": density * 1e9
               for state, density in zip(NOISE_STATES, _held_pair(held["if_noise"], "IF noise density"))}
    figures.update({
        "held_gain_db": 20 * math.log10(held_gain),
        "conversion_gain_db": 20 * math.log10(conversion),
        "gain_ratio_db": 20 * math.log10(held_gain / conversion),
        "held_gain_pins_db": 20 * math.log10(held_gain_pins),
        "conversion_gain_pins_db": 20 * math.log10(conversion_pins),
        "nf_dsb_db": noise_figure_db(held["if_noise"], conversion),
        # The same estimate with the conversion gain taken as 2/pi of the held gain
        "nf_dsb_half_pi_db": noise_figure_db(held["if_noise"], held_gain * 2 / math.pi),
    })
    return figures


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ossicle.model")
    commands = parser.add_subparsers(dest="command", required=True)
    noise = commands.add_parser("noise", help="DSB noise figure estimate from a noise bench's run folder")
    noise.add_argument("noise_log", help="log of the held .noise runs")
    noise.add_argument("tone_wave", help="wave.txt of the one-tone run")
    arguments = parser.parse_args(argv)
    try:
        figures = noise_figures(arguments.noise_log, read_tone(arguments.tone_wave))
    except (OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
