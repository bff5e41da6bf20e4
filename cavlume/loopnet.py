"""Netlist of cav_top with every feedback loop opened for the loops bench.

Run as `python3 -m cavlume.loopnet [OUT]`; it reads spice/ and writes bench/cav_top_open.spice
unless told otherwise. cav_top is copied with each loop's driving pin moved onto a net of
its own, so the bench can probe the loop between the two without a second hand-written copy
of the circuit. Levels named in FLATTEN are expanded one deep first; cav_core is not, since
its equaliser outputs leave it on pins of their own and it must stay one instance for its
extracted netlist to take its place.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
OUT = ROOT / "bench" / "cav_top_open.spice"

TOP = "cav_top"
FLATTEN = ()
OPEN = "cav_top_open"

# loop name: instance path and the port of its subcircuit that drives the loop
LOOPS = {
    "cathode_light": ("XOTAL", "OUT"),
    "cathode_dark": ("XOTAD", "OUT"),
    "eq_a": ("XCORE", "OA"),
    "eq_b": ("XCORE", "OB"),
    "eq_c": ("XCORE", "OC"),
    "level_shift": ("XX10", "LSO"),
}


def _logical_lines(text, path):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"{path}:{number}: continuation with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subckts(paths):
    """Subcircuits of the given files: name to (ports, body lines)."""
    subckts = {}
    for path in paths:
        current = None
        for line in _logical_lines(Path(path).read_text(), path):
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                if current is not None:
                    raise ValueError(f"{path}: .subckt {words[1]} inside {current}")
                if len(words) < 3:
                    raise ValueError(f"{path}: .subckt without ports: {line}")
                current = words[1]
                if current in subckts:
                    raise ValueError(f"{path}: subcircuit {current} defined twice")
                subckts[current] = ([w for w in words[2:] if "=" not in w], [])
            elif key == ".ends":
                if current is None:
                    raise ValueError(f"{path}: .ends outside a subcircuit")
                current = None
            elif current is not None:
                subckts[current][1].append(line)
        if current is not None:
            raise ValueError(f"{path}: subcircuit {current} has no .ends")
    return subckts


def split_instance(line):
    """Name, pins, subcircuit and parameters of an X line."""
    words = line.split()
    params = [w for w in words if "=" in w]
    plain = [w for w in words if "=" not in w]
    if len(plain) < 3 or not plain[0].upper().startswith("X"):
        raise ValueError(f"not a subcircuit instance: {line}")
    return plain[0], plain[1:-1], plain[-1], params


def flatten(top, subckts, levels):
    """Instances of `top` with the instances of `levels` expanded one deep.

    Returns a list of (path, pins, subckt, params); nets inside an expanded level keep their
    names, which must not clash with the nets of `top`.
    """
    ports, body = subckts[top]
    top_nets = set(ports)
    rows = []
    for line in body:
        name, pins, sub, params = split_instance(line)
        top_nets.update(pins)
        rows.append((name, pins, sub, params))
    flat = []
    for name, pins, sub, params in rows:
        if sub not in levels:
            flat.append((name, pins, sub, params))
            continue
        if params:
            raise ValueError(f"{name}: parameters on a flattened level are not supported")
        inner_ports, inner_body = subckts[sub]
        if len(inner_ports) != len(pins):
            raise ValueError(f"{name}: {len(pins)} pins for the {len(inner_ports)} ports of {sub}")
        mapping = dict(zip(inner_ports, pins))
        for inner in inner_body:
            iname, ipins, isub, iparams = split_instance(inner)
            nets = []
            for pin in ipins:
                if pin in mapping:
                    nets.append(mapping[pin])
                elif pin in top_nets:
                    raise ValueError(f"{name}.{iname}: inner net {pin} clashes with a net of {top}")
                else:
                    nets.append(pin)
            flat.append((f"{name}.{iname}", nets, isub, iparams))
    return flat


def open_loops(flat, subckts, loops):
    """Move each loop's driving pin onto NET_DRV; returns the rows and the (net, drv) pairs."""
    rows = [list(row) for row in flat]
    pairs = []
    for loop, (path, port) in loops.items():
        found = [row for row in rows if row[0] == path]
        if len(found) != 1:
            raise ValueError(f"loop {loop}: instance {path} not found once")
        row = found[0]
        ports = subckts[row[2]][0]
        if port not in ports:
            raise ValueError(f"loop {loop}: {row[2]} has no port {port}")
        index = ports.index(port)
        net = row[1][index]
        drv = f"{net}_DRV"
        row[1] = list(row[1])
        row[1][index] = drv
        pairs.append((loop, net, drv))
    return rows, pairs


def render(spice_dir=SPICE, loops=None, levels=FLATTEN):
    loops = LOOPS if loops is None else loops
    paths = sorted(Path(spice_dir).glob("*.spice"))
    if not paths:
        raise ValueError(f"{spice_dir}: no .spice files")
    subckts = read_subckts(paths)
    for name in (TOP, *levels):
        if name not in subckts:
            raise ValueError(f"{spice_dir}: no subcircuit {name}")
    flat = flatten(TOP, subckts, levels)
    for _, pins, sub, _ in flat:
        if sub in subckts and len(subckts[sub][0]) != len(pins):
            raise ValueError(f"{sub}: {len(pins)} pins for {len(subckts[sub][0])} ports")
    rows, pairs = open_loops(flat, subckts, loops)
    ports = subckts[TOP][0] + [net for _, pair_net, drv in pairs for net in (pair_net, drv)]
    out = [
        f"* {OPEN}: {TOP} with every loop opened, for bench/loops.sp",
        "* Generated by `python3 -m cavlume.loopnet` from spice/; do not edit.",
        "* Loops, as driven net and driving net: "
        + ", ".join(f"{loop} {net} {drv}" for loop, net, drv in pairs),
        f".subckt {OPEN} " + " ".join(ports),
    ]
    for path, pins, sub, params in rows:
        out.append(" ".join([path.replace(".", "_"), *pins, sub, *params]))
    out.append(f".ends {OPEN}")
    return "\n".join(out) + "\n"


def main(argv):
    target = Path(argv[1]) if len(argv) > 1 else OUT
    try:
        text = render()
    except (OSError, ValueError) as error:
        print(f"cavlume.loopnet: {error}", file=sys.stderr)
        return 1
    target.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
