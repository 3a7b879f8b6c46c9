#!/usr/bin/env python3
"""count_devices: the lane's devices by block family and kind, for its CPU profile (docs/lane-profile.md).

Usage: count_devices.py CELLS SLICE [--top slice]
  CELLS  the leaf blocks as the lane simulates them (a lane run's cells.spice: signoff's netlist, the
         extracted rotator among them)
  SLICE  circuits/slice.sp (the hierarchy)

Flattens the top subcircuit (slice) and counts its kit devices and plain elements under each of its
instances, grouped by the subcircuit that the instance calls (its block family): MOS (sg13_lv_nmos /
sg13_lv_pmos), HBT (npn13G2, which the kit models with self-heating), R (the kit's rppd / rsil / rhigh and
plain R lines), C (cap_cmim and plain C lines), ESD (the kit's diodes), other. A kit device is an X line
whose subcircuit is none of the netlist's own. Prints one line a family:
  family instances MOS HBT R C ESD other
then the totals, and exits 1 on a missing file, a missing top or a subcircuit called but not defined
(other than a kit device's).
"""
import re
import sys

KIT_MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
KIT_HBT = {"npn13g2", "npn13g2l", "npn13g2v"}
KIT_RES = {"rppd", "rsil", "rhigh"}
KIT_CAP = {"cap_cmim", "cap_rfcmim"}
KIT_ESD = {"diodevdd_2kv", "diodevss_2kv", "diodevdd_4kv", "diodevss_4kv", "idiodevdd_2kv", "idiodevss_2kv",
           "idiodevdd_4kv", "idiodevss_4kv", "nmoscl_2", "nmoscl_4"}
KINDS = ["MOS", "HBT", "R", "C", "ESD", "other"]


def read_lines(path):
    """The file's logical lines: continuations joined, comments and blank lines dropped, lower case."""
    out = []
    with open(path) as f:
        for raw in f:
            line = raw.rstrip("\n")
            s = line.strip()
            if not s or s.startswith("*"):
                continue
            if s.startswith("+"):
                if not out:
                    raise ValueError(f"{path}: a continuation line before any line")
                out[-1] += " " + s[1:]
            else:
                out.append(s)
    return [l.lower() for l in out]


def parse(paths):
    """Subcircuits: name -> list of element lines (.control blocks skipped)."""
    subs = {}
    cur = None
    for p in paths:
        in_control = False
        for l in read_lines(p):
            w = l.split()
            if w[0] == ".control":
                in_control = True
                continue
            if w[0] == ".endc":
                in_control = False
                continue
            if in_control:
                continue
            if w[0] == ".subckt":
                cur = w[1]
                subs[cur] = []
            elif w[0] == ".ends":
                cur = None
            elif cur is not None and not w[0].startswith("."):
                subs[cur].append(w)
    return subs


def x_target(w, subs):
    """The subcircuit an X line calls: the last word before the first name=value, or a kit device name."""
    words = [t for t in w[1:] if "=" not in t]
    if not words:
        raise ValueError(f"X line without a subcircuit: {' '.join(w)}")
    return words[-1]


def kind_of(name):
    if name in KIT_MOS:
        return "MOS"
    if name in KIT_HBT:
        return "HBT"
    if name in KIT_RES:
        return "R"
    if name in KIT_CAP:
        return "C"
    if name in KIT_ESD:
        return "ESD"
    return None


def count(sub, subs, memo):
    if sub in memo:
        return memo[sub]
    n = dict.fromkeys(KINDS, 0)
    for w in subs[sub]:
        c = w[0][0]
        if c == "x":
            t = x_target(w, subs)
            if t in subs:
                m = count(t, subs, memo)
                for k in KINDS:
                    n[k] += m[k]
            else:
                k = kind_of(t)
                if k is None:
                    raise ValueError(f"{sub}: {w[0]} calls '{t}', neither a subcircuit here nor a known kit device")
                n[k] += 1
        elif c == "r":
            n["R"] += 1
        elif c == "c":
            n["C"] += 1
        elif c == "m":
            n["MOS"] += 1
        elif c == "q":
            n["HBT"] += 1
        else:
            n["other"] += 1
    memo[sub] = n
    return n


def main(argv):
    args = argv[1:]
    top = "slice"
    if "--top" in args:
        i = args.index("--top")
        if i + 1 >= len(args):
            print("count_devices: --top needs a name", file=sys.stderr)
            return 2
        top = args[i + 1].lower()
        del args[i:i + 2]
    if len(args) != 2:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        subs = parse(args)
        if top not in subs:
            raise ValueError(f"no subcircuit '{top}' in the files")
        memo = {}
        fam = {}
        for w in subs[top]:
            if w[0][0] == "x":
                t = x_target(w, subs)
                key = t if t in subs else "(kit devices at the top)"
                if t in subs:
                    m = count(t, subs, memo)
                else:
                    k = kind_of(t)
                    if k is None:
                        raise ValueError(f"{top}: {w[0]} calls '{t}', unknown")
                    m = dict.fromkeys(KINDS, 0)
                    m[k] = 1
            else:
                key = "(elements at the top)"
                m = dict.fromkeys(KINDS, 0)
                c = w[0][0]
                m[{"r": "R", "c": "C", "m": "MOS", "q": "HBT"}.get(c, "other")] = 1
            f = fam.setdefault(key, [0, dict.fromkeys(KINDS, 0)])
            f[0] += 1
            for k in KINDS:
                f[1][k] += m[k]
    except (OSError, ValueError) as e:
        print(f"count_devices: {e}", file=sys.stderr)
        return 1
    print("family instances " + " ".join(KINDS))
    tot = dict.fromkeys(KINDS, 0)
    for key in sorted(fam):
        n, m = fam[key]
        print(f"{key} {n} " + " ".join(str(m[k]) for k in KINDS))
        for k in KINDS:
            tot[k] += m[k]
    print("total " + str(sum(f[0] for f in fam.values())) + " " + " ".join(str(tot[k]) for k in KINDS))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
