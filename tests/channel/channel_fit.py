#!/usr/bin/env python3
"""Design-time fit of the channel models benches/models/channel.sp, channel_3db.sp, channel_16db.sp (not run
by the tests).

  python3 tests/channel/channel_fit.py > build/channel_body.sp                 (7db: channel.sp)
  python3 tests/channel/channel_fit.py --loss 3 --lumps 6 --low-every 1 > build/channel_3db_body.sp
  python3 tests/channel/channel_fit.py --loss 16 --lumps 28 > build/channel_16db_body.sp

Prints the element lines of the subcircuit (both sides) and, on stderr, the fit's figures. Needs numpy.
The three channels are the same physical line (the same package and the same board stripline, the same
per-length constants); only the board's length differs, solved for the loss at 5 GHz (--loss, dB), and with it
the number of board lumps (--lumps: about 0.55 dB of loss a lump at 5 GHz in each) and how often a lump
carries one of the low-corner branches (--low-every: every lump, or every second or third; each of the four
low corners must appear at least once). The defaults are those of benches/models/channel.sp (7 dB, 12 lumps,
every third), whose lines this prints unchanged.

The physical line: package (build-up substrate stripline) plus board (FR4 stripline), each 50 ohm at 5 GHz,
with R(f) = Rdc + Rs*sqrt(f) (and the equal internal reactance of a surface impedance) and a wideband
dielectric (Djordjevic-Sarkar: tan delta nearly constant from 10 kHz to 1 THz, causal). Its S21 between
50 ohm terminations is computed exactly (ABCD of the distributed line); the board length is solved for
7.0 dB at 5 GHz.

The model: per side, a cascade of lumps; each lump is a lossless 50 ohm T line (the line's L and C, i.e. its
delay) followed by a series loss network (Rdc piece + R||L branches) and a shunt network that is the exact
dual of the branches (R-C branches, R' = Z0^2/R, C = L/Z0^2). With series and shunt loss in the ratio Z0^2
(Heaviside's R/L = G/C) each lump is matched to second order, so the lump spacing makes no resonance.
The branch resistances are a non-negative least-squares fit of the lumps' loss to the physical line's
-ln|S21(f)| from 20 MHz to 25 GHz, iterated on the exact cascade; the T delays are set so that the group
delay at 5 GHz is the physical line's.
"""
import argparse
import sys
import numpy as np

C0 = 299792458.0
RHO_CU = 1.72e-8
Z0 = 50.0
F5 = 5e9

# Physical lines. kret: ground-return share of the skin loss; rough: copper roughness factor at GHz.
PKG = dict(name='package', l=7e-3, er=3.5, tand=0.015, w=25e-6, t=15e-6, kret=1.3, rough=1.2)
BOARD = dict(name='board', l=None, er=4.0, tand=0.02, w=100e-6, t=18e-6, kret=1.4, rough=1.6)
# Model topology: board lumps (high branches in every lump, one low branch every third lump), package lump.
N_BOARD = 12
BOARD_HIGH_HZ = [8e9, 35e9]
BOARD_LOW_HZ = [60e6, 250e6, 1e9, 3e9]
LOW_EVERY = 3
PKG_HZ = [0.3e9, 3e9, 30e9]
SPREAD = 0.3   # board T delays spread +-30% (golden-ratio sequence) so lump reflections do not add in phase
LOSS_5GHZ_DB = 7.0


def mul(a, b):
    return np.einsum('ijf,jkf->ikf', a, b)


def s21(m):
    a, b, c, d = m[0, 0], m[0, 1], m[1, 0], m[1, 1]
    return 2 / (a + b / Z0 + c * Z0 + d)


def s11(m):
    a, b, c, d = m[0, 0], m[0, 1], m[1, 0], m[1, 1]
    return (a + b / Z0 - c * Z0 - d) / (a + b / Z0 + c * Z0 + d)


def tline(f, td):
    th = 2 * np.pi * f * td
    return np.array([[np.cos(th) + 0j, 1j * Z0 * np.sin(th)], [1j * np.sin(th) / Z0, np.cos(th) + 0j]])


def series(z):
    o = np.ones_like(z)
    return np.array([[o, z], [0 * o, o]])


def shunt(y):
    o = np.ones_like(y)
    return np.array([[o, 0 * o], [y, o]])


def eps_ds(f, er5, tand5, f1=1e4, f2=1e12):
    """Djordjevic-Sarkar permittivity with eps' = er5 and tan delta = tand5 at 5 GHz."""
    w1, w2 = 2 * np.pi * f1, 2 * np.pi * f2
    shape = lambda w: np.log((w2 + 1j * w) / (w1 + 1j * w)) / np.log(w2 / w1)
    s5 = shape(2 * np.pi * F5)
    de = -tand5 * er5 / s5.imag
    einf = er5 - de * s5.real
    return einf + de * shape(2 * np.pi * f)


def per_length(p, f):
    rdc = RHO_CU / (p['w'] * p['t'])
    rs = 2.61e-7 / (2 * p['w']) * p['kret'] * p['rough']   # sqrt(pi mu0 rho) = 2.61e-7 ohm/sqrt(Hz)
    v5 = C0 / np.sqrt(p['er'])
    lext = Z0 / v5 - rs * np.sqrt(F5) / (2 * np.pi * F5)    # 50 ohm at 5 GHz with the internal inductance
    zp = 1j * 2 * np.pi * f * lext + rdc + (1 + 1j) * rs * np.sqrt(f)
    yp = 1j * 2 * np.pi * f * eps_ds(f, p['er'], p['tand']) / (Z0 * v5 * p['er'])
    return zp, yp, dict(rdc=rdc, rs=rs, v5=v5, lext=lext, c5=1 / (Z0 * v5))


def exact(p, f, l):
    zp, yp, _ = per_length(p, f)
    g = np.sqrt(zp * yp)
    zc = np.sqrt(zp / yp)
    return np.array([[np.cosh(g * l), zc * np.sinh(g * l)], [np.sinh(g * l) / zc, np.cosh(g * l)]])


def physical(f, lb):
    return mul(exact(BOARD, f, lb), exact(PKG, f, PKG['l']))


def board_length():
    lo, hi = 0.01, 0.5
    for _ in range(60):
        mid = (lo + hi) / 2
        loss = -20 * np.log10(abs(s21(physical(np.array([F5]), mid))[0]))
        lo, hi = (mid, hi) if loss < LOSS_5GHZ_DB else (lo, mid)
    return mid


def lump(f, td, r0, branches):
    w = 2 * np.pi * f
    z = r0 + 0j * f
    y = 0j * f
    for r, fc in branches:
        lb = r / (2 * np.pi * fc)
        z = z + 1j * w * lb * r / (r + 1j * w * lb)
        y = y + 1j * w * (lb / Z0**2) / (1 + 1j * w * (Z0**2 / r) * (lb / Z0**2))
    return mul(tline(f, td), mul(series(z), shunt(y)))


def cascade(f, lumps, vals, corners):
    m = None
    for td, r0, ids in lumps:
        x = lump(f, td, r0, [(vals[i], corners[i]) for i in ids if vals[i] > 1e-3])
        m = x if m is None else mul(m, x)
    return m


def nnls(a, b, iters=20000):
    x = np.maximum(np.linalg.lstsq(a, b, rcond=None)[0], 0)
    ata, atb = a.T @ a, a.T @ b
    step = np.linalg.eigvalsh(ata).max()
    for _ in range(iters):
        x = np.maximum(x - (ata @ x - atb) / step, 0)
    return x


def group_delay(m_of_f):
    ff = np.array([F5 - 10e6, F5 + 10e6])
    ph = np.unwrap(np.angle(s21(m_of_f(ff))))
    return -(ph[1] - ph[0]) / (2 * np.pi * (ff[1] - ff[0]))


def design():
    lb = board_length()
    _, _, qb = per_length(BOARD, np.array([F5]))
    _, _, qp = per_length(PKG, np.array([F5]))
    corners = {}
    for i, fc in enumerate(BOARD_HIGH_HZ):
        corners['h%d' % i] = fc
    for i, fc in enumerate(BOARD_LOW_HZ):
        corners['l%d' % i] = fc
    for i, fc in enumerate(PKG_HZ):
        corners['p%d' % i] = fc
    lumps = []
    phi = (np.sqrt(5) - 1) / 2
    fac = np.array([1 - SPREAD + 2 * SPREAD * ((k * phi) % 1) for k in range(N_BOARD)])
    fac /= fac.mean()
    for k in range(N_BOARD):
        ids = ['h%d' % i for i in range(len(BOARD_HIGH_HZ))]
        if k % LOW_EVERY == 0:
            ids.append('l%d' % ((k // LOW_EVERY) % len(BOARD_LOW_HZ)))
        lumps.append([lb / qb['v5'] / N_BOARD * fac[k], qb['rdc'] * lb / N_BOARD, ids])
    lumps.append([PKG['l'] / qp['v5'], qp['rdc'] * PKG['l'], ['p%d' % i for i in range(len(PKG_HZ))]])

    fw = np.geomspace(20e6, 40e9, 300)
    sel = fw < 25e9
    target = -np.log(abs(s21(physical(fw, lb))))
    ids = list(corners)
    count = {g: sum(g in c[2] for c in lumps) for g in ids}
    basis = np.array([count[g] * (fw / corners[g])**2 / (1 + (fw / corners[g])**2) / Z0 for g in ids]).T
    pidx = [i for i, g in enumerate(ids) if g[0] == 'p']
    oidx = [i for i, g in enumerate(ids) if g[0] != 'p']
    # package branches: fitted to the package line alone
    tp = -np.log(abs(s21(exact(PKG, fw, PKG['l'])))) - qp['rdc'] * PKG['l'] / (2 * Z0)
    xp = nnls(basis[sel][:, pidx] / np.maximum(tp[sel], 1e-5)[:, None], np.ones(sel.sum()))
    vals = {ids[i]: xp[j] for j, i in enumerate(pidx)}
    r0_total = sum(c[1] for c in lumps)
    corr = np.zeros_like(fw)
    for _ in range(12):
        t = target - r0_total / (2 * Z0) - basis[:, pidx] @ xp - corr
        x = nnls(basis[sel][:, oidx] / np.maximum(t[sel], 1e-4)[:, None], np.ones(sel.sum()))
        for j, i in enumerate(oidx):
            vals[ids[i]] = x[j]
        corr += -np.log(abs(s21(cascade(fw, lumps, vals, corners)))) - target
    # T delays: the model's group delay at 5 GHz equals the physical line's
    gp = group_delay(lambda ff: physical(ff, lb))
    for _ in range(3):
        gm = group_delay(lambda ff: cascade(ff, lumps, vals, corners))
        ttot = sum(c[0] for c in lumps)
        for c in lumps:
            c[0] *= (ttot + gp - gm) / ttot
    # board branches scaled so that the model's loss at 5 GHz is LOSS_5GHZ_DB
    for _ in range(20):
        l5 = -20 * np.log10(abs(s21(cascade(np.array([F5]), lumps, vals, corners))[0]))
        k = 1 + (LOSS_5GHZ_DB - l5) / (l5 - 0.17)
        for g in vals:
            if g[0] != 'p':
                vals[g] *= k
    return lb, lumps, vals, corners, gp


def g4(x):
    return '%.4g' % x


def netlist(lumps, vals, corners, rounded_check=True):
    out = []
    names = ['b%02d' % (k + 1) for k in range(N_BOARD)] + ['pk']
    for s, nin, nout in (('p', 'inp', 'outp'), ('n', 'inn', 'outn')):
        node = nin
        for li, (nm, (td, r0, ids)) in enumerate(zip(names, lumps)):
            last = li == len(lumps) - 1
            brs = [(vals[i], corners[i]) for i in ids if vals[i] > 1e-3]
            t = '%st_%s' % (nm, s)
            out.append('T%s_%s %s vss %s vss z0=50 td=%sp rel=10' % (nm, s, node, t, g4(td * 1e12)))
            cur = '%ss0_%s' % (nm, s)
            out.append('R%sdc_%s %s %s %s' % (nm, s, t, cur, g4(r0)))
            end = nout if last else '%s_%s' % (nm, s)
            for j, (r, fc) in enumerate(brs):
                nxt = end if j == len(brs) - 1 else '%ss%d_%s' % (nm, j + 1, s)
                out.append('R%sk%d_%s %s %s %s' % (nm, j + 1, s, cur, nxt, g4(r)))
                out.append('L%sk%d_%s %s %s %sn' % (nm, j + 1, s, cur, nxt, g4(r / (2 * np.pi * fc) * 1e9)))
                cur = nxt
            for j, (r, fc) in enumerate(brs):
                lb = r / (2 * np.pi * fc)
                out.append('R%sg%d_%s %s %sg%d_%s %s' % (nm, j + 1, s, cur, nm, j + 1, s, g4(Z0**2 / r)))
                out.append('C%sg%d_%s %sg%d_%s vss %sf' % (nm, j + 1, s, nm, j + 1, s, g4(lb / Z0**2 * 1e15)))
            node = cur
    return out


def main():
    ap = argparse.ArgumentParser(description='fit of a bench channel model (see the module text)')
    ap.add_argument('--loss', type=float, default=7.0, help='differential loss at 5 GHz, dB (default 7)')
    ap.add_argument('--lumps', type=int, default=12, help='board lumps (default 12)')
    ap.add_argument('--low-every', type=int, default=3, help='a low-corner branch every N lumps (default 3)')
    a = ap.parse_args()
    global LOSS_5GHZ_DB, N_BOARD, LOW_EVERY
    LOSS_5GHZ_DB, N_BOARD, LOW_EVERY = a.loss, a.lumps, a.low_every
    if a.lumps < 1 or a.low_every < 1 or len(range(0, a.lumps, a.low_every)) < len(BOARD_LOW_HZ):
        sys.exit('channel_fit: need --lumps >= 1 and at least %d lumps with a low branch' % len(BOARD_LOW_HZ))
    lb, lumps, vals, corners, gp = design()
    lines = netlist(lumps, vals, corners)
    print('\n'.join(lines))
    f = np.linspace(1e6, 40e9, 4000)
    m = cascade(f, lumps, vals, corners)
    p = physical(f, lb)
    dev = 20 * np.log10(abs(s21(m))) - 20 * np.log10(abs(s21(p)))
    err = sys.stderr
    print('board length %.2f cm, elements %d (both sides)' % (lb * 100, len(lines)), file=err)
    for q in (PKG, BOARD):
        zp, yp, d = per_length(q, np.array([F5]))
        r5 = d['rdc'] + d['rs'] * np.sqrt(F5)
        print('%s: Rdc %.2f ohm/m, Rs %.3g ohm/m/sqrt(Hz), R(5G) %.1f ohm/m, Lext %.1f nH/m, C(5G) %.1f pF/m, '
              'G(5G) %.4f S/m, skin %.2f dB/m, dielectric %.2f dB/m, %.3f ps/mm' % (
                  q['name'], d['rdc'], d['rs'], r5, d['lext'] * 1e9, d['c5'] * 1e12, yp.real[0],
                  8.686 * r5 / (2 * Z0), 8.686 * yp.real[0] * Z0 / 2, 1e9 / d['v5']), file=err)
    for lo, hi in [(1e6, 1e9), (1e9, 5e9), (5e9, 10e9), (10e9, 20e9), (20e9, 40e9)]:
        s = (f >= lo) & (f <= hi)
        print('%5.2f-%5.2f GHz: |model - physical| max %.3f dB, S11 model max %.1f dB (physical %.1f dB)' % (
            lo / 1e9, hi / 1e9, abs(dev[s]).max(), 20 * np.log10(abs(s11(m)[s]).max()),
            20 * np.log10(abs(s11(p)[s]).max())), file=err)
    for fx in (1e9, 2.5e9, 5e9, 10e9, 20e9):
        i = np.argmin(abs(f - fx))
        print('%5.1f GHz loss: model %.3f dB, physical %.3f dB' % (
            fx / 1e9, -20 * np.log10(abs(s21(m)[i])), -20 * np.log10(abs(s21(p)[i]))), file=err)
    print('group delay at 5 GHz %.1f ps; T delays %s ps' % (gp * 1e12, ' '.join('%.1f' % (c[0] * 1e12) for c in lumps)),
          file=err)
    print('branches (ohm @ corner): %s' % ', '.join('%s %.3f @ %.3g Hz' % (g, vals[g], corners[g]) for g in vals),
          file=err)


if __name__ == '__main__':
    main()
