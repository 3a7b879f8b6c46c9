#!/usr/bin/env python3
"""crossings: compare the differential zero crossings of two lane runs, crossing by crossing.

    crossings.py A.txt B.txt [--match-ps 30]

Each file is build/tools/rawdump's output for one differential pair (time, p, n per line, the run's own time
points), e.g. `rawdump lane.raw "v(xslice.dbp)" "v(xslice.dbn)" --from 12e-9 --to 32e-9`. A crossing is where
p - n changes sign between two points, placed by linear interpolation between them (as tools/eyewidth
does). Each crossing of A is paired with the nearest crossing of B of the same direction; a pair farther
apart than --match-ps (default 30 ps) counts as unmatched, and so does a crossing of B that no crossing of A
took. Prints
    crossings_a, crossings_b, unmatched, max_abs_dt_ps, mean_dt_ps (B - A), rms_dt_ps
and exits 1 when a file is missing, holds a line that is not three numbers, holds fewer than two points or
no crossing, or when the times do not increase. It is a design-time comparison of a reference run and a
changed one (benches/lane/lane.sp's transient settings); it gates nothing.
"""
import math
import sys


def read(path):
    pts = []
    with open(path) as f:
        for k, line in enumerate(f, 1):
            parts = line.split()
            if len(parts) != 3:
                raise ValueError(f"{path}:{k}: not three numbers")
            t, p, n = (float(x) for x in parts)
            if pts and t <= pts[-1][0]:
                raise ValueError(f"{path}:{k}: time does not increase")
            pts.append((t, p - n))
    if len(pts) < 2:
        raise ValueError(f"{path}: fewer than two points")
    return pts


def crossings(pts):
    out = []
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if v0 < 0 <= v1 or v0 >= 0 > v1:
            if v1 == v0:
                continue
            out.append((t0 + (t1 - t0) * (0 - v0) / (v1 - v0), 1 if v1 > v0 else -1))
    return out


def compare(ca, cb, match_s):
    dts, used, unmatched = [], set(), 0
    j = 0
    for t, d in ca:
        best = None
        # cb is sorted: look around the position of t
        while j < len(cb) and cb[j][0] < t - match_s:
            j += 1
        k = j
        while k < len(cb) and cb[k][0] <= t + match_s:
            if cb[k][1] == d and (best is None or abs(cb[k][0] - t) < abs(cb[best][0] - t)):
                best = k
            k += 1
        if best is None or best in used:
            unmatched += 1
            continue
        used.add(best)
        dts.append(cb[best][0] - t)
    unmatched += len(cb) - len(used)
    return dts, unmatched


def main(argv):
    args = argv[1:]
    match_ps = 30.0
    if "--match-ps" in args:
        i = args.index("--match-ps")
        match_ps = float(args[i + 1])
        del args[i:i + 2]
    if len(args) != 2:
        print("usage: crossings.py A.txt B.txt [--match-ps PS]", file=sys.stderr)
        return 2
    try:
        ca, cb = crossings(read(args[0])), crossings(read(args[1]))
    except (OSError, ValueError) as e:
        print(f"crossings: {e}", file=sys.stderr)
        return 1
    if not ca or not cb:
        print("crossings: a file holds no crossing", file=sys.stderr)
        return 1
    dts, unmatched = compare(ca, cb, match_ps * 1e-12)
    if not dts:
        print("crossings: no crossing of A matched one of B", file=sys.stderr)
        return 1
    ps = [d * 1e12 for d in dts]
    print(f"crossings_a = {len(ca)}")
    print(f"crossings_b = {len(cb)}")
    print(f"unmatched = {unmatched}")
    print(f"max_abs_dt_ps = {max(abs(x) for x in ps):.4f}")
    print(f"mean_dt_ps = {sum(ps) / len(ps):.4f}")
    print(f"rms_dt_ps = {math.sqrt(sum(x * x for x in ps) / len(ps)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
