import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ossicle import sim  # noqa: E402

INSTANCES = {"mixer_bias": "xbias", "mixer_trim_dac": "xdac", "mixer_gm": "xgm", "mixer_quad": "xquad",
             "mixer_lo_buffer": "xlo", "mixer_if_buffer": "xif"}
CODE = sim.PART_CODE
PIN = -20.0


def devices(netlist):
    """Every lv MOS of the mixer as (label, ngspice device path)."""
    found = []
    for cell, instance in INSTANCES.items():
        for name, model, _ in sim.mos_devices(netlist, cell):
            found.append((f"{instance}.{name}", f"n.xdut.{instance}.{name}.n{model}"))
    return found


def main():
    paths = sim.environment()
    header_text = sim.header(paths["SIGNOFF_HEADER"])
    found = devices(paths["SIGNOFF_NETLIST"])

    # TWO-TONE TRANSIENT WITH EVERY TERMINAL VOLTAGE SAVED
    # Vgd = Vgs - Vds and Vgb = Vgs + Vsb; magnitudes, so PMOS signs need no care.
    deck = sim.running_deck(header_text, paths["SIGNOFF_NETLIST"], CODE, PIN, paths["SIGNOFF_DIR"] / "stress", power=False)
    lines = ["save " + " ".join(f"@{path}[{quantity}]" for _, path in found for quantity in ("vgs", "vds", "vsb")), "run"]
    for index, (_, path) in enumerate(found):
        lines += [f"let gs{index} = abs(@{path}[vgs])",
                  f"let gd{index} = abs(@{path}[vgs] - @{path}[vds])",
                  f"let gb{index} = abs(@{path}[vgs] + @{path}[vsb])",
                  f"meas tran pgs{index} max gs{index} from=0 to=25n",
                  f"meas tran pgd{index} max gd{index} from=0 to=25n",
                  f"meas tran pgb{index} max gb{index} from=0 to=25n"]
    log = sim.run(sim.with_control(deck, lines), paths["SIGNOFF_DIR"] / "stress", "tran")

    # WORST TERMINAL PAIR
    peaks = {}
    for index, (label, _) in enumerate(found):
        for pair in ("gs", "gd", "gb"):
            peaks[f"{label}.v{pair}"] = sim.measured(log, f"p{pair}{index}")
    worst = max(peaks, key=peaks.get)
    print(f"terminal_peak_v = {peaks[worst]:.4f}")
    print(f"terminal_worst_{worst.replace('.', '_')} = {peaks[worst]:.4f}")
    print(f"terminal_devices = {len(found)}")


if __name__ == "__main__":
    sim.bench(main, "stress")
