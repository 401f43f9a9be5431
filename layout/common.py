"""Layout helpers"""
import os
import sys

K = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout')
sys.path += [os.path.join(K, 'python'), os.path.join(K, 'python/pycell4klayout-api/source/python')]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

LAY = {'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'M1': (8, 0), 'V1': (19, 0), 'M2': (10, 0),
       'V2': (29, 0), 'M3': (30, 0), 'V3': (49, 0), 'M4': (50, 0), 'V4': (66, 0), 'M5': (67, 0),
       'TV1': (125, 0), 'TM1': (126, 0), 'NWell': (31, 0)}
METALS = ['M1', 'M2', 'M3', 'M4', 'M5', 'TM1']
TAP_M1 = (0.03, 0.97)                      # a horizontal ptap1's Metal1, over its 1 um
ly = None
top = None


def begin(name):
    """A new layout in nm with its top cell; every helper draws into that cell."""
    global ly, top
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    return ly, top


def nm(v):
    return int(round(v * 200)) * 5


def box(layer, x1, y1, x2, y2):
    top.shapes(ly.layer(*LAY[layer])).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def sheet(layer, outline, holes):
    """A box on layer with rectangular windows cut out of it (boxes in um)."""
    r = db.Region(db.Box(*[nm(v) for v in outline]))
    r -= db.Region([db.Box(*[nm(v) for v in h]) for h in holes])
    top.shapes(ly.layer(*LAY[layer])).insert(r)


def label(layer, text, x, y):
    top.shapes(ly.layer(LAY[layer][0], 25)).insert(db.Text(text, nm(x), nm(y)))


def vias(layer, x1, y1, x2, y2, a=0.19, s=0.22, big=0.29, nbig=3):
    """Fill the box (already inside its metals' enclosures) with a centred via array."""
    assert x2 - x1 >= a - 1e-6 and y2 - y1 >= a - 1e-6, (layer, x1, y1, x2, y2)
    def count(length, sp):
        return max(1, int((length + sp + 1e-6) // (a + sp)))
    nx, ny = count(x2 - x1, s), count(y2 - y1, s)
    sx = sy = s
    if nx > nbig and ny > nbig:
        sx = sy = big
        nx, ny = count(x2 - x1, sx), count(y2 - y1, sy)
    ox = nm(x1) + (nm(x2 - x1) - nm(nx * a + (nx - 1) * sx)) // 10 * 5
    oy = nm(y1) + (nm(y2 - y1) - nm(ny * a + (ny - 1) * sy)) // 10 * 5
    for i in range(nx):
        for j in range(ny):
            x, y = ox + i * nm(a + sx), oy + j * nm(a + sy)
            top.shapes(ly.layer(*LAY[layer])).insert(db.Box(x, y, x + nm(a), y + nm(a)))


def stack(x1, y1, x2, y2, lo, hi):
    """Metals lo..hi over the box and the vias between them (TM1 grows to enclose TopVia1)."""
    for m in METALS[METALS.index(lo):METALS.index(hi) + 1]:
        g = 0.32 if m == 'TM1' else 0.0
        box(m, x1 - g, y1 - g, x2 + g, y2 + g)
    for m in METALS[METALS.index(lo):METALS.index(hi)]:
        if m == 'M5':
            vias('TV1', x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, 0.42, 0.42, 0.42)
        else:
            vias({'M1': 'V1', 'M2': 'V2', 'M3': 'V3', 'M4': 'V4'}[m], x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)


def pcell(name, x, y, rot=0, **p):
    """Place one kit PCell at (x, y), turned by rot quarter turns."""
    cell = ly.create_cell(name, 'SG13_dev', p)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rot, False, x, y)))
    return cell


def cmim(x, y, side):
    pcell('cmim', x, y, w=f'{side:.3f}u', l=f'{side:.3f}u')


class Mos:
    """One PCell row of fingers; active lower-left at (x, y)."""

    def __init__(self, kind, x, y, wf, l, ng):
        self.x, self.y, self.wf, self.l, self.ng, self.p = x, y, wf, l, ng, l + 0.38
        self.top = y + wf
        self.right = x + 0.3 + ng * self.p
        pcell(kind, x, y, w=f'{wf * ng:.3f}u', l=f'{l:.3f}u', ng=str(ng))

    def sx(self, k):
        return self.x + 0.15 + k * self.p

    def gx(self, k):
        return self.x + 0.34 + k * self.p

    def strip(self, k, m2, v1=None):
        """Widen strip k's Metal1 for Via1, put Via1 over v1 (default: the M2 range) and a Metal2 stub over m2."""
        x = self.sx(k)
        lo, hi = v1 or m2
        lo, hi = max(lo, self.y), min(hi, self.top)
        if hi - lo >= 0.29:                  # widened only where Via1 lands: less drain-source coupling
            box('M1', x - 0.105, lo, x + 0.105, hi)
            vias('V1', x - 0.095, lo + 0.05, x + 0.095, hi - 0.05)
        box('M2', x - 0.13, m2[0], x + 0.13, m2[1])
        return x

    def bar(self, k1, k2, side):
        """Poly bar joining gates k1..k2 above or below the active, with contacts and Metal1; returns its M1 box."""
        x1, x2 = self.gx(k1), self.gx(k2) + self.l
        if x2 - x1 < 0.30:
            c = (x1 + x2) / 2
            x1, x2 = c - 0.15, c + 0.15
        yb = self.y - 0.50 if side == 'bot' else self.top + 0.18
        box('GatPoly', x1, yb, x2, yb + 0.32)
        n = max(1, int((x2 - x1 - 0.14 + 0.18 + 1e-6) // 0.34))
        c0 = (x1 + x2) / 2 - (n * 0.34 - 0.18) / 2
        for i in range(n):
            box('Cont', c0 + i * 0.34, yb + 0.08, c0 + i * 0.34 + 0.16, yb + 0.24)
        m1 = (c0 - 0.05, yb + 0.03, c0 + n * 0.34 - 0.18 + 0.05, yb + 0.29)
        box('M1', *m1)
        return m1

    def dummy(self, kg, ks, ki=None, side='top'):
        """Tie dummy gate kg to its outer strip ks (and the inner strip ki) on top or below: one net throughout."""
        m1 = self.bar(kg, kg, side)
        xs = [self.sx(k) for k in (ks, ki) if k is not None]
        if side == 'top':
            for x in xs:
                box('M1', x - 0.105, self.top, x + 0.105, m1[3])
        else:
            for x in xs:
                box('M1', x - 0.105, m1[1], x + 0.105, self.y)
        box('M1', min(xs + [m1[0] + 0.105]) - 0.105, m1[1], max(xs + [m1[2] - 0.105]) + 0.105, m1[3])


def riser(m1, xj, track):
    """A gate bar's Metal1 run to xj, Via1 there and a Metal2 riser up to a Metal3 track."""
    box('M1', min(m1[0], xj - 0.15), m1[1], max(m1[2], xj + 0.15), m1[3])
    vias('V1', xj - 0.095, m1[1] + 0.035, xj + 0.095, m1[3] - 0.035)
    box('M2', xj - 0.15, m1[1], xj + 0.15, track[1] + 0.05)
    band_vias(xj, track)


def ptap(x, y, length):
    pcell('ptap1', x, y, w=f'{length:.3f}u', l='1u')


def ntap(x, y, height, band):
    """Vertical ntap 1 um wide, its Metal1 to a horizontal Metal3 band through a Metal2 stub."""
    pcell('ntap1', x, y, w='1u', l=f'{height:.3f}u')
    vias('V1', x + 0.405, y + 0.17, x + 0.595, y + height - 0.17)
    box('M2', x + 0.37, y + 0.12, x + 0.63, max(y + height - 0.12, band[1]))
    band_vias(x + 0.5, band)


def band_vias(x, band, layer='V2'):
    """Via column from a stub at x into a horizontal band (y1, y2)."""
    vias(layer, x - 0.095, band[0] + 0.05, x + 0.095, band[1] - 0.05)


def straps(lo, hi, space):
    """Left edges of 1.5 um strap stacks spread over lo..hi (their TopMetal1 2.14 um wide, space apart)."""
    n = max(1, int((hi - lo - 1.5 + 1e-6) // (2.14 + space)) + 1)
    assert hi - lo >= 1.5, (lo, hi)
    return [lo + (hi - lo - 1.5) * i / max(1, n - 1) for i in range(n)] if n > 1 else [(lo + hi - 1.5) / 2]


# checks by construction
def region(*names):
    r = db.Region()
    for n in names:
        r.insert(top.begin_shapes_rec(ly.layer(*LAY[n])))
    return r.merged()


def wide_slips(name, width, space, run):
    """Places where a line is nearer than space to a part wider than width over a run above run (as M1.e, Mn.e, Mn.f)."""
    m = region(name)
    wide = m.sized(-nm(width / 2)).sized(nm(width / 2))
    return m.separation_check(wide, nm(space), False, db.Metrics.Euclidian, None, nm(run) + 1).count()


def slips(m1_wide, mn_wide, mn_huge):
    """Wide-line slips of Metal1 (M1.e) and Metal2-5 (Mn.e, Mn.f) at the spacings the floorplan uses."""
    return {f'{n}:{sp}': wide_slips(n, w, sp, r) for n, w, sp, r in
            [('M1', 0.30, m1_wide, 1.0)] + [(m, 0.39, mn_wide, 1.0) for m in METALS[1:5]] +
            [(m, 10.0, mn_huge, 10.0) for m in METALS[1:5]]}


def tie_distance():
    """Largest distance from any N+ area outside NWell to a substrate tie, to 0.05 um."""
    act = region('Activ')
    psd = db.Region(top.begin_shapes_rec(ly.layer(14, 0))).merged()
    nwell = region('NWell')
    ties = (act & psd) - nwell
    nplus = act - psd - nwell
    worst = 0.0
    for poly in nplus.each():
        one = db.Region(poly)
        lo, hi = 0.0, 40.0
        while hi - lo > 0.05:
            mid = (lo + hi) / 2
            lo, hi = (lo, mid) if (one - ties.sized(nm(mid))).is_empty() else (mid, hi)
        worst = max(worst, hi)
    return worst


def write(path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    ly.write(path)
    return top.dbbox()
