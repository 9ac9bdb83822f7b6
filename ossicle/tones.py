import argparse
import math
import sys

import numpy as np

MIN_POINTS = 2048
MAX_POINTS = 1 << 20
PERIOD_TOLERANCE = 1e-6


# WAVEFORM FILES

def read_waveform(path):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to array. Any defect raises ValueError
    (FileNotFoundError for a missing file), so partial data is never returned.
    """
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")

    names = lines[0][1]
    if names[0] != "time":
        raise ValueError(f"{path}: header must start with time, found {names[0]!r}")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column name in header")
    rows = lines[1:]
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows of samples")

    table = np.empty((len(rows), len(names)))
    for index, (line_number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise ValueError(f"{path}:{line_number}: {len(fields)} fields, header has {len(names)}")
        try:
            table[index] = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{line_number}: non-numeric field") from None
        if not np.all(np.isfinite(table[index])):
            raise ValueError(f"{path}:{line_number}: non-finite field")

    # ngspice prints 9 significant digits unless numdgt is raised, which can
    # merge close time points into equal ones.
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        line_number = rows[int(np.argmax(steps <= 0)) + 1][0]
        raise ValueError(f"{path}:{line_number}: time not strictly increasing (set numdgt=15 in the bench)")

    return {name: table[:, column].copy() for column, name in enumerate(names)}


# PHASORS

def _check_series(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError("time and values must be 1-D arrays of the same length, at least 2")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time not strictly increasing")
    return time, values


def _grid(time, values, start, window):
    """Resample [start, start + window) onto a uniform grid, returning (grid, samples)."""
    if not (math.isfinite(start) and math.isfinite(window) and window > 0):
        raise ValueError(f"bad window start={start} window={window}")

    stop = start + window
    slack = 1e-9 * window
    if time[0] > start + slack or time[-1] <= start:
        raise ValueError(f"data covers {time[0]:.6g}..{time[-1]:.6g} s, window needs {start:.6g}..{stop:.6g} s")

    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, stop, side="left")) + 1, time.size)
    finest = float(np.min(np.diff(time[first:last])))

    # The step count is rounded, not raised, because printed times carry a few
    # digits of rounding and evenly sampled data must land on its own grid.
    # Breakpoints can leave femtosecond steps, so the grid is capped to keep
    # memory bounded. The cap is still far finer than any tone measured here.
    count = round(window / finest)
    count = min(max(count, MIN_POINTS), MAX_POINTS)

    grid = start + np.arange(count) * (window / count)
    if time[-1] < grid[-1] - slack:
        raise ValueError(f"data covers {time[0]:.6g}..{time[-1]:.6g} s, window needs {start:.6g}..{stop:.6g} s")
    return grid, np.interp(grid, time, values)


def _dft(grid, samples, frequency, window):
    count = grid.size
    if frequency == 0:
        return complex(np.mean(samples))

    cycles = frequency * window
    if cycles >= count / 2:
        raise ValueError(f"{frequency:.6g} Hz is above the Nyquist limit of the grid")
    return complex(2.0 / count * np.sum(samples * np.exp(-2j * np.pi * frequency * grid)))


def _check_periods(frequency, window):
    if not (math.isfinite(frequency) and frequency >= 0):
        raise ValueError(f"bad frequency {frequency}")
    if frequency == 0:
        return
    cycles = frequency * window
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > PERIOD_TOLERANCE * cycles:
        raise ValueError(f"window {window:.6g} s holds {cycles:.6f} periods of {frequency:.6g} Hz, not a whole number")


def phasor(time, values, frequency, start, window):
    """Complex amplitude of the tone at frequency over [start, start + window).

    The phase is referred to time zero, so cos(2 pi f t + phi) gives amplitude * exp(j phi).
    Frequency zero gives the mean.
    """
    frequency = float(frequency)
    start = float(start)
    window = float(window)
    time, values = _check_series(time, values)
    _check_periods(frequency, window)
    grid, samples = _grid(time, values, start, window)
    return _dft(grid, samples, frequency, window)


def _phasors(time, values, frequencies, start, window):
    time, values = _check_series(time, values)
    for frequency in frequencies:
        _check_periods(frequency, window)
    grid, samples = _grid(time, values, start, window)
    result = {}
    for frequency in frequencies:
        value = _dft(grid, samples, frequency, window)
        if not (math.isfinite(value.real) and math.isfinite(value.imag)) or value == 0:
            raise ValueError(f"no usable tone at {frequency:.6g} Hz")
        result[frequency] = value
    return result


def _level_db(value):
    return 20 * math.log10(abs(value))


# ONE-TONE PHASORS

def one_tone(wave, start, window, rf=2.50e9, lo=2.25e9):
    """Phasors of a one-tone run's table over [start, start + window).

    The table holds ifd (IF), rfd (RF pins) and emfd (source EMF), all differential.
    Returns {"if": IF at |rf - lo|, "pins": rfd at rf, "source": emfd at rf}.
    """
    missing = [name for name in ("ifd", "rfd", "emfd") if name not in wave]
    if missing:
        raise ValueError(f"no column {', '.join(missing)} in the one-tone table")
    rf = float(rf)
    return {"if": phasor(wave["time"], wave["ifd"], abs(rf - float(lo)), start, window),
            "pins": phasor(wave["time"], wave["rfd"], rf, start, window),
            "source": phasor(wave["time"], wave["emfd"], rf, start, window)}


# TWO-TONE FIGURES

def twotone(time, if_diff, rf_diff, pin_dbm, start, window, rf=(2.50e9, 2.55e9), lo=2.25e9):
    """Gain, IIP3 on both sides, IIP2 and the worse IM3 power of a two-tone run.

    pin_dbm is the power of each RF tone. im3_watts is the mean-square IF
    voltage of the worse IM3 tone (watts into 1 ohm).
    """
    pin_dbm = float(pin_dbm)
    if not math.isfinite(pin_dbm):
        raise ValueError(f"bad input power {pin_dbm}")
    rf_low, rf_high = (float(value) for value in rf)
    lo = float(lo)
    if not rf_high > rf_low:
        raise ValueError("rf must be two tones in rising order")

    # Product frequencies
    fundamental_low = abs(rf_low - lo)
    fundamental_high = abs(rf_high - lo)
    im3_low = abs(2 * rf_low - rf_high - lo)
    im3_high = abs(2 * rf_high - rf_low - lo)
    im2 = rf_high - rf_low
    products = (fundamental_low, fundamental_high, im3_low, im3_high, im2)
    if min(products) == 0:
        raise ValueError("a product frequency falls at DC")

    tones = _phasors(time, if_diff, products, float(start), float(window))
    drive = _phasors(time, rf_diff, (rf_low,), float(start), float(window))
    level = {frequency: _level_db(value) for frequency, value in tones.items()}

    iip3_low = pin_dbm + (level[fundamental_low] - level[im3_low]) / 2
    iip3_high = pin_dbm + (level[fundamental_high] - level[im3_high]) / 2
    worse = "low" if iip3_low <= iip3_high else "high"
    worse_tone = tones[im3_low] if worse == "low" else tones[im3_high]

    ratio_low, ratio_high = im3_ratios(tones[fundamental_low], tones[fundamental_high], tones[im3_low], tones[im3_high])
    return {
        "gain_db": level[fundamental_low] - _level_db(drive[rf_low]),
        "iip3_low_dbm": iip3_low,
        "iip3_high_dbm": iip3_high,
        "iip3_dbm": min(iip3_low, iip3_high),
        "im3_side": worse,
        "iip2_dbm": pin_dbm + level[fundamental_low] - level[im2],
        "im3_watts": abs(worse_tone) ** 2 / 2,
        "fundamental": tones[fundamental_low],
        "ratio_low": ratio_low,
        "ratio_high": ratio_high,
    }


def im3_ratios(fundamental_low, fundamental_high, im3_low, im3_high):
    """Each IM3 phasor over its own side's fundamental, with the tones' phases taken out.

    The phase of the low product is referred to 2 phi(low) - phi(high) and that of the
    high product to 2 phi(high) - phi(low), which cancels the LO phase, the time origin and
    any delay that is linear in frequency. A memoryless stage then gives a real ratio,
    positive where its third-order term expands. IIP3 is Pin - 10 log10 |ratio|.
    """
    values = [complex(value) for value in (fundamental_low, fundamental_high, im3_low, im3_high)]
    if any(not (math.isfinite(value.real) and math.isfinite(value.imag)) for value in values):
        raise ValueError("non-finite phasor")
    low, high, product_low, product_high = values
    if low == 0 or high == 0:
        raise ValueError("a fundamental is zero")
    ratio_low = product_low * low.conjugate() ** 2 * high / (abs(low) ** 3 * abs(high))
    ratio_high = product_high * high.conjugate() ** 2 * low / (abs(high) ** 3 * abs(low))
    return ratio_low, ratio_high


# ONE-TONE SELF-TEST

def bin_name(frequency):
    return f"{frequency / 1e6:g}".replace(".", "p") + "mhz_dbc"


def selftest(time, if_diff, start, window, rf=2.50e9, lo=2.25e9, bins=(50e6, 200e6, 350e6)):
    """Level of each listed bin in dBc against the IF fundamental, and the worst of them."""
    fundamental = abs(float(rf) - float(lo))
    bins = tuple(float(frequency) for frequency in bins)
    if not bins:
        raise ValueError("no bins to measure")
    if fundamental == 0 or fundamental in bins:
        raise ValueError("a bin coincides with the IF fundamental or DC")

    tones = _phasors(time, if_diff, (fundamental,) + bins, float(start), float(window))
    carrier = _level_db(tones[fundamental])
    result = {bin_name(frequency): _level_db(tones[frequency]) - carrier for frequency in bins}
    result["worst_dbc"] = max(result.values())
    return result


# COMPRESSION SEARCH

def compression(gain_at, small_gain_db, low_dbm, high_dbm, runs=6):
    """Input 1 dB compression point by bisection, calling gain_at(pin_dbm) at most runs times.

    When no probe compresses, p1db_dbm is high_dbm and above_range is set.
    The true point then lies above the last probe, which is (high - low) / 2**runs below high.
    When every probe compresses, p1db_dbm is low_dbm and below_range is set.
    """
    small_gain_db = float(small_gain_db)
    low = float(low_dbm)
    high = float(high_dbm)
    if not all(math.isfinite(value) for value in (small_gain_db, low, high)):
        raise ValueError("non-finite argument")
    if not high > low:
        raise ValueError(f"empty range {low}..{high} dBm")
    if int(runs) != runs or runs < 1:
        raise ValueError(f"runs must be a positive integer, got {runs}")

    calls = []
    moved_low = moved_high = False
    for _ in range(int(runs)):
        pin = (low + high) / 2
        gain = float(gain_at(pin))
        if not math.isfinite(gain):
            raise ValueError(f"non-finite gain at {pin:.3f} dBm")
        calls.append((pin, gain))
        if gain >= small_gain_db - 1:
            low = pin
            moved_low = True
        else:
            high = pin
            moved_high = True

    result = {
        "p1db_dbm": (low + high) / 2,
        "expansion_db": max(0.0, max(gain - small_gain_db for _, gain in calls)),
        "calls": calls,
        "above_range": not moved_high,
        "below_range": not moved_low,
    }
    if not moved_high:
        result["p1db_dbm"] = high
    if not moved_low:
        result["p1db_dbm"] = low
    return result


# COMMAND LINE

def _column(waveform, name, path):
    if name not in waveform:
        raise ValueError(f"{path}: no column {name!r}")
    return waveform[name]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ossicle.tones")
    commands = parser.add_subparsers(dest="command", required=True)

    two = commands.add_parser("twotone", help="gain, IIP3 and IIP2 from a two-tone run")
    two.add_argument("file")
    two.add_argument("--pin", type=float, required=True, help="input power per tone, dBm")
    two.add_argument("--rf", type=float, nargs=2, default=(2.50e9, 2.55e9), metavar=("RF1", "RF2"))

    one = commands.add_parser("selftest", help="spur levels of a one-tone run")
    one.add_argument("file")
    one.add_argument("--rf", type=float, default=2.50e9)
    one.add_argument("--bins", type=float, nargs="+", default=(50e6, 200e6, 350e6))

    for command in (two, one):
        command.add_argument("--start", type=float, required=True)
        command.add_argument("--window", type=float, required=True)
        command.add_argument("--lo", type=float, default=2.25e9)

    arguments = parser.parse_args(argv)
    try:
        waveform = read_waveform(arguments.file)
        time = waveform["time"]
        if_diff = _column(waveform, "ifd", arguments.file)
        if arguments.command == "twotone":
            rf_diff = _column(waveform, "rfd", arguments.file)
            figures = twotone(time, if_diff, rf_diff, arguments.pin, arguments.start, arguments.window,
                              rf=tuple(arguments.rf), lo=arguments.lo)
            figures["im3_side_high"] = 1 if figures.pop("im3_side") == "high" else 0
            figures = {name: value for name, value in figures.items() if not isinstance(value, complex)}
        else:
            spurs = selftest(time, if_diff, arguments.start, arguments.window,
                             rf=arguments.rf, lo=arguments.lo, bins=tuple(arguments.bins))
            figures = {f"selftest_{name}": value for name, value in spurs.items()}
    except (OSError, ValueError) as error:
        print(f"tones: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
