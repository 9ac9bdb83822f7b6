import os
import re
import subprocess
import sys
from pathlib import Path

from ossicle import tones

ROOT = Path(__file__).resolve().parent.parent
TWOTONE = ROOT / "benches" / "twotone.sp"
TOP = ROOT / "spice" / "mixer.spice"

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

def twotone_deck(header_text, netlist, code, pin=-20.0, tones=2, stop="25n", power=True, top=TOP):
    """The two-tone testbench with its defaults replaced, around the given cells."""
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
            body.append(f".tran 2p {stop} 0 2p")
        elif line.startswith("meas tran power_mw") and not power:
            continue
        else:
            body.append(line)
    if sum(line.startswith(".param code=") for line in body) != 1:
        raise SimulationError(f"{TWOTONE}: the defaults line .param code=... was not found")
    return f"* two-tone run, code {code}, {pin:g} dBm\n{header_text}\n" + "\n".join(body)


def run(deck, folder, name):
    """Run one deck in its own folder; a failed run raises, so no figure is printed from it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or FAILURE.search(log):
        found = FAILURE.search(log)
        raise SimulationError(f"ngspice failed in {folder / name}.sp: " + (found[0] if found else f"exit {done.returncode}"))
    return log


def twotone_figures(header_text, netlist, code, pin, folder):
    """Run the two-tone deck in folder and measure it over the 20 ns window after 5 ns."""
    run(twotone_deck(header_text, netlist, code, pin), folder, "twotone")
    wave = tones.read_waveform(Path(folder) / "wave.txt")
    return tones.twotone(wave["time"], wave["ifd"], wave["rfd"], pin, 5e-9, 20e-9)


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
