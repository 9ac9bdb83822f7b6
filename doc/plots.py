import argparse
import math
import re
import sys
import time
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "mixer.limits.toml"

CODES = range(16)
POWERS = range(-35, 0, 5)  # dBm per tone, as benches/pinsweep.py runs them
# At -35 dBm the IM3 tone is about 75 dB below the fundamental and reads high against the
# slope-3 line, so that point is left out of the fit.
FIT_DBM = (-30, -20)
CORNERS = ("tt", "ss_cold", "ff_hot")
CROSSINGS = ("ss_hot", "ff_hot_low", "ff_cold")
SWEEP_CORNERS = ("tt", "ss_cold")  # as make pinsweep runs them

WIDTH, HEIGHT, DPI = 8.0, 5.0, 100  # 800 by 500 pixels
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")


class PlotError(RuntimeError):
    pass


# RUN LOGS

class Log:
    def __init__(self, path, command):
        self.path = Path(path)
        self.command = command
        if not self.path.is_file():
            raise PlotError(f"{self.path}: no such log (made by {command})")
        self.entries = {}
        for line in self.path.read_text(errors="replace").splitlines():
            match = LINE.match(line)
            if not match:
                continue
            if match[1] in self.entries:
                raise PlotError(f"{self.path}: {match[1]} is printed twice")
            self.entries[match[1]] = match[2]
        self.date = time.strftime("%Y-%m-%d", time.localtime(self.path.stat().st_mtime))
        self.netlist = netlist_kind(self.path.parent / "cells.spice")

    def value(self, name):
        if name not in self.entries:
            raise PlotError(f"{self.path}: no value of {name}")
        text = self.entries[name]
        try:
            number = float(text)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise PlotError(f"{self.path}: {name} = {text!r} is not a number")
        return number

    def code(self, name):
        number = self.value(name)
        if number != int(number) or int(number) not in CODES:
            raise PlotError(f"{self.path}: {name} = {self.entries[name]!r} is not a trim code")
        return int(number)


def netlist_kind(cells):
    """Every leaf extracted, some of them or none, from the cells that signoff wrote beside the log."""
    if not cells.is_file():
        raise PlotError(f"{cells}: missing, so the run's netlist is not known")
    text = cells.read_text(errors="replace")
    listed = re.findall(r"(?m)^\* (mixer_\w+)(, extracted by .*)?$", text)
    extracted = [cell for cell, how in listed if how]
    if not extracted:
        return "schematic"
    return "every leaf extracted" if len(extracted) == len(listed) else "extracted core"


def run_log(build, config, bench, corner, name):
    return Log(Path(build) / "signoff" / config / "spec" / bench / corner / name, f"signoff run signoff/{config}.toml")


def provenance(logs):
    """One caption phrase for logs of one command: the command, the netlist and the dates."""
    kinds = sorted({log.netlist for log in logs})
    if len(kinds) != 1:
        raise PlotError("logs of one curve mix netlists of different kinds: "
                        + ", ".join(f"{log.path} ({log.netlist})" for log in logs))
    dates = sorted({log.date for log in logs})
    when = dates[0] if len(dates) == 1 else f"{dates[0]} to {dates[-1]}"
    return f"{logs[0].command}, {kinds[0]}, {when}"


def gain_limit():
    rows = [row for row in tomllib.loads(LIMITS.read_text()).get("spec", []) if row.get("name") == "function"]
    if len(rows) != 1 or not isinstance(rows[0].get("min"), (int, float)):
        raise PlotError(f"{LIMITS}: no single row function with a min")
    return float(rows[0]["min"])


# DATA

def code_data(build):
    sweep = run_log(build, "mixer", "codesweep", "tt", "command.log")
    model = run_log(build, "mixer", "model", "tt", "command.log")
    alone = run_log(build, "mixer", "gm_alone", "tt", "command.log")
    best = alone.code("best_code")
    return {
        "mixer": [sweep.value(f"iip3_code{code}_dbm") for code in CODES],
        "mixer_model": [model.value(f"model_iip3_code{code}_dbm") for code in CODES],
        "gm_model": [model.value(f"gm_iip3_code{code}_dbm") for code in CODES],
        "gm_transistors": [(0, alone.value("transistor_iip3_code0_dbm")), (best, alone.value("transistor_iip3_best_dbm"))],
        "sources": {"codesweep": sweep, "model": model, "gm_alone": alone},
    }


def corner_data(build):
    groups = []
    for config, corners in (("mixer", CORNERS), ("crossings", CROSSINGS)):
        logs = [run_log(build, config, "twotone", corner, "command.log") for corner in corners]
        groups.append({
            "corners": corners,
            "gain": [log.value("gain_db") for log in logs],
            "iip3": [log.value("iip3_dbm") for log in logs],
            "codes": [log.code("code") for log in logs],
            "logs": logs,
        })
    codes = {code for group in groups for code in group["codes"]}
    if len(codes) != 1:
        raise PlotError(f"the corner runs are at codes {sorted(codes)}, not at one code")
    return {"groups": groups, "limit": gain_limit(), "code": codes.pop()}


def sweep_data(build, corner):
    log = Log(Path(build) / "signoff" / "mixer.sim.pinsweep" / "spec" / "pinsweep" / corner / "command.log", "make pinsweep")
    names = {pin: f"pin_m{-pin}" if pin < 0 else f"pin_{pin}" for pin in POWERS}
    return {
        "corner": corner,
        "code": log.code("code"),
        "pin": list(POWERS),
        "fundamental": [log.value(f"{names[pin]}_fundamental_dbv") for pin in POWERS],
        "im3": [log.value(f"{names[pin]}_im3_dbv") for pin in POWERS],
        "iip3": [log.value(f"{names[pin]}_iip3_dbm") for pin in POWERS],
        "log": log,
    }


# FIGURES

def figure(panels=1):
    plot, axes = plt.subplots(1, panels, figsize=(WIDTH, HEIGHT), dpi=DPI, squeeze=False)
    return plot, axes[0]


def finish(plot, caption, path):
    plot.tight_layout(rect=(0, 0.05, 1, 1))
    plot.text(0.01, 0.012, caption, fontsize=7, color="0.35", va="bottom")
    plot.savefig(path, dpi=DPI)
    plt.close(plot)


def plot_codes(data, path):
    plot, (mixer, gm) = figure(2)

    mixer.plot(CODES, data["mixer"], "o-", color="C0", markersize=4, label="transistors")
    mixer.plot(CODES, data["mixer_model"], "s--", color="C1", markersize=4, label="model")
    mixer.set_title("Whole mixer", fontsize=10)
    mixer.set_ylabel("IIP3 (dBm)")

    gm.plot(CODES, data["gm_model"], "s--", color="C1", markersize=4, label="model")
    codes, levels = zip(*data["gm_transistors"])
    gm.plot(codes, levels, "o", color="C0", markersize=7, label="transistors, drains held")
    gm.set_title("Transconductor alone", fontsize=10)

    for axis in (mixer, gm):
        axis.set_xlabel("Trim code")
        axis.set_xticks(range(0, 16, 3))
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    plot.suptitle("IIP3 against trim code at tt, -20 dBm per tone", fontsize=11)
    finish(plot, provenance(list(data["sources"].values())), path)


def plot_corners(data, path):
    plot, (gain, iip3) = figure(2)
    groups = data["groups"]
    names = [corner for group in groups for corner in group["corners"]]
    styles = (("o", "C0"), ("D", "C3"))

    start = 0
    for group, (marker, color), kind in zip(groups, styles, ("sign-off corners", "crossings")):
        where = range(start, start + len(group["corners"]))
        label = f"{kind}, {group['logs'][0].netlist}"
        gain.plot(where, group["gain"], marker, color=color, markersize=7, label=label)
        iip3.plot(where, group["iip3"], marker, color=color, markersize=7, label=label)
        start += len(group["corners"])

    gain.axhline(data["limit"], color="0.3", linestyle="--", linewidth=1)
    gain.text(len(names) - 0.5, data["limit"], f"limit {data['limit']:g} dB", fontsize=8, ha="right", va="bottom")
    gain.set_ylabel("Conversion gain (dB)")
    gain.set_ylim(min(data["limit"], *(min(group["gain"]) for group in groups)) - 0.5,
                  max(max(group["gain"]) for group in groups) + 0.5)
    iip3.set_ylabel("IIP3 (dBm)")
    for axis in (gain, iip3):
        axis.set_xticks(range(len(names)))
        axis.set_xticklabels(names, rotation=30, fontsize=8)
        axis.set_xlim(-0.5, len(names) - 0.5)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    plot.suptitle(f"Gain and IIP3 at code {data['code']} over the corners and crossings, -20 dBm per tone", fontsize=11)
    caption = "\n".join(f"{provenance(group['logs'])} ({', '.join(group['corners'])})" for group in groups)
    finish(plot, caption, path)


def intercept(data):
    """Offsets of the slope-1 and slope-3 lines over the fit range, and where they cross."""
    fitted = [index for index, pin in enumerate(data["pin"]) if FIT_DBM[0] <= pin <= FIT_DBM[1]]
    if len(fitted) < 2:
        raise PlotError(f"fewer than two input powers from {FIT_DBM[0]} to {FIT_DBM[1]} dBm")
    first = sum(data["fundamental"][index] - data["pin"][index] for index in fitted) / len(fitted)
    third = sum(data["im3"][index] - 3 * data["pin"][index] for index in fitted) / len(fitted)
    iip3 = (first - third) / 2
    return first, third, iip3, iip3 + first


def plot_sweep(sweeps, path):
    data = sweeps[0]
    first, third, iip3, oip3 = intercept(data)
    plot, (levels, intercepts) = figure(2)

    # OUTPUT LEVELS AT THE FIRST CORNER
    levels.plot(data["pin"], data["fundamental"], "o", color="C0", label="fundamental, 250 MHz")
    levels.plot(data["pin"], data["im3"], "s", color="C3", label="worse IM3")
    span = [min(data["pin"]) - 5, iip3 + 5]
    levels.plot(span, [pin + first for pin in span], "-", color="C0", linewidth=1, label="slope 1")
    levels.plot(span, [3 * pin + third for pin in span], "-", color="C3", linewidth=1, label="slope 3")
    levels.plot([iip3], [oip3], "kx", markersize=9)
    levels.annotate(f"IIP3 {iip3:.1f} dBm", (iip3, oip3), textcoords="offset points", xytext=(-8, 8),
                    ha="right", fontsize=9)
    levels.set_xlim(*span)
    levels.set_ylim(min(data["im3"]) - 10, oip3 + 10)
    levels.set_xlabel("Input power per tone (dBm)")
    levels.set_ylabel("IF output, peak (dBV)")
    levels.grid(alpha=0.3)
    levels.legend(fontsize=8, loc="lower right")
    levels.set_title(f"Output levels, {data['corner']}, fitted {FIT_DBM[0]} to {FIT_DBM[1]} dBm", fontsize=9)

    # IIP3 AGAINST LEVEL AT EVERY CORNER
    for index, sweep in enumerate(sweeps):
        intercepts.plot(sweep["pin"], sweep["iip3"], "o-", color=f"C{index}", label=sweep["corner"])
    intercepts.set_xlabel("Input power per tone (dBm)")
    intercepts.set_ylabel("IIP3 from that level (dBm)")
    intercepts.grid(alpha=0.3)
    intercepts.legend(fontsize=8)
    codes = sorted({sweep["code"] for sweep in sweeps})
    intercepts.set_title(f"IIP3 against level, code {', '.join(str(code) for code in codes)}", fontsize=9)
    finish(plot, provenance([sweep["log"] for sweep in sweeps]), path)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py", description="Datasheet plots from the run logs in a build folder.")
    parser.add_argument("build", type=Path)
    parser.add_argument("out", type=Path)
    arguments = parser.parse_args(argv)

    try:
        # Every log is read before any plot is drawn, so a bad log leaves no partial set.
        codes = code_data(arguments.build)
        corners = corner_data(arguments.build)
        sweeps = [sweep_data(arguments.build, corner) for corner in SWEEP_CORNERS]

        arguments.out.mkdir(parents=True, exist_ok=True)
        plot_codes(codes, arguments.out / "iip3_code.png")
        plot_corners(corners, arguments.out / "corners.png")
        plot_sweep(sweeps, arguments.out / "pin_sweep.png")
    except (PlotError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    for name in ("iip3_code.png", "corners.png", "pin_sweep.png"):
        print(f"wrote {arguments.out / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
