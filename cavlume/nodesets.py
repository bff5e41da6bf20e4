"""Starting guesses for the benches' operating points, one set for each supply.

Run as `python3 -m cavlume.nodesets` (or `make nodesets`). It runs the op_guess bench at
slow_cold, typical and fast_hot with `signoff sim`, and writes bench/cav_nodeset.spice for
the benches whose fixture is XFIX and bench/cav_nodeset_open.spice for the loops bench. The
op_guess_range bench then starts from those guesses and gives bench/cav_nodeset_range.spice,
the starting point of the step_range bench; its slow_hot branch comes last, from the
op_guess_range_hot bench, which starts from the slow_cold branch.
The deck picks the set of the nearest supply with .if on {vdd}; slow_hot shares slow_cold's
supply and guesses, from which Newton still converges in a few seconds.
"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/cavlume.toml"
BENCH = "op_guess"
RANGE_BENCH = "op_guess_range"
RANGE_HOT_BENCH = "op_guess_range_hot"
HOT_CORNER = "slow_hot"
CORNERS = {"slow_cold": 3.0, "typical": 3.3, "fast_hot": 3.6}
FIXTURE_OUT = ROOT / "bench" / "cav_nodeset.spice"
OPEN_OUT = ROOT / "bench" / "cav_nodeset_open.spice"
RANGE_OUT = ROOT / "bench" / "cav_nodeset_range.spice"
LOOPS_DECK = ROOT / "bench" / "cav_loops.spice"
OPEN_NETLIST = ROOT / "bench" / "cav_top_open.spice"
TOP_PORTS = ["KL", "KD", "VREF", "IBIAS", "GS2", "GS1", "IOUT", "VDD", "VSS"]

# A deck with a temperature split sets guess_temp to its temperature; the split lies
# between slow_cold (0 C) and slow_hot (70 C), which share a supply.
GUESS_TEMP_SPLIT = 35

_IC = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def parse_ic(text, source="op_nodes.ic"):
    """Node voltages of an ngspice wrnodev file: name (lower case) to volts."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        match = _IC.match(line.strip())
        if not match:
            raise ValueError(f"{source}:{number}: not a node voltage: {line}")
        name, value = match.group(1).lower(), match.group(2)
        try:
            volts = float(value)
        except ValueError:
            raise ValueError(f"{source}:{number}: {value} is not a number") from None
        if name in values:
            raise ValueError(f"{source}:{number}: node {name} given twice")
        values[name] = volts
    if not values:
        raise ValueError(f"{source}: no node voltages")
    return values


def supply_branches(supplies):
    """The .if conditions that pick the nearest supply, lowest first; the last is .else."""
    supplies = sorted(supplies)
    if len(supplies) < 2:
        raise ValueError("guesses need at least two supplies")
    conditions = []
    for index, (lower, upper) in enumerate(zip(supplies, supplies[1:])):
        keyword = ".if" if index == 0 else ".elseif"
        conditions.append((lower, f"{keyword} (vdd < {(lower + upper) / 2:.3g})"))
    conditions.append((supplies[-1], ".else"))
    return conditions


def guesses(corner_values, rename, hot=None):
    """Nodeset lines for every node that rename maps, in one .if branch a supply.

    hot maps one supply to the values at its hot corner; that supply's branch is split on
    guess_temp, with corner_values below GUESS_TEMP_SPLIT and these above.

    The values are plain numbers, one node a line: ngspice skips a .nodeset on a missing
    node with a warning, but fails the deck where the value is an expression. A node of
    the drawn core keeps its name only while the extraction matches the schematic, so a
    planted layout fault must leave a warning here, not a failed deck.
    """
    hot = hot or {}
    if set(hot) - set(corner_values):
        raise ValueError(f"hot values for a supply with no branch: {sorted(set(hot) - set(corner_values))}")
    names = [set(values) for values in list(corner_values.values()) + list(hot.values())]
    if any(found != names[0] for found in names):
        differ = sorted(set.union(*names) - set.intersection(*names))
        raise ValueError(f"the corners have different nodes: {differ[:5]}")

    def block(values):
        return [f".nodeset v({target})={values[name]:.4f}"
                for name in sorted(names[0]) for target in rename(name)]

    lines = []
    for vdd, condition in supply_branches(corner_values):
        lines.append(condition)
        if vdd in hot:
            lines += [f".if (guess_temp < {GUESS_TEMP_SPLIT})", *block(corner_values[vdd]),
                      ".else", *block(hot[vdd]), ".endif"]
        else:
            lines += block(corner_values[vdd])
    lines.append(".endif")
    return lines


def fixture_names(name):
    """Nodes of the fixture XFIX: every node inside it."""
    return [name] if name.startswith("xfix.") and "#" not in name else []


def open_renamer(deck_text, netlist_text):
    """Maps fixture nodes onto the loops bench, from its XIP line and cav_top_open's ports."""
    ports = None
    for line in netlist_text.splitlines():
        if line.lower().startswith(".subckt cav_top_open"):
            ports = line.split()[2:]
    if ports is None:
        raise ValueError("no .subckt cav_top_open in the open netlist")
    joined = re.sub(r"\n\+", " ", deck_text)
    instance = [line.split() for line in joined.splitlines() if line.upper().startswith("XIP ")]
    if len(instance) != 1 or instance[0][-1].lower() != "cav_top_open":
        raise ValueError("the loops bench has no single XIP instance of cav_top_open")
    pins = instance[0][1:-1]
    if len(pins) != len(ports):
        raise ValueError(f"XIP has {len(pins)} pins for {len(ports)} ports")
    by_port = {}
    for port, pin in zip(ports, pins):
        base = port[:-4] if port.endswith("_DRV") else port
        by_port.setdefault(base.lower(), []).append(pin.lower())

    def rename(name):
        if not fixture_names(name):
            return []
        inner = name[len("xfix."):]
        if inner.startswith("xtop."):
            net = inner[len("xtop."):]
            if net in by_port:
                return [pin for pin in by_port[net] if pin != "0"]
            return [f"xip.{net}"]
        if inner.startswith("xsur."):
            return [inner]
        if inner.upper() in TOP_PORTS:
            return [pin for pin in by_port[inner] if pin != "0"]
        raise ValueError(f"fixture node {name} has no place in the loops bench")

    return rename


def render(corner_values, rename, title, bench=BENCH, hot=None, hot_note=""):
    header = [
        f"* {title}",
        f"* Generated by `python3 -m cavlume.nodesets` from the {bench} bench at "
        + ", ".join(f"{corner} ({vdd} V)" for corner, vdd in CORNERS.items()) + hot_note + "; do not edit.",
    ]
    return "\n".join(header + guesses(corner_values, rename, hot)) + "\n"


def run_corner(corner, bench=BENCH):
    """Runs a guess bench at one corner and returns its node voltages."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise ValueError(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    found = sorted((ROOT / "build" / "signoff" / f"cavlume.sim.{bench}").glob(f"spec/{bench}/{corner}*/op_nodes.ic"))
    if len(found) != 1:
        raise ValueError(f"{bench} at {corner}: expected one op_nodes.ic, found {len(found)}")
    return parse_ic(found[0].read_text(), str(found[0]))


def main(argv):
    try:
        corner_values = {vdd: run_corner(corner) for corner, vdd in CORNERS.items()}
        fixture = render(corner_values, fixture_names,
                         "Starting guesses for benches whose fixture is XFIX, by supply")
        opened = render(corner_values, open_renamer(LOOPS_DECK.read_text(), OPEN_NETLIST.read_text()),
                        "Starting guesses for the loops bench, by supply")
    except (OSError, ValueError) as error:
        print(f"cavlume.nodesets: {error}", file=sys.stderr)
        return 1
    FIXTURE_OUT.write_text(fixture)
    OPEN_OUT.write_text(opened)

    # The range bench's guesses start from the ones just written. Its hot branch holds the
    # slow_cold values until the hot bench, which starts from them, replaces them.
    title = "Starting guesses for the step_range bench, by supply and temperature"
    hot_vdd = CORNERS["slow_cold"]
    try:
        range_values = {vdd: run_corner(corner, RANGE_BENCH) for corner, vdd in CORNERS.items()}
        RANGE_OUT.write_text(render(range_values, fixture_names, title, RANGE_BENCH,
                                    {hot_vdd: range_values[hot_vdd]}, ", slow_cold copied to slow_hot"))
        hot = {hot_vdd: run_corner(HOT_CORNER, RANGE_HOT_BENCH)}
        ranged = render(range_values, fixture_names, title, RANGE_BENCH, hot,
                        f" and the {RANGE_HOT_BENCH} bench at {HOT_CORNER} ({hot_vdd} V)")
    except (OSError, ValueError) as error:
        print(f"cavlume.nodesets: {error}", file=sys.stderr)
        return 1
    RANGE_OUT.write_text(ranged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
