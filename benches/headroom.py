import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ossicle import characterize, sim  # noqa: E402

CELLS = {"mixer_gm": "xgm", "mixer_quad": "xquad"}
MAIN_GATES = {"gp", "gn"}
SWITCH_GATES = {"qp", "qn"}
BLEED_GATE = "bg"
CODE = sim.PART_CODE
SMALL_PIN = -20.0
LARGE_PIN = -10.0
SHARE_LOW = 0.1
SHARE_ON = 0.5
START = 5e-9
IDLE = 10e-9  # LO alone: 11 LO periods after settling
TWOTONE = 20e-9  # one whole envelope period of the two tones
ONE_TONE = 4e-9
OFF_MASK = 10.0  # V added to a switch's margin while it carries half its pair's current or less
# The troughs under signal feed no row, so CI leaves them out for time; make dynamic sets
# OSSICLE_TROUGHS=1 and runs them where the datasheet and the pending list read them.
TROUGH_CORNERS = ("ss_cold", "ff_hot_low")


def devices(netlist, cells=CELLS):
    """Working MOS devices of these cells, as (label, ngspice path, nets).

    Dummies, with drain and source on one net, are left out. The schematic and the
    extracted netlist name their nets alike, so the groups go by gate net.
    """
    found = []
    for cell, instance in cells.items():
        for name, model, nets in sim.mos_devices(netlist, cell):
            if nets[0] != nets[2]:
                found.append((f"{instance}.{name}", f"@n.xdut.{instance}.{name}.n{model}", nets))
    return found


def switch_pairs(groups):
    """Each switch finger with the fingers of its own side and of the other side of its pair.

    groups is characterize.switch_fingers of the netlist.
    """
    sides = {}
    for pair in characterize.PAIRS:
        to_p, to_n = groups[(pair, "ifl_p")], groups[(pair, "ifl_n")]
        for path in to_p:
            sides[path] = (to_p, to_n)
        for path in to_n:
            sides[path] = (to_n, to_p)
    return sides


def margin_lines(gm_devices, switches, sides, start, stop):
    """Control lines for the least Vds - Vdsat of every Gm device, and of each switch while it carries
    more than half of its pair's current."""
    paths = [path for _, path, _ in gm_devices + switches]
    lines = ["save " + " ".join(f"{path}[vsat]" for path in paths) + " "
             + " ".join(f"{path}[ids]" for _, path, _ in switches), "run"]
    for index, (_, path, _) in enumerate(gm_devices):
        lines.append(f"meas tran gmlow{index} min {path}[vsat] from={start:g} to={stop:g}")
    for index, (_, path, _) in enumerate(switches):
        own, other = sides[path]
        own_sum = " + ".join(f"abs({finger}[ids])" for finger in own)
        other_sum = " + ".join(f"abs({finger}[ids])" for finger in other)
        lines += [f"let share{index} = ({own_sum})/({own_sum} + {other_sum})",
                  f"let masked{index} = {path}[vsat] + {OFF_MASK}*(share{index} le {SHARE_ON})",
                  f"meas tran swlow{index} min masked{index} from={start:g} to={stop:g}"]
    return lines


def window_lines(groups, start, stop):
    """Share of the time in which both switches of the GM_P pair carry more than 10 % of its current."""
    side_p = " + ".join(f"abs({path}[ids])" for path in groups[("gm_p", "ifl_p")])
    side_n = " + ".join(f"abs({path}[ids])" for path in groups[("gm_p", "ifl_n")])
    return [f"let share_gm_p = ({side_p})/({side_p} + {side_n})",
            f"let both = (share_gm_p gt {SHARE_LOW}) and (share_gm_p lt {1 - SHARE_LOW})",
            f"meas tran window_share avg both from={start:g} to={stop:g}"]


def current(log, fingers):
    """Sum of |ids| of these fingers in an operating-point log."""
    return sum(abs(sim.measured(log, f"{path}[ids]")) for path in fingers)


def worst(log, labels, prefix):
    lows = {label: sim.measured(log, f"{prefix}{index}") for index, label in enumerate(labels)}
    label = min(lows, key=lows.get)
    if lows[label] >= OFF_MASK / 2:
        raise sim.SimulationError("no switch carried more than half of its pair's current in the window")
    return label, lows[label]


def dynamic_margin(header_text, netlist, found, groups, pin, tones, window, folder):
    """Least margin of the Gm devices and of the conducting switches over one settled window."""
    gm_devices = [item for item in found if item[0].startswith("xgm.")]
    switches = [item for item in found if item[2][1] in SWITCH_GATES]
    stop = START + window
    deck = sim.running_deck(header_text, netlist, CODE, pin, folder, tones=tones, stop=f"{stop * 1e9:g}n", power=False)
    lines = margin_lines(gm_devices, switches, switch_pairs(groups), START, stop)
    lines += ["let ifl = v(xdut.ifl_p)-v(xdut.ifl_n)",
              f"meas tran ifl_peak max ifl from={START:g} to={stop:g}",
              f"meas tran ifl_trough min ifl from={START:g} to={stop:g}",
              "let gate_offset = v(xdut.xquad.qp) - v(xdut.vb_quad)",
              *window_lines(groups, START, stop),
              f"meas tran gate_offset_mean avg gate_offset from={START:g} to={stop:g}"]
    lines[0] += " v(xdut.ifl_p) v(xdut.ifl_n) v(xdut.xquad.qp) v(xdut.vb_quad)"
    log = sim.run(sim.with_control(deck, lines), folder, "tran")
    gm = worst(log, [label for label, _, _ in gm_devices], "gmlow")
    quad = worst(log, [label for label, _, _ in switches], "swlow")
    swing = (sim.measured(log, "ifl_peak") - sim.measured(log, "ifl_trough")) / 4
    return gm, quad, swing, sim.measured(log, "gate_offset_mean"), sim.measured(log, "window_share")


def main():
    paths = sim.environment()
    corner = sim.corner()
    header_text = sim.header(paths["SIGNOFF_HEADER"])
    netlist = paths["SIGNOFF_NETLIST"]
    found = devices(netlist)
    groups = characterize.switch_fingers(netlist)
    main_devices = [item for item in found if item[2][1] in MAIN_GATES]
    switches = [item for item in found if item[2][1] in SWITCH_GATES]
    main_p = [path for _, path, nets in main_devices if "gm_p" in (nets[0], nets[2])]
    bleed = [path for label, path, nets in found if label.startswith("xgm.") and nets[1] == BLEED_GATE
             and path.endswith("_pmos") and "gm_p" in (nets[0], nets[2])]
    if not main_devices or not switches or not main_p or not bleed:
        raise sim.SimulationError("no main device, bleed device or switch found by its gate net")

    # AT REST, LO AT ITS MEAN
    deck = sim.twotone_deck(header_text, netlist, CODE, -200.0, tones=1, stop="9n", power=False)
    carrying = [*main_p, *bleed, *(path for fingers in groups.values() for path in fingers)]
    lines = ["op", *(f"print {path}[vsat]" for _, path, _ in found), *(f"print {path}[ids]" for path in carrying)]
    log = sim.run(sim.with_control(deck, lines), paths["SIGNOFF_DIR"] / "rest", "op")
    margins = {label: sim.measured(log, f"{path}[vsat]") for label, path, _ in found}
    print(f"main_current_ma = {1000 * current(log, main_p):.3f}")
    print(f"bleed_current_ma = {1000 * current(log, bleed):.3f}")
    for pair in characterize.PAIRS:
        for side in ("ifl_p", "ifl_n"):
            print(f"pair_{pair}_{side}_ma = {1000 * current(log, groups[(pair, side)]):.3f}")
    print(f"sat_main_mv = {1000 * min(margins[label] for label, _, _ in main_devices):.2f}")
    print(f"sat_quad_mv = {1000 * min(margins[label] for label, _, _ in switches):.2f}")

    # LO RUNNING, RF AT REST
    (gm_label, gm_low), (quad_label, quad_low), _, offset, window = dynamic_margin(
        header_text, netlist, found, groups, -200.0, 1, IDLE, paths["SIGNOFF_DIR"] / "idle")
    label, low = (gm_label, gm_low) if gm_low <= quad_low else (quad_label, quad_low)
    print(f"sat_margin_mv = {1000 * low:.2f}")
    print(f"sat_worst_device_{label.replace('.', '_')} = {1000 * low:.2f}")
    print(f"sat_gm_running_mv = {1000 * gm_low:.2f}")
    print(f"sat_quad_running_mv = {1000 * quad_low:.2f}")
    print(f"quad_gate_offset_mv = {1000 * offset:.2f}")
    print(f"commutation_pct = {100 * window:.2f}")

    # TROUGHS UNDER SIGNAL
    if corner not in TROUGH_CORNERS or os.environ.get("OSSICLE_TROUGHS") != "1":
        return
    for name, pin, tones, window in (("twotone", SMALL_PIN, 2, TWOTONE), ("large", LARGE_PIN, 1, ONE_TONE)):
        (gm_label, gm_low), (_, quad_low), swing, _, _ = dynamic_margin(
            header_text, netlist, found, groups, pin, tones, window, paths["SIGNOFF_DIR"] / name)
        print(f"{name}_gm_margin_mv = {1000 * gm_low:.2f}")
        print(f"{name}_worst_device_{gm_label.replace('.', '_')} = {1000 * gm_low:.2f}")
        print(f"{name}_quad_margin_mv = {1000 * quad_low:.2f}")
        print(f"{name}_if_swing_per_side_v = {swing:.4f}")


if __name__ == "__main__":
    sim.bench(main, "headroom")
