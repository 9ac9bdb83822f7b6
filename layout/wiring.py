import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from netcap import net_capacitance  # noqa: E402

# Top-level wiring on each net, over what the leaves carry on it themselves, in fF
ADDED = {"LOB_P": 25.0, "LOB_N": 25.0, "IFL_P": 30.0, "IFL_N": 30.0}
# Whole nets of the macro, in fF
WHOLE = {"GM_P": 40.0, "GM_N": 40.0}
# Nets that must match each other, in fF
PAIRED = {("RF_P", "RF_N"): 2.0}
# The leaves that carry each net, with the net's name inside the leaf
LEAVES = {
    "LOB_P": ("mixer_lo_buffer", "mixer_quad"), "LOB_N": ("mixer_lo_buffer", "mixer_quad"),
    "IFL_P": ("mixer_quad", "mixer_load", "mixer_if_buffer"), "IFL_N": ("mixer_quad", "mixer_load", "mixer_if_buffer"),
}


def budgets(folder):
    """Figures and misses of the macro's wiring budgets, from the extracted netlists in folder."""
    folder = Path(folder)
    nets = [*ADDED, *WHOLE, *(net for pair in PAIRED for net in pair)]
    macro = net_capacitance(folder / "mixer.spice", nets)
    leaves = {}
    for cell in sorted({cell for cells in LEAVES.values() for cell in cells}):
        carried = [net for net, cells in LEAVES.items() if cell in cells]
        leaves[cell] = net_capacitance(folder / f"{cell}.spice", carried)
    figures = {}
    misses = []
    for net, limit in ADDED.items():
        added = (macro[net] - sum(leaves[cell][net] for cell in LEAVES[net])) * 1e15
        figures[f"macro.{net}_added_ff"] = added
        if added > limit:
            misses.append(f"{net} carries {added:.2f} fF of top-level wiring, over {limit:g} fF")
    for net, limit in WHOLE.items():
        figures[f"macro.{net}_ff"] = macro[net] * 1e15
        if macro[net] * 1e15 > limit:
            misses.append(f"{net} carries {macro[net] * 1e15:.2f} fF, over {limit:g} fF")
    for (first, second), limit in PAIRED.items():
        difference = abs(macro[first] - macro[second]) * 1e15
        figures[f"macro.{first}_ff"] = macro[first] * 1e15
        figures[f"macro.{second}_ff"] = macro[second] * 1e15
        if difference > limit:
            misses.append(f"{first} and {second} differ by {difference:.2f} fF, over {limit:g} fF")
    return figures, misses


def main(arguments):
    if len(arguments) != 1:
        print("usage: wiring.py EXTRACTED_FOLDER", file=sys.stderr)
        return 2
    try:
        figures, misses = budgets(arguments[0])
    except (OSError, ValueError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    for miss in misses:
        print(f"wiring: {miss}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
