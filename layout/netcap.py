import re
import sys

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}


def farads(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnu]?)[fF]?", text)
    if not match:
        raise ValueError(f"unreadable capacitance {text!r}")
    return float(match[1]) * SCALE[match[2].lower()]


def net_capacitance(path, nets):
    """Total capacitance on each net of an extracted netlist, in farads."""
    with open(path) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError(f"{path}: no .subckt")
    # Magic writes a net named only in the top cell in lower case, so names are compared so.
    named = {net.lower(): net for net in nets}
    totals = dict.fromkeys(nets, 0.0)
    seen = set()
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise ValueError(f"{path}: short capacitor line: {line.strip()}")
        value = farads(words[3])
        for net in {word.lower() for word in words[1:3]} & set(named):
            totals[named[net]] += value
            seen.add(named[net])
    missing = set(nets) - seen
    if missing:
        raise ValueError(f"{path}: no capacitance on {', '.join(sorted(missing))}")
    return totals


def main(arguments):
    if len(arguments) < 2:
        print("usage: netcap.py NET[,NET ...] EXTRACTED [EXTRACTED ...]", file=sys.stderr)
        return 2
    nets = arguments[0].split(",")
    joined = dict.fromkeys(nets, 0.0)
    try:
        for path in arguments[1:]:
            totals = net_capacitance(path, nets)
            cell = re.sub(r"\.spice$", "", path.split("/")[-1])
            for net, value in totals.items():
                print(f"{cell}.{net}_ff = {value * 1e15:.2f}")
                joined[net] += value
    except (OSError, ValueError) as error:
        print(f"netcap: {error}", file=sys.stderr)
        return 1
    if len(arguments) > 2:
        # cells that abut on these nets, such as the Gm arrays and the quad
        for net, value in joined.items():
            print(f"joined.{net}_ff = {value * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
