#!/usr/bin/env python3
"""Terminal-voltage check of a unit deck's CMOS nodes (benches/unit/run.sh calls it).

    vterm.py RAW NODES VDD

RAW: an ngspice binary raw file of one transient (the deck writes it with `write vterm.raw`);
NODES: a file whose words are the node names to check, fnmatch patterns allowed (`x1.*`);
VDD: the deck's vdd. Prints, over every checked node and every time point:
  vterm_node_max_v   the highest node voltage (against vss = 0)
  vterm_node_min_v   the lowest node voltage
  vterm_rail_max_v   the largest voltage between a checked node and a rail: max(highest, vdd - lowest);
                     a terminal pair of two checked nodes can see more only while one overshoots and the
                     other undershoots at once, which the node extremes above bound
  vterm_nodes        how many nodes were checked
and the names of the nodes that reach the extremes, as comments. The 1.2 V devices' limit is 1.26 V.
Fails (exit 1) when the file can't be read or parsed, or when no node matches.
"""
import array
import fnmatch
import sys


def read_raw(path):
    """Names and columns of a real ngspice binary raw file (one plot)."""
    with open(path, "rb") as f:
        data = f.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError("no Binary: section (is it an ngspice binary raw file?)")
    lines = data[:marker].decode("latin-1").splitlines()
    nvar = npts = None
    i = 0
    while i < len(lines) and not lines[i].startswith("Variables:"):
        key, _, val = lines[i].partition(":")
        if key.strip() == "No. Variables":
            nvar = int(val)
        elif key.strip() == "No. Points":
            npts = int(val)
        elif key.strip() == "Flags" and "complex" in val:
            raise ValueError("complex data")
        i += 1
    if nvar is None or npts is None or i + nvar >= len(lines) + 1:
        raise ValueError("no raw header")
    names = [lines[i + 1 + j].split()[1] for j in range(nvar)]
    vals = array.array("d")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * nvar * npts:
        raise ValueError(f"{len(body)} bytes of data, expected {8 * nvar * npts}")
    vals.frombytes(body)
    if sys.byteorder != "little":
        vals.byteswap()
    cols = [vals[j::nvar] for j in range(nvar)]
    return names, cols


def main():
    if len(sys.argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    raw, nodes_file, vdd = sys.argv[1], sys.argv[2], float(sys.argv[3])
    try:
        names, cols = read_raw(raw)
        with open(nodes_file) as f:
            pats = f.read().split()
    except (OSError, ValueError, IndexError, UnicodeDecodeError) as e:
        print(f"vterm: can't read {raw}: {e}", file=sys.stderr)
        return 1
    bare = [n[2:-1] if n.startswith("v(") and n.endswith(")") else n for n in names]
    sel = [j for j, n in enumerate(bare) if j > 0 and any(fnmatch.fnmatchcase(n, p.lower()) or
                                                         fnmatch.fnmatchcase(n, p) for p in pats)]
    if not pats or not sel:
        print(f"vterm: no node of {raw} matches {pats}", file=sys.stderr)
        return 1
    hi = max(sel, key=lambda j: max(cols[j]))
    lo = min(sel, key=lambda j: min(cols[j]))
    vmax, vmin = max(cols[hi]), min(cols[lo])
    print(f"vterm_node_max_v = {vmax:.4f}")
    print(f"vterm_node_min_v = {vmin:.4f}")
    print(f"vterm_rail_max_v = {max(vmax, vdd - vmin):.4f}")
    print(f"vterm_nodes = {len(sel)}")
    print(f"# vterm: highest at {bare[hi]}, lowest at {bare[lo]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
