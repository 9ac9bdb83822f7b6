import contextlib
import fcntl
import math
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

from ossicle import tones

ROOT = Path(__file__).resolve().parent.parent
TWOTONE = ROOT / "benches" / "twotone.sp"
TOP = ROOT / "spice" / "mixer.spice"

# The part's trim code, which the trim procedure returns at tt on the extracted core: every bench
# runs the part at it unless its row names another code. The decks include the same file.
PART = ROOT / "spice" / "part.spice"


def part_code(path=PART):
    found = re.search(r"^\.param\s+part_code\s*=\s*(\d+)\s*$", Path(path).read_text(), re.M)
    if not found or not 0 <= int(found[1]) <= 15:
        raise ValueError(f"{path}: no line .param part_code=N with N from 0 to 15")
    return int(found[1])


PART_CODE = part_code()

# Lines of an ngspice log that void a run
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                     r"could not find a valid modelname|no such vector|unable to open", re.I | re.M)


class SimulationError(RuntimeError):
    pass


# CONDITIONS

def environment():
    """The paths that signoff hands a command bench, checked once."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set: run this bench through signoff")
    return {name: Path(os.environ[name]) for name in names}


def corner():
    """The name of the corner that signoff runs this bench at."""
    name = os.environ.get("SIGNOFF_CORNER", "").strip()
    if not name:
        raise SimulationError("SIGNOFF_CORNER not set: run this bench through signoff")
    return name


def header(path, vdd=None, temp=None):
    """The corner's model header, with supply and temperature replaced where given.

    The tester condition keeps the corner's process, passives and mismatch
    sample, so only supply and temperature change there.
    """
    text = Path(path).read_text()
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", text)
        if count != 1:
            raise SimulationError(f"{path}: expected one .param vdd line, found {count}")
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp .*$", f".temp {temp}", text)
        if count != 1:
            raise SimulationError(f"{path}: expected one .temp line, found {count}")
    return text


def supply(header_text):
    """The supply of a model header's text."""
    match = re.search(r"(?m)^\.param vdd=(\S+)", header_text)
    if not match:
        raise SimulationError("the header has no .param vdd line")
    return float(match[1])


# DECKS

def twotone_deck(header_text, netlist, code, pin=-20.0, tones=2, stop="25n", power=True, top=TOP, start=""):
    """The two-tone testbench with its defaults replaced, around the given cells.

    start is an .ic line from settled(), or empty for a run from the operating point.
    """
    lines = TWOTONE.read_text().split("\n")
    body = []
    for line in lines[1:]:
        if line.startswith(".include"):
            body += [f'.include "{netlist}"', f'.include "{top}"']
        elif line.startswith(".param code="):
            body.append(f".param code={int(code)} pin={pin:.6g}")
        elif line.startswith("vrf2p") or line.startswith("vrf2n"):
            body.append(line if tones == 2 else re.sub(r"sin\(0 \{-?emf\}", "sin(0 0", line))
        elif line.startswith(".tran"):
            body += [start, f".tran 2p {stop} 0 2p"] if start else [f".tran 2p {stop} 0 2p"]
        elif line.startswith("meas tran power_mw") and not power:
            continue
        else:
            body.append(line)
    if sum(line.startswith(".param code=") for line in body) != 1:
        raise SimulationError(f"{TWOTONE}: the defaults line .param code=... was not found")
    return f"* two-tone run, code {code}, {pin:g} dBm\n{header_text}\n" + "\n".join(body)


# NGSPICE RUNS AT ONCE
# make signoff names a folder of slot files in OSSICLE_SLOTS, one file a core. A run holds a lock
# on one of them while ngspice runs, so the bench processes of a configuration, with their own
# thread pools, never run more ngspice processes at once than there are files.
SLOT_POLL = 0.2  # s between attempts while every slot is taken


class Slots:
    def __init__(self, folder):
        self.files = sorted(Path(folder).glob("slot*"))
        if not self.files:
            raise SimulationError(f"OSSICLE_SLOTS={folder}: no slot files there")

    @contextlib.contextmanager
    def held(self):
        while True:
            for path in self.files:
                handle = open(path, "a")
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    handle.close()
                    continue
                try:
                    yield path
                finally:
                    fcntl.flock(handle, fcntl.LOCK_UN)
                    handle.close()
                return
            time.sleep(SLOT_POLL)


def slots(folder):
    return Slots(folder) if folder else None


_slots = slots(os.environ.get("OSSICLE_SLOTS"))


def run(deck, folder, name):
    """Run one deck in its own folder; a failed run raises, so no figure is printed from it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    with _slots.held() if _slots else contextlib.nullcontext():
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or FAILURE.search(log):
        found = FAILURE.search(log)
        raise SimulationError(f"ngspice failed in {folder / name}.sp: " + (found[0] if found else f"exit {done.returncode}"))
    return log


# START-UP STATE

# AC-coupled and RC-filtered gates, each with the net whose level it takes on average once settled
SETTLED_GATES = (
    ("xdut.xquad.qp", "xdut.vb_quad"), ("xdut.xquad.qn", "xdut.vb_quad"),
    ("xdut.xif.fp", "vdd"), ("xdut.xif.fn", "vdd"), ("xdut.xif.sg", "xdut.vb_n"),
    ("xdut.xgm.gp", "xdut.vb_main"), ("xdut.xgm.gn", "xdut.vb_main"),
    ("xdut.xgm.ap", "xdut.iaux"), ("xdut.xgm.an", "xdut.iaux"), ("xdut.xgm.bg", "xdut.vb_bleed"),
    ("xdut.xlo.lgp", "xdut.ib_lo"), ("xdut.xlo.lgn", "xdut.ib_lo"), ("xdut.xlo.tg", "xdut.vb_t"),
)
LO_SOURCE = "vlop"
SETTLE_WINDOW = (1, 4)  # LO periods over which each gate's mean offset is taken
SETTLE_STOP = 4.05  # LO periods to the end of each short run
SETTLE_TOLERANCE = 1e-3  # V of mean offset left on any gate
SETTLE_RUNS = 6  # short runs before the start is given up; one mismatch sample of the fully drawn mixer needed five
SLOPE_RANGE = (0.2, 5.0)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

_settled = {}
_settled_lock = threading.Lock()


def spice_number(word):
    """A number as SPICE writes it, with its scale factor."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.lower())
    if not match:
        raise SimulationError(f"{word!r} is not a number")
    return float(match[1]) * SCALES.get(match[2], 1.0)


def lo_period(deck, source=LO_SOURCE):
    """The repeat period of the LO source's pwl in a deck's text, in seconds.

    ngspice repeats a pwl from the time point named by r to its last point.
    """
    lines = [line for line in deck.replace("\n+", " ").split("\n") if line.lower().split()[:1] == [source]]
    if len(lines) != 1:
        raise SimulationError(f"the deck has {len(lines)} lines for the LO source {source}, not one")
    match = re.fullmatch(r"(?i)\S+\s+\S+\s+\S+\s+pwl\s*\(([^()]*)\)\s*r\s*=\s*(\S+)\s*", lines[0])
    if not match:
        raise SimulationError(f"the LO source {source} is no pwl(...) r=... source: {lines[0]}")
    words = match[1].replace(",", " ").split()
    if len(words) < 4 or len(words) % 2:
        raise SimulationError(f"the LO source {source} has no list of time and value pairs")
    times = [spice_number(word) for word in words[::2]]
    repeat = spice_number(match[2])
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SimulationError(f"the LO source {source} has time points out of order")
    if not any(math.isclose(repeat, time, rel_tol=1e-9, abs_tol=1e-18) for time in times[:-1]):
        raise SimulationError(f"the LO source {source} repeats from {match[2]}, which is none of its earlier time points")
    return times[-1] - repeat


def next_start(start, offset, previous=None):
    """The next initial level of one gate, from its mean offset over the short run.

    previous is the (start, offset) of the run before, which gives the secant slope;
    the first step assumes that the mean moves one to one with the initial level.
    """
    slope = 1.0
    if previous is not None and start != previous[0]:
        slope = (offset - previous[1]) / (start - previous[0])
        slope = min(max(slope, SLOPE_RANGE[0]), SLOPE_RANGE[1])
    return start - offset / slope


def ic_line(starts):
    return ".ic " + " ".join(f"v({node})={level:.6f}" for node, level in starts.items())


def settled(header_text, netlist, code, folder, top=TOP, gates=SETTLED_GATES):
    """An .ic line that starts every AC-coupled and filtered gate at its mean with the LO running.

    When the LO starts, the mean of each such gate moves (by up to 90 mV on the quad gates at
    ss_cold) and then returns to its bias net over 0.2 to 1 us, far longer than a run. Short LO-only
    runs, with RF at rest, find the start that leaves no mean offset; the result depends only on the
    condition and the code, so it is reused for every run of this process with the same ones.
    """
    key = (header_text, str(netlist), int(code), str(top), gates)
    with _settled_lock:
        if key in _settled:
            return _settled[key]
    folder = Path(folder)
    options = {"tones": 1, "power": False, "top": top}
    period = lo_period(twotone_deck(header_text, netlist, code, -200.0, **options))
    mean_from, mean_to = (count * period for count in SETTLE_WINDOW)
    base = twotone_deck(header_text, netlist, code, -200.0, stop=f"{SETTLE_STOP * period:.4g}", **options)

    # OPERATING POINT
    # The bias nets are held at their own levels too, because a weakly driven one (IAUX at code 0)
    # would otherwise follow its gates when they are set, and the offset could never be taken out.
    references = sorted({reference for _, reference in gates} - {"vdd"})
    log = run(with_control(base, ["op", *(f"print v({node})" for node in [*(node for node, _ in gates), *references])]),
              folder, "op")
    starts = {node: measured(log, f"v({node})") for node, _ in gates}
    held = {node: measured(log, f"v({node})") for node in references}

    # SHORT RUNS UNTIL EVERY MEAN SITS ON ITS BIAS
    history = {}
    for attempt in range(SETTLE_RUNS):
        lines = ["run"]
        for index, (node, reference) in enumerate(gates):
            lines += [f"let offset{index} = v({node}) - v({reference})",
                      f"meas tran mean{index} avg offset{index} from={mean_from:.7g} to={mean_to:.7g}"]
        deck = with_control(base.replace("\n.tran ", "\n" + ic_line({**starts, **held}) + "\n.tran ", 1), lines)
        log = run(deck, folder, f"settle{attempt}")
        offsets = {node: measured(log, f"mean{index}") for index, (node, _) in enumerate(gates)}
        if all(abs(offset) < SETTLE_TOLERANCE for offset in offsets.values()):
            line = ic_line({**starts, **held})
            with _settled_lock:
                _settled[key] = line
            return line
        updated = {node: next_start(starts[node], offsets[node], history.get(node)) for node in starts}
        history = {node: (starts[node], offsets[node]) for node in starts}
        starts = updated
    worst = max(offsets, key=lambda node: abs(offsets[node]))
    raise SimulationError(f"{worst} still {1000 * offsets[worst]:.1f} mV off its bias after {SETTLE_RUNS} short runs")


def running_deck(header_text, netlist, code, pin, folder, **options):
    """The two-tone deck started from the settled state of its condition and code."""
    gates = options.pop("gates", SETTLED_GATES)
    start = settled(header_text, netlist, code, Path(folder) / "settle", top=options.get("top", TOP), gates=gates)
    return twotone_deck(header_text, netlist, code, pin, start=start, **options)


def twotone_figures(header_text, netlist, code, pin, folder):
    """Run the settled two-tone deck in folder and measure it over the 20 ns window after 5 ns."""
    run(running_deck(header_text, netlist, code, pin, folder), folder, "twotone")
    wave = tones.read_waveform(Path(folder) / "wave.txt")
    return tones.twotone(wave["time"], wave["ifd"], wave["rfd"], pin, 5e-9, 20e-9)


ONE_TONE_CONTROL = [
    "save v(if_p) v(if_n) v(rf_p) v(rf_n) v(rfsp) v(rfsn)",
    "run",
    "let ifd = v(if_p)-v(if_n)",
    "let rfd = v(rf_p)-v(rf_n)",
    "let emfd = v(rfsp)-v(rfsn)",
    "linearize ifd rfd emfd",
    "set wr_singlescale",
    "set wr_vecnames",
    "wrdata wave.txt ifd rfd emfd",
]


def one_tone(header_text, netlist, code, pin, folder, start, window, name="tone"):
    """Run the settled deck with one RF tone in folder, up to the end of the window.

    Returns the phasors of tones.one_tone over [start, start + window).
    """
    stop = f"{(start + window) * 1e9:.6g}n"
    deck = running_deck(header_text, netlist, code, pin, folder, tones=1, stop=stop, power=False)
    run(with_control(deck, ONE_TONE_CONTROL), folder, name)
    return tones.one_tone(tones.read_waveform(Path(folder) / "wave.txt"), start, window)


def measured(log, name):
    match = re.search(rf"(?mi)^{re.escape(name)}\s*=\s*(\S+)", log)
    if not match:
        raise SimulationError(f"no value of {name} in the log")
    return float(match[1])


def with_control(deck, lines):
    """The deck with its control section replaced."""
    text, count = re.subn(r"(?ms)^\.control\n.*?^\.endc\n", ".control\n" + "\n".join(lines) + "\n.endc\n", deck)
    if count != 1:
        raise SimulationError("the deck has no single .control section")
    return text


def mos_devices(netlist, cell):
    """Kit MOS devices inside one subcircuit of a netlist (schematic or extracted).

    Returns (instance, model, (drain, gate, source, bulk)) with instance and net
    names in lower case. An extracted netlist holds one device per finger.
    """
    text = Path(netlist).read_text().replace("\n+", " ")
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?$(.*?)^\.ends", text)
    if not match:
        raise SimulationError(f"{netlist}: no .subckt {cell}")
    found = []
    for line in match[1].split("\n"):
        words = [word.lower() for word in line.split() if "=" not in word]
        if len(words) == 6 and words[0][0] == "x" and words[-1] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            found.append((words[0], words[-1], tuple(words[1:5])))
    if not found:
        raise SimulationError(f"{netlist}: no MOS device in {cell}")
    return found


# COMMAND BENCHES

def bench(main, name):
    """Run a command bench's main; a simulation or data error ends it with exit 1 and no figure."""
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
