import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ossicle import sim  # noqa: E402

# Gate nets of each cell's current sources, mirrors and tails. In mixer_bias every device that
# copies one of the cell's own diodes counts, so a new mirror there is found without an entry.
INSTANCES = {"mixer_bias": "xbias", "mixer_lo_buffer": "xlo", "mixer_if_buffer": "xif", "mixer_trim_dac": "xdac"}
SOURCE_GATES = {"mixer_lo_buffer": {"tg"}, "mixer_if_buffer": {"sg"}, "mixer_trim_dac": {"vb_dac"}}
# Branch currents printed beside the row, each the sum over the fingers that carry it, found by
# gate and drain net, because an extracted cell names its fingers x0, x1, ...
BRANCHES = {"bleed_reference_ua": ("mixer_bias", "vb_b", "vb_bleed", 1e6),
            "lo_tail_ma": ("mixer_lo_buffer", "tg", "tail", 1e3)}
FULL_SCALE = 15
IDLE_AMPS = 10e-9  # a DAC unit switched off carries less


def sources(netlist):
    """Every current source, mirror and tail as (label, ngspice path), dummies and diodes left out."""
    found = []
    for cell, instance in INSTANCES.items():
        devices = sim.mos_devices(netlist, cell)
        gates = SOURCE_GATES.get(cell) or {drain for _, _, (drain, gate, _, _) in devices if drain == gate}
        # An extracted finger may list its drain and source either way round, so a diode is told
        # by its gate on either, and a finger is named by its gate and output nets.
        for name, model, (drain, gate, source, _) in devices:
            if gate in gates and gate not in (drain, source) and drain != source:
                output = source if drain in ("vdd", "vss") else drain
                found.append((f"{instance}.{gate}.{output}.{name}", f"@n.xdut.{instance}.{name}.n{model}"))
    missing = [cell for cell, instance in INSTANCES.items() if not any(label.startswith(instance + ".") for label, _ in found)]
    if missing:
        raise sim.SimulationError(f"no current source found in {', '.join(missing)}")
    return found


def branches(netlist):
    """The finger paths of each printed branch current."""
    found = {}
    for name, (cell, gate_net, drain_net, _) in BRANCHES.items():
        instance = INSTANCES[cell]
        found[name] = [f"@n.xdut.{instance}.{device}.n{model}" for device, model, (drain, gate, source, _)
                       in sim.mos_devices(netlist, cell) if gate == gate_net and drain_net in (drain, source)]
        if not found[name]:
            raise sim.SimulationError(f"no finger of {cell} with gate {gate_net} on {drain_net}")
    return found


def margins(header_text, netlist, found, code, folder, currents=None):
    """Vds - Vdsat of each conducting source at rest, LO at its mean, and the branch currents."""
    currents = currents or {}
    deck = sim.twotone_deck(header_text, netlist, code, -200.0, tones=1, stop="9n", power=False)
    lines = ["op", *(f"print {path}[vsat] {path}[ids]" for _, path in found),
             *(f"print {path}[ids]" for paths in currents.values() for path in paths)]
    log = sim.run(sim.with_control(deck, lines), folder, "op")
    result = {label: sim.measured(log, f"{path}[vsat]") for label, path in found
              if abs(sim.measured(log, f"{path}[ids]")) > IDLE_AMPS}
    # A finger drawn with its drain and source swapped reads a negative current.
    sums = {name: sum(abs(sim.measured(log, f"{path}[ids]")) for path in paths) * BRANCHES[name][3]
            for name, paths in currents.items()}
    return result, sums


def main():
    paths = sim.environment()
    header_text = sim.header(paths["SIGNOFF_HEADER"])
    netlist = paths["SIGNOFF_NETLIST"]
    found = sources(netlist)

    # PART'S CODE, AND EVERY DAC UNIT ON
    at_code, currents = margins(header_text, netlist, found, sim.PART_CODE, paths["SIGNOFF_DIR"] / "part",
                                branches(netlist))
    dac = [item for item in found if item[0].startswith("xdac.")]
    at_full, _ = margins(header_text, netlist, dac, FULL_SCALE, paths["SIGNOFF_DIR"] / "full")
    result = {**at_code, **{f"{label}_code{FULL_SCALE}": value for label, value in at_full.items()}}

    worst = min(result, key=result.get)
    print(f"code = {sim.PART_CODE}")
    print(f"bias_saturation_mv = {1000 * result[worst]:.2f}")
    print(f"bias_worst_device_{worst.replace('.', '_')} = {1000 * result[worst]:.2f}")
    print(f"bias_sources = {len(result)}")
    for name, value in currents.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    sim.bench(main, "bias")
