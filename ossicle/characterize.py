from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ossicle import model, sim, tones

CODES = tuple(range(16))
SWEEP = (-0.12, 0.12, 0.002)  # V from rest on each gate, over twice the peak at -20 dBm per tone
TRANSFER_HZ = 2.5e9
START = 5e-9
WINDOW = 20e-9
FEED_AMPS = 200e-6  # test current at each Gm drain, a tenth of the rest current
FEED_HZ = (100e6, 150e6)  # GM_P and GM_N; no product of order below 4 lands on either
LOAD_AMPS = 10e-6  # differential test current at IFL_P and IFL_N
LOAD_HZ = 50e6  # the two-tone difference frequency

# The bias, DAC and transconductor as in the mixer, with the drains held by DC sources
GM_CELLS = """vdd VDD 0 {{vdd}}
iref VDD IREF 50u
vtrim0 TRIM0 0 0
vtrim1 TRIM1 0 0
vtrim2 TRIM2 0 0
vtrim3 TRIM3 0 0
xbias VDD 0 IREF VB_MAIN VB_QUAD VB_BLEED VB_N VB_DAC VB_T IB_LO mixer_bias
xdac VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 VB_DAC IAUX mixer_trim_dac
xterm RF_P RF_N 0 mixer_rf_term
xgm VDD 0 RF_P RF_N GM_P GM_N VB_MAIN IAUX VB_BLEED mixer_gm
vholdp GM_P 0 {level_p:.5f}
vholdn GM_N 0 {level_n:.5f}
"""

# The gates are forced about the rest levels that the transfer run finds with them free, so
# the sweep takes its bias from the circuit as drawn. Each pair moves differentially, so that
# its bias resistors' currents cancel where they meet and the rest point does not move.
SWEEP_DECK = """* transconductor DC sweeps, drains held at the quad-source level
{header}
.include "{netlist}"
.option reltol=1e-7 abstol=1e-15 vntol=1e-10
{cells}rsp RF_P 0 50
rsn RF_N 0 50
vmain XM 0 0
vaux XA 0 0
vrestgp RGP 0 0
vrestgn RGN 0 0
vrestap RAP 0 0
vrestan RAN 0 0
bgp xgm.gp 0 v=v(RGP)+v(XM)
bgn xgm.gn 0 v=v(RGN)-v(XM)
bap xgm.ap 0 v=v(RAP)+v(XA)
ban xgm.an 0 v=v(RAN)-v(XA)
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
{steps}
.endc
.end
"""

TRANSFER_DECK = """* transconductor EMF-to-gate transfer, drains held at the quad-source level
{header}
.include "{netlist}"
{cells}vrfp RFSP 0 dc 0 ac 1
vrfn RFSN 0 dc 0 ac 1 180
rsp RFSP RF_P 50
rsn RFSN RF_N 50
.control
{steps}
.endc
.end
"""

GM_ALONE_DECK = """* transconductor alone, two tones, drains held at the quad-source level
{header}
.include "{netlist}"
.param emf={emf:.9g}
{cells}vrf1p RF1P 0 sin(0 {{emf}} 2.50g)
vrf2p RFSP RF1P sin(0 {{emf}} 2.55g)
vrf1n RF1N 0 sin(0 {{-emf}} 2.50g)
vrf2n RFSN RF1N sin(0 {{-emf}} 2.55g)
rsp RFSP RF_P 50
rsn RFSN RF_N 50
.tran 2p 25n 0 2p
.control
{trims}
save v(rf_p) v(rf_n) vholdp#branch vholdn#branch
run
let held = vholdp#branch - vholdn#branch
let rfd = v(rf_p) - v(rf_n)
linearize held rfd
set wr_singlescale
set wr_vecnames
wrdata wave.txt held rfd
.endc
.end
"""

GATES = {("main", "p"): "gp", ("main", "n"): "gn", ("aux", "p"): "ap", ("aux", "n"): "an"}


# CONDITIONS

def trims(code, vdd):
    """alter lines that set the DAC's pins to code."""
    return [f"alter vtrim{bit} dc={vdd if (code >> bit) & 1 else 0}" for bit in range(4)]


def rest_levels(header_text, netlist, folder):
    """GM_P, GM_N and IFL_P of the whole mixer at rest, code 8, LO at its mean."""
    deck = sim.twotone_deck(header_text, netlist, 8, -200.0, tones=1, stop="9n", power=False)
    deck = sim.with_control(deck, ["op", "print v(xdut.gm_p) v(xdut.gm_n) v(xdut.ifl_p)"])
    log = sim.run(deck, folder, "op")
    return {name: sim.measured(log, f"v(xdut.{name})") for name in ("gm_p", "gm_n", "ifl_p")}


def _cells(levels):
    return GM_CELLS.format(level_p=levels["gm_p"], level_n=levels["gm_n"])


# TRANSCONDUCTOR FROM DC SWEEPS AND ONE AC POINT

def sweeps(header_text, netlist, levels, rests, folder, codes=CODES):
    """Main and auxiliary sweeps at each code about the gates' rest levels, as {code: {device: sweep}}."""
    vdd = sim.supply(header_text)
    low, high, step = SWEEP
    steps = []
    for code in codes:
        steps += trims(code, vdd)
        steps += [f"alter vrest{net} dc={rests[code][net]:.9f}" for net in GATES.values()]
        for device, source in (("main", "vmain"), ("aux", "vaux")):
            steps += [f"dc {source} {low} {high} {step}",
                      "let drain_p = -vholdp#branch",
                      "let drain_n = -vholdn#branch",
                      f"wrdata {device}{code}.txt drain_p drain_n"]
    deck = SWEEP_DECK.format(header=header_text, netlist=netlist, cells=_cells(levels),
                             steps="\n".join(steps))
    sim.run(deck, folder, "sweep")
    return {code: {device: model.read_sweep(Path(folder) / f"{device}{code}.txt") for device in model.DEVICES}
            for code in codes}


def transfers(header_text, netlist, levels, folder, codes=CODES):
    """Gate rest levels, and gate volts per volt of EMF on side p at 2.5 GHz.

    Returns ({code: {net: volts}}, {code: {(device, side): complex}}).
    """
    vdd = sim.supply(header_text)
    steps = []
    for code in codes:
        steps += trims(code, vdd)
        steps.append("op")
        for net in GATES.values():
            steps += [f"let rest_{net}_{code} = v(xgm.{net})", f"print rest_{net}_{code}"]
        steps.append(f"ac lin 1 {TRANSFER_HZ:g} {TRANSFER_HZ:g}")
        for key, net in GATES.items():
            name = f"{key[0]}_{key[1]}_{code}"
            steps += [f"let {name}_re = real(v(xgm.{net}))", f"let {name}_im = imag(v(xgm.{net}))",
                      f"print {name}_re {name}_im"]
    deck = TRANSFER_DECK.format(header=header_text, netlist=netlist, cells=_cells(levels),
                                steps="\n".join(steps))
    log = sim.run(deck, folder, "transfer")
    rests, result = {}, {}
    for code in codes:
        rests[code] = {net: sim.measured(log, f"rest_{net}_{code}") for net in GATES.values()}
        result[code] = {}
        for key in GATES:
            name = f"{key[0]}_{key[1]}_{code}"
            result[code][key] = complex(sim.measured(log, f"{name}_re"), sim.measured(log, f"{name}_im"))
    return rests, result


def transconductors(header_text, netlist, levels, folder, codes=CODES):
    """The model's transconductor at each code, from the sweeps and the AC transfer."""
    folder = Path(folder)
    rests, gates = transfers(header_text, netlist, levels, folder / "transfer", codes)
    swept = sweeps(header_text, netlist, levels, rests, folder / "sweep", codes)
    result = {}
    for code in codes:
        curves = {}
        for device in model.DEVICES:
            curves[(device, "p")], curves[(device, "n")] = model.halves(swept[code][device])
        result[code] = model.Transconductor(curves=curves, transfer=gates[code])
    return result


# TRANSISTOR RUNS

def gm_alone(header_text, netlist, levels, code, pin, folder):
    """Two-tone run of the transconductor alone, read as the holding sources' current."""
    deck = GM_ALONE_DECK.format(header=header_text, netlist=netlist, emf=model.emf_per_tone(pin),
                                cells=_cells(levels), trims="\n".join(trims(code, sim.supply(header_text))))
    sim.run(deck, folder, "gm")
    wave = tones.read_waveform(Path(folder) / "wave.txt")
    return tones.twotone(wave["time"], wave["held"], wave["rfd"], pin, START, WINDOW, lo=0.0)


def with_sources(deck, sources):
    """The deck with test source lines placed ahead of its .tran line."""
    if deck.count("\n.tran ") != 1:
        raise sim.SimulationError("the deck has no single .tran line")
    return deck.replace("\n.tran ", "\n" + "\n".join(sources) + "\n.tran ", 1)


def feedthrough(header_text, netlist, code, folder):
    """LO running, RF quiet: IF volts per ampere sunk at GM_P and at GM_N, and per ampere at the load.

    The load term is the differential IFL current at the difference frequency. Its
    test current is small, so the third-order product of the two Gm test currents
    that lands on it stays far below it.
    """
    deck = sim.running_deck(header_text, netlist, code, -200.0, folder, tones=1, power=False)
    sources = [f"iinjp xdut.gm_p 0 sin(0 {FEED_AMPS:g} {FEED_HZ[0]:g})",
               f"iinjn xdut.gm_n 0 sin(0 {FEED_AMPS:g} {FEED_HZ[1]:g})",
               f"iloadp xdut.ifl_p 0 sin(0 {LOAD_AMPS:g} {LOAD_HZ:g})",
               f"iloadn xdut.ifl_n 0 sin(0 {-LOAD_AMPS:g} {LOAD_HZ:g})"]
    sim.run(with_sources(deck, sources), folder, "feed")
    wave = tones.read_waveform(Path(folder) / "wave.txt")

    # A sine source's phasor is -j times its amplitude
    feed_p, feed_n = (tones.phasor(wave["time"], wave["ifd"], frequency, START, WINDOW) / (-1j * FEED_AMPS)
                      for frequency in FEED_HZ)
    load = tones.phasor(wave["time"], wave["ifd"], LOAD_HZ, START, WINDOW) / (-2j * LOAD_AMPS)
    return feed_p, feed_n, load


# THE MODEL AT ONE CONDITION

def mixer_model(header_text, netlist, folder, pin):
    """Transconductor at every code, and the back end from a code-0 two-tone run of the mixer.

    Returns (transconductors, responses, back end, the code-0 run's figures).
    """
    folder = Path(folder)
    levels = rest_levels(header_text, netlist, folder / "rest")
    with ThreadPoolExecutor(2) as pool:
        calibration = pool.submit(sim.twotone_figures, header_text, netlist, 0, pin, folder / "code0")
        gms = transconductors(header_text, netlist, levels, folder)
        measured = calibration.result()
    emf = model.emf_per_tone(pin)
    responses = {code: gm.response(emf) for code, gm in gms.items()}
    return gms, responses, model.BackEnd.calibrate(measured, responses[0]), measured


# QUAD COMMUTATION UNDER MISMATCH

PAIRS = ("gm_p", "gm_n")
TAIL_STEP = 400e-6  # A sunk at each Gm drain; 100 uA moved the curvatures by under 15 % (IIP2 model attempt 2)
SHORT_STOP = "9n"
SHORT_WINDOW = 4e-9  # nine LO periods


def switch_fingers(netlist):
    """Quad fingers as {(gm node, IF node): [ngspice paths]}, dummies left out."""
    groups = {}
    for name, kind, (drain, gate, source, _) in sim.mos_devices(netlist, "mixer_quad"):
        if drain == source or gate not in ("qp", "qn"):
            continue
        ends = {drain, source}
        pair = next((node for node in PAIRS if node in ends), None)
        side = next((node for node in ("ifl_p", "ifl_n") if node in ends), None)
        if pair is None or side is None:
            raise sim.SimulationError(f"switch {name} joins {drain} and {source}")
        groups.setdefault((pair, side), []).append(f"@n.xdut.xquad.{name}.n{kind}")
    if sorted(groups) != sorted((pair, side) for pair in PAIRS for side in ("ifl_p", "ifl_n")):
        raise sim.SimulationError(f"{netlist}: the quad has no four switch groups")
    return groups


def pair_offsets(header_text, netlist, folder, code=8):
    """Each pair's input offset at the LO crossing (LO at its mean), in volts.

    The offset is the differential gate voltage that would balance the pair's two
    switches: their current difference over the mean of their transconductances.
    The sign is that of the switch on IFL_P.
    """
    groups = switch_fingers(netlist)
    deck = sim.twotone_deck(header_text, netlist, code, -200.0, tones=1, stop=SHORT_STOP, power=False)
    lines = ["op"] + [f"print {path}[ids] {path}[gm]" for paths in groups.values() for path in paths]
    return read_pair_offsets(sim.run(sim.with_control(deck, lines), folder, "op"), groups)


def read_pair_offsets(log, groups):
    """Offsets from an operating-point log that prints every finger's ids and gm."""
    result = {}
    for pair in PAIRS:
        total = {}
        for side in ("ifl_p", "ifl_n"):
            for quantity in ("ids", "gm"):
                total[(side, quantity)] = sum(sim.measured(log, f"{path}[{quantity}]") for path in groups[(pair, side)])
        result[pair] = model.pair_offset(total[("ifl_p", "ids")], total[("ifl_n", "ids")],
                                         total[("ifl_p", "gm")], total[("ifl_n", "gm")])
    return result


def commutation(header_text, netlist, folder, code=8, step=TAIL_STEP):
    """Each pair's DC output against its tail current, with the LO running and RF quiet.

    Three short runs sink -step, 0 and +step of extra DC current at both Gm drains.
    Returns ({pair: model.Commutation}, LO slope at the quad gates' crossings in V/s).
    """
    folder = Path(folder)
    groups = switch_fingers(netlist)
    outputs = {pair: [] for pair in PAIRS}
    tails = {pair: [] for pair in PAIRS}
    slope = None
    for index, extra in enumerate((-step, 0.0, step)):
        deck = sim.running_deck(header_text, netlist, code, -200.0, folder, tones=1, stop=SHORT_STOP, power=False)
        deck = with_sources(deck, [f"itailp xdut.gm_p 0 dc {extra:.6g}", f"itailn xdut.gm_n 0 dc {extra:.6g}"])
        paths = [path for group in groups.values() for path in group]
        lines = ["save " + " ".join(f"{path}[ids]" for path in paths) + " v(xdut.xquad.qp) v(xdut.xquad.qn)", "run"]
        for (pair, side), group in groups.items():
            lines.append(f"let {pair}_{side} = " + " + ".join(f"{path}[ids]" for path in group))
        lines += ["let lo = v(xdut.xquad.qp) - v(xdut.xquad.qn)",
                  "linearize " + " ".join(f"{pair}_{side}" for pair, side in groups) + " lo",
                  "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
                  "wrdata wave.txt " + " ".join(f"{pair}_{side}" for pair, side in groups) + " lo"]
        run_folder = folder / f"tail{index}"
        sim.run(sim.with_control(deck, lines), run_folder, "tail")
        wave = tones.read_waveform(run_folder / "wave.txt")
        for pair in PAIRS:
            outputs[pair].append(tones.phasor(wave["time"], wave[f"{pair}_ifl_p"] - wave[f"{pair}_ifl_n"], 0,
                                              START, SHORT_WINDOW).real)
            tails[pair].append(tones.phasor(wave["time"], wave[f"{pair}_ifl_p"] + wave[f"{pair}_ifl_n"], 0,
                                            START, SHORT_WINDOW).real)
        if extra == 0.0:
            slope = model.crossing_slope(wave["time"], wave["lo"], START, SHORT_WINDOW)
    return {pair: model.Commutation(tails=tuple(tails[pair]), outputs=tuple(outputs[pair])) for pair in PAIRS}, slope
