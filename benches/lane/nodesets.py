#!/usr/bin/env python3
"""nodesets: the lane's .nodeset lines from the last point of its held run (benches/lane/run.sh, step 1).

Usage: nodesets.py RAW [--cells CELLS --slice SLICE] > lane_nodeset.inc

RAW is the binary or ascii raw file that ngspice's `write` made of the held run (benches/lane/lane.sp with
lane_held = 1: the supplies ramped from 0 V, the phases held at their t = 0 levels, the far end at 0 V and
div5 in reset, run until the circuit is quiescent). Every vector of type voltage whose name holds no '#'
(a device's internal node, which .nodeset cannot name) becomes one line `.nodeset v(NAME)=VALUE` with its
value at the file's last point. With --cells (the leaf blocks as simulated: the run's cells.spice) and --slice
(circuits/slice.sp), only the slice's nodes are kept (the deck's instance Xslice: its internal nodes as
xslice.NAME, its ports by their top-level names, and the internal nodes of its kit HBTs, whose thermal node
t the kit's npn13G2 holds), and of those only the nodes that some element other than a kit resistor (rppd,
rsil, rhigh) touches: ngspice's KLU cannot set a nodeset on a node without a diagonal entry in its matrix,
and the kit's resistors (OSDI r3_cmc, reached through internal nodes) give their terminals none, so a node
between kit resistors alone (c2mos's top) made the whole operating point fail ("out of memory"). The
powered lane (lane_held = 0) starts from the operating point that
ngspice finds from these guesses; they are guesses only (a nodeset is released before the operating point
is final), so the operating point is the powered circuit's own.

Exits 1 (with a message, printing nothing) on a missing or unreadable file, a netlist that calls a
subcircuit it does not define (other than a kit device), a header it does not know, a
complex or empty plot, a data section shorter than its header says, no voltage vector, or a value that is
not finite; 2 on a usage error.
"""
import math
import struct
import sys


def fail(msg):
    print(f"nodesets: {msg}", file=sys.stderr)
    sys.exit(1)


def read_last(path):
    """(names, types, last point's values) of the file's first plot."""
    try:
        with open(path, "rb") as f:
            data = f.read()
    except OSError as e:
        fail(f"{path}: {e.strerror}")
    pos = 0
    nvars = npoints = None
    flags = ""
    names, types = [], []

    def line():
        nonlocal pos
        end = data.find(b"\n", pos)
        if end < 0:
            fail(f"{path}: the header ends before its data")
        s = data[pos:end].decode("latin-1")
        pos = end + 1
        return s

    known = ("Title:", "Date:", "Plotname:", "Command:", "Option:", "Dimensions:")
    while True:
        s = line()
        if s.startswith("Flags:"):
            flags = s.split(":", 1)[1].strip()
        elif s.startswith("No. Variables:"):
            nvars = int(s.split(":", 1)[1])
        elif s.startswith("No. Points:"):
            npoints = int(s.split(":", 1)[1])
        elif s.startswith("Variables:"):
            if nvars is None:
                fail(f"{path}: Variables before No. Variables")
            for i in range(nvars):
                w = line().split()
                if len(w) < 3 or w[0] != str(i):
                    fail(f"{path}: bad variable line {i}")
                names.append(w[1])
                types.append(w[2])
        elif s.startswith("Binary:") or s.startswith("Values:"):
            break
        elif s.startswith(known) or not s.strip():
            continue
        else:
            fail(f"{path}: unknown header line '{s[:40]}'")
    if "complex" in flags:
        fail(f"{path}: a complex plot")
    if not names or not npoints:
        fail(f"{path}: no points or no variables")
    if s.startswith("Binary:"):
        need = 8 * nvars * npoints
        if len(data) - pos < need:
            fail(f"{path}: the data section is shorter than {npoints} points of {nvars} values")
        last = struct.unpack_from(f"<{nvars}d", data, pos + 8 * nvars * (npoints - 1))
    else:
        vals = data[pos:].decode("latin-1").split()
        # per point: its index, then nvars values
        if len(vals) < (nvars + 1) * npoints:
            fail(f"{path}: the data section is shorter than {npoints} points of {nvars} values")
        try:
            last = [float(v) for v in vals[(nvars + 1) * (npoints - 1) + 1:(nvars + 1) * npoints]]
        except ValueError:
            fail(f"{path}: a value that is not a number")
    return names, types, last


KIT_RES = {"rppd", "rsil", "rhigh"}
KIT_HBT = {"npn13g2", "npn13g2l", "npn13g2v"}
KIT_OTHER = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "cap_rfcmim",
             "diodevdd_2kv", "diodevss_2kv", "diodevdd_4kv", "diodevss_4kv"}


def netlist_lines(path):
    out = []
    try:
        f = open(path)
    except OSError as e:
        fail(f"{path}: {e.strerror}")
    with f:
        for raw in f:
            s = raw.strip()
            if not s or s.startswith("*"):
                continue
            if s.startswith("+"):
                if out:
                    out[-1] += " " + s[1:]
                continue
            out.append(s.lower())
    return out


def slice_nodes(cells, slice_path):
    """The set of raw names (xslice.NODE, port names, kit HBTs' instance paths + '.') that may take a
    nodeset, and the prefixes of the kit HBT instances."""
    subs, ports = {}, {}
    cur = None
    for p in (cells, slice_path):
        skip = False
        for l in netlist_lines(p):
            w = l.split()
            if w[0] == ".control":
                skip = True
            elif w[0] == ".endc":
                skip = False
            elif skip:
                continue
            elif w[0] == ".subckt":
                cur = w[1]
                subs[cur] = []
                ports[cur] = [t for t in w[2:] if "=" not in t and t != "params:"]
            elif w[0] == ".ends":
                cur = None
            elif cur is not None and not w[0].startswith("."):
                subs[cur].append(w)
    if "slice" not in subs:
        fail(f"{slice_path}: no subcircuit slice")
    diag = set()      # nodes that an element with a diagonal entry touches
    seen = set()
    hbt = []          # instance paths of kit HBTs

    def walk(sub, path, pmap):
        for w in subs[sub]:
            kind = w[0][0]
            if kind == "x":
                words = [t for t in w[1:] if "=" not in t and t != "params:"]
                target = words[-1]
                nodes = words[:-1]
            else:
                target = None
                nodes = w[1:3]
            names = []
            for n in nodes:
                if n in pmap:
                    names.append(pmap[n])
                elif n in ("0", "gnd"):
                    names.append("0")
                else:
                    names.append(path + n)
            inst = path + w[0]
            if kind == "x" and target in subs:
                if len(ports[target]) != len(names):
                    fail(f"{inst}: {len(names)} nodes for {target}'s {len(ports[target])} ports")
                walk(target, inst + ".", dict(zip(ports[target], names)))
                continue
            seen.update(names)
            if kind == "x":
                if target in KIT_RES:
                    continue
                if target in KIT_HBT:
                    hbt.append(inst + ".")
                elif target not in KIT_OTHER:
                    fail(f"{inst} calls '{target}', neither a subcircuit here nor a known kit device")
                diag.update(names)
            elif kind in "rcl":
                diag.update(names)
            # v, i, e, b sources and the like: no diagonal entry of their own

    top_ports = ports["slice"]
    walk("slice", "xslice.", {p: p for p in top_ports})
    return diag - {"0"}, tuple(hbt)


def main(argv):
    args = argv[1:]
    opts = {}
    for key in ("--cells", "--slice"):
        if key in args:
            i = args.index(key)
            if i + 1 >= len(args):
                print(f"nodesets: {key} needs a file", file=sys.stderr)
                return 2
            opts[key] = args[i + 1]
            del args[i:i + 2]
    if len(args) != 1 or args[0].startswith("-") or len(opts) == 1:
        print("usage: nodesets.py RAW [--cells CELLS --slice SLICE]", file=sys.stderr)
        return 2
    keep = None
    if opts:
        keep, hbt = slice_nodes(opts["--cells"], opts["--slice"])
    names, types, last = read_last(args[0])
    out = []
    for n, t, v in zip(names, types, last):
        if t != "voltage" or "#" in n:
            continue
        if keep is not None:
            node = n[2:-1] if n.startswith("v(") and n.endswith(")") else n
            if node not in keep and not node.startswith(hbt):
                continue
        if not math.isfinite(v):
            fail(f"{args[0]}: {n} is not finite at the last point")
        node = n[2:-1] if n.startswith("v(") and n.endswith(")") else n
        out.append(f".nodeset v({node})={v:.6g}")
    if not out:
        fail(f"{args[0]}: no voltage vector" + (" of the slice" if opts else ""))
    print(f"* generated by benches/lane/nodesets.py from the held run's last point: {len(out)} nodes")
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
