import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ossicle import sim  # noqa: E402

CELLS = {"mixer_gm": "xgm", "mixer_quad": "xquad"}
MAIN_GATES = {"gp", "gn"}
SWITCH_GATES = {"qp", "qn"}
LARGE_PIN = -10.0
SHARE_LOW = 0.1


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


def pair_fingers(found, source, drain):
    """Switch fingers between one Gm node and one IF node, in either orientation."""
    return [path for _, path, nets in found
            if nets[1] in SWITCH_GATES and {nets[0], nets[2]} == {source, drain}]


def main():
    paths = sim.environment()
    header_text = sim.header(paths["SIGNOFF_HEADER"])
    netlist = paths["SIGNOFF_NETLIST"]
    found = devices(netlist)
    main_devices = [item for item in found if item[2][1] in MAIN_GATES]
    switches = [item for item in found if item[2][1] in SWITCH_GATES]
    main_p = [path for _, path, nets in main_devices if "gm_p" in (nets[0], nets[2])]
    if not main_devices or not switches or not main_p:
        raise sim.SimulationError("no main device or switch found by its gate net")

    # AT REST, LO AT ITS MEAN
    deck = sim.twotone_deck(header_text, netlist, 8, -200.0, tones=1, stop="9n", power=False)
    lines = ["op", *(f"print {path}[vsat]" for _, path, _ in found), *(f"print {path}[ids]" for path in main_p)]
    log = sim.run(sim.with_control(deck, lines), paths["SIGNOFF_DIR"] / "rest", "op")
    margins = {label: sim.measured(log, f"{path}[vsat]") for label, path, _ in found}
    worst = min(margins, key=margins.get)
    main_current = sum(abs(sim.measured(log, f"{path}[ids]")) for path in main_p)
    print(f"main_current_ma = {1000 * main_current:.3f}")
    print(f"sat_margin_mv = {1000 * margins[worst]:.2f}")
    print(f"sat_worst_device_{worst.replace('.', '_')} = {1000 * margins[worst]:.2f}")
    print(f"sat_main_mv = {1000 * min(margins[label] for label, _, _ in main_devices):.2f}")
    print(f"sat_quad_mv = {1000 * min(margins[label] for label, _, _ in switches):.2f}")

    # COMMUTATION WINDOW, LO RUNNING, RF AT REST
    # Share of the LO period in which both switches of the GM_P pair carry more than 10 % of its current
    to_p = pair_fingers(found, "gm_p", "ifl_p")
    to_n = pair_fingers(found, "gm_p", "ifl_n")
    if not to_p or not to_n:
        raise sim.SimulationError("no switch pair found on GM_P")
    lines = ["save " + " ".join(f"{path}[ids]" for path in to_p + to_n), "run",
             "let side_p = " + " + ".join(f"abs({path}[ids])" for path in to_p),
             "let side_n = " + " + ".join(f"abs({path}[ids])" for path in to_n),
             "let share = side_p/(side_p + side_n)",
             f"let both = (share gt {SHARE_LOW}) and (share lt {1 - SHARE_LOW})",
             "meas tran window_share avg both from=4n to=8n"]
    log = sim.run(sim.with_control(deck, lines), paths["SIGNOFF_DIR"] / "window", "tran")
    print(f"commutation_pct = {100 * sim.measured(log, 'window_share'):.2f}")

    # LO RUNNING, ONE TONE AT -10 DBM
    # Only the transconductor is judged here, because a switch that is fully on is meant to be in triode.
    gm_devices = [item for item in found if item[0].startswith("xgm.")]
    deck = sim.twotone_deck(header_text, netlist, 8, LARGE_PIN, tones=1, stop="9n", power=False)
    lines = ["save " + " ".join(f"{path}[vsat]" for _, path, _ in gm_devices) + " v(xdut.ifl_p) v(xdut.ifl_n)", "run"]
    lines += [f"meas tran low{index} min {path}[vsat] from=5n to=9n" for index, (_, path, _) in enumerate(gm_devices)]
    lines += ["let ifl = v(xdut.ifl_p)-v(xdut.ifl_n)", "meas tran ifl_peak max ifl from=5n to=9n",
              "meas tran ifl_trough min ifl from=5n to=9n"]
    log = sim.run(sim.with_control(deck, lines), paths["SIGNOFF_DIR"] / "large", "tran")
    lows = {label: sim.measured(log, f"low{index}") for index, (label, _, _) in enumerate(gm_devices)}
    worst = min(lows, key=lows.get)
    print(f"dynamic_margin_mv = {1000 * lows[worst]:.2f}")
    print(f"dynamic_worst_device_{worst.replace('.', '_')} = {1000 * lows[worst]:.2f}")
    swing = (sim.measured(log, "ifl_peak") - sim.measured(log, "ifl_trough")) / 4
    print(f"if_swing_per_side_v = {swing:.4f}")


if __name__ == "__main__":
    sim.bench(main, "headroom")
