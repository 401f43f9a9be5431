"""osc_loop layout"""
import os
import sys

K = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout')
sys.path += [os.path.join(K, 'python'), os.path.join(K, 'python/pycell4klayout-api/source/python')]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

# re-centring constants
N_TAIL = 20          # tail units of 50 uA (16u/0.5u, one finger each)
C1_SIDE = 52.0       # um, cap_cmim squares
C2_SIDE = 8.40
CB_SIDE = 58.0
RB1_L = 40.0         # um, rhigh 1 um wide
RB2_L = 15.0

# fixed devices (w per finger, l, fingers)
PAIR = (10.0, 0.18, 24)      # each of M1 and M2
PAIR_GROUPS = 12             # ABBA groups along the row
TAIL = (16.0, 0.5)           # one finger a unit
FOOT = (10.0, 0.13, 6)
FS_N = (10.0, 0.13, 4)       # fast-start switches, each of the two
FS_P = (10.0, 0.13, 8)

# spacings used by construction
M1_WIDE_SP = 0.22    # M1.e: beside Metal1 wider than 0.30 um
MN_WIDE_SP = 0.24    # Mn.e: beside Metal2-5 wider than 0.39 um, run above 1 um
MN_HUGE_SP = 0.60    # Mn.f: beside Metal2-5 wider than 10 um, run above 10 um (MIM plates)
TM1_SP = 1.64        # TM1.b
TIE_MAX = 15.0       # substrate tie distance kept (LU.b allows 20 um)
RB_GAP = 4.3         # C1 to CB, where RB1 and RB2 stand

OUT = 'build/layout/osc_loop.gds'
ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell('osc_loop')
LAY = {'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'M1': (8, 0), 'V1': (19, 0), 'M2': (10, 0),
       'V2': (29, 0), 'M3': (30, 0), 'V3': (49, 0), 'M4': (50, 0), 'V4': (66, 0), 'M5': (67, 0),
       'TV1': (125, 0), 'TM1': (126, 0), 'NWell': (31, 0)}
METALS = ['M1', 'M2', 'M3', 'M4', 'M5', 'TM1']


def nm(v):
    return int(round(v * 200)) * 5


def box(layer, x1, y1, x2, y2):
    top.shapes(ly.layer(*LAY[layer])).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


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


def pcell(name, x, y, **p):
    cell = ly.create_cell(name, 'SG13_dev', p)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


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


class One(Mos):
    """One finger with its gate bar on top, run left to a riser column at x; strip 0 the source, strip 1 the drain."""

    def __init__(self, kind, x, y, w, l):
        super().__init__(kind, x + 0.6, y, w, l, 1)
        self.left, self.xj = x, x + 0.15
        self.gm1 = self.bar(0, 0, 'top')

    def gate(self, track):
        riser(self.gm1, self.xj, track)

    def drain(self, track):
        band_vias(self.strip(1, (self.y, track[1] + 0.05)), track)

    def source_vss(self):
        x = self.sx(0)
        box('M1', x - 0.08, TAP_M1[1] - 0.2, x + 0.08, self.y + 0.2)

    def source_vdd(self):
        band_vias(self.strip(0, (self.y, max(self.top, B_VDD[1])), (self.y, self.top)), B_VDD)


def riser(m1, xj, track):
    """A gate bar's Metal1 run to xj, Via1 there and a Metal2 riser up to a Metal3 track."""
    box('M1', min(m1[0], xj - 0.15), m1[1], max(m1[2], xj + 0.15), m1[3])
    vias('V1', xj - 0.095, m1[1] + 0.035, xj + 0.095, m1[3] - 0.035)
    box('M2', xj - 0.15, m1[1], xj + 0.15, track[1] + 0.05)
    band_vias(xj, track)


def ptap(x, y, length):
    pcell('ptap1', x, y, w=f'{length:.3f}u', l='1u')


def ntap(x, y, height):
    """Vertical ntap 1 um wide, its Metal1 to the VDD band through a Metal2 stub."""
    pcell('ntap1', x, y, w='1u', l=f'{height:.3f}u')
    vias('V1', x + 0.405, y + 0.17, x + 0.595, y + height - 0.17)
    box('M2', x + 0.37, y + 0.12, x + 0.63, max(y + height - 0.12, B_VDD[1]))
    band_vias(x + 0.5, B_VDD)


def band_vias(x, band, layer='V2'):
    """Via column from a stub at x into a horizontal band (y1, y2)."""
    vias(layer, x - 0.095, band[0] + 0.05, x + 0.095, band[1] - 0.05)


def straps(lo, hi):
    """Left edges of 1.5 um strap stacks spread over lo..hi (their TopMetal1 2.14 um wide, 1.64 apart)."""
    n = max(1, int((hi - lo - 1.5 + 1e-6) // (2.14 + TM1_SP)) + 1)
    assert hi - lo >= 1.5, (lo, hi)
    return [lo + (hi - lo - 1.5) * i / max(1, n - 1) for i in range(n)] if n > 1 else [(lo + hi - 1.5) / 2]


# ---------------------------------------------------------------- floorplan
# device row under the MIM row, pair under the C1-CB gap
WP, LP, NGP = PAIR
GF = 2 * NGP // PAIR_GROUPS                   # fingers in an ABBA group
assert GF % 2 == 0 and GF * PAIR_GROUPS == 2 * NGP and PAIR_GROUPS % 4 == 0
PAIR_W = 0.3 + (2 * NGP + 2) * (LP + 0.38)
WT, LT = TAIL
WF, LF, NGF = FOOT
WSW = max(FS_N[0], FS_P[0])
XV = 0.0                                   # left edge
Y_P0 = 0.0                                 # bottom ptap, the whole width
TAP_M1 = (0.03, 0.97)                      # a horizontal ptap1's Metal1, over its 1 um
YT = Y_P0 + TAP_M1[1] + M1_WIDE_SP + 0.5 + 0.47          # tail, footer and switch actives
YP = Y_P0 + TAP_M1[1] + M1_WIDE_SP + 0.5 + 0.47   # pair active: G1's buses 0.5 clear of that ptap (G1 to VSS)
Y_P1 = YT + WT + 0.47 + M1_WIDE_SP - TAP_M1[0]           # ptap over the tail units, above their dummy ties
B_TAIL = (YP, YP + 1.4)                    # pair's sources
B_VDD = (YP + 3.0, YP + 4.4)               # M1's drains; on to both PMOS groups and the VDD pin
B_TANK = (YP + WP - 1.4, YP + WP - 0.4)    # M2's drains, nearest C1
B_TAILR = (YT, YT + 1.4)                   # tail units' drains
B_FOOT = (YT + WF - 1.6, YT + WF - 0.2)    # tail units' sources and footer drains
G1_M2 = (YP - 1.0, YP - MN_WIDE_SP)        # M2 under the pair's bottom gate bus
G2_M2 = (YP + WP + MN_WIDE_SP, YP + WP + 1.2)
Y_TR = YT + WSW + 0.9                      # Metal3 tracks above the switches
NETS = ['FB', 'g2', 'VBG', 'fsn', 'FS', 'PD']
TR = {n: (Y_TR + 0.6 * i, Y_TR + 0.6 * i + 0.3) for i, n in enumerate(NETS)}
TRR = {'PD': TR['FB'], 'pdn': TR['g2']}    # the same heights beside the footer
PD_LINE = (Y_P0 + 0.25, Y_P0 + 0.55)       # PD in Metal3 over the bottom ptap, to the footer's side
VTG_LINE = (YT - 0.55, YT - 0.23)          # VTG in Metal2 under the footer, from the tail's gate bus

# left: C2, FB tab, switches, pins
c2x, c2y = XV + 0.7, Y_P0 + 0.7
x_tab = c2x + C2_SIDE + 0.6 + MN_HUGE_SP   # C1's plate comes down beside C2 (FB)
XS = x_tab + 1.2 + 0.4
fsin = One('nmos', XS, YT, 1.0, 0.13)
pdvb = One('nmos', fsin.right + 0.5, YT, 2.0, 0.13)
NW_L = pdvb.right + 0.9
ntl = NW_L + 0.5
fsip = One('pmos', ntl + 1.6, YT, 4.0, 0.13)
tgp = Mos('pmos', fsip.right + 0.75, YT, FS_P[0], FS_P[1], 2 * FS_P[2])
NW_R = tgp.right + 0.41
tgn = Mos('nmos', NW_R + 0.9, YT, FS_N[0], FS_N[1], 2 * FS_N[2])
X_PD = tgn.right + 1.2                     # pin columns: PD down to its line, FB, G1, g2's riser
X_FB = X_PD + 0.9
X_G1 = X_FB + 0.9
X_G2 = X_G1 + 0.8
XP_MIN = X_G2 + 0.6
# MIM row: C1, RB1 and RB2, CB
c1x = max(XV + 0.7, XP_MIN + 4.5 - C1_SIDE)     # C1 over the pair's left end, room for TANK straps
c1r = c1x + C1_SIDE
x_rb1 = c1r + 0.3
x_rb2 = x_rb1 + 2.5
cbx = c1r + RB_GAP
assert x_rb2 + 1.2 <= cbx
cbr = cbx + CB_SIDE
XP = max(XP_MIN, cbx + 4.0 - PAIR_W)
XR = XP + PAIR_W
assert c1x - 0.6 <= x_tab and x_tab + 1.2 <= c1r + 0.6
YM = max(Y_P1 + 0.76, c2y + C2_SIDE + 0.6 + 2 * MN_HUGE_SP)    # MIM bottoms; CB's plate over the upper ptap
Y_RB = YM + 0.5

# ---------------------------------------------------------------- pair
pair = Mos('nmos', XP, YP, WP, LP, 2 * NGP + 2)
for k in range(2 * NGP + 3):
    if k % 2 == 1 or k in (0, 2 * NGP + 2):
        band = B_TAIL
    else:
        band = B_VDD if 'ABBA'[((k - 2) // GF) % 4] == 'A' else B_TANK
    band_vias(pair.strip(k, band), band)
g1_m1, g2_m1 = [], []
for j in range(PAIR_GROUPS):
    side = 'bot' if 'ABBA'[j % 4] == 'A' else 'top'
    (g1_m1 if side == 'bot' else g2_m1).append(pair.bar(GF * j + 1, GF * j + GF, side))
pair.dummy(0, 0)
pair.dummy(2 * NGP + 1, 2 * NGP + 2)
box('M1', g1_m1[0][0], g1_m1[0][1], g1_m1[-1][2], g1_m1[0][3])
box('M1', g2_m1[0][0], g2_m1[0][1], g2_m1[-1][2], g2_m1[0][3])
box('M2', X_G1 - 0.3, G1_M2[0], g1_m1[-1][2], G1_M2[1])
box('M2', X_G2 - 0.15, G2_M2[0], XR - 0.1, G2_M2[1])
vias('V1', g1_m1[0][0] + 0.05, G1_M2[1] - 0.2, g1_m1[-1][2] - 0.05, G1_M2[1] - 0.01)
vias('V1', g2_m1[0][0] + 0.05, G2_M2[0] + 0.01, g2_m1[-1][2] - 0.05, G2_M2[0] + 0.2)
box('M3', XP, B_TANK[0], XR, B_TANK[1])

# ---------------------------------------------------------------- tail row: tail units, then the footer
tail = Mos('nmos', XR + 1.0, YT, WT, LT, N_TAIL + 2)
for k in range(N_TAIL + 3):
    kk = min(max(k, 1), N_TAIL + 1)                      # the dummies take their inner neighbour's net
    band = B_FOOT if kk % 2 == 1 else B_TAILR
    band_vias(tail.strip(k, band), band)
vtg = tail.bar(1, N_TAIL, 'bot')
x_vj = tail.right + 0.8
box('M1', vtg[0], vtg[1], x_vj + 0.15, vtg[3])
vias('V1', x_vj - 0.095, vtg[1] + 0.035, x_vj + 0.095, vtg[3] - 0.035)
tail.dummy(0, 0)
tail.dummy(N_TAIL + 1, N_TAIL + 2)
foot = Mos('nmos', tail.right + 1.6, YT, WF, LF, NGF + 2)
for k in range(NGF + 3):
    if k % 2 == 0 and 0 < k < NGF + 2:
        band_vias(foot.strip(k, B_FOOT), B_FOOT)
    else:                                                  # sources in Metal1 straight down to the ptap
        box('M1', foot.sx(k) - 0.08, TAP_M1[1] - 0.2, foot.sx(k) + 0.08, YT + 0.2)
foot.dummy(0, 0, 1, 'bot')
foot.dummy(NGF + 1, NGF + 2, NGF + 1, 'bot')
pdn_bar = foot.bar(1, NGF, 'top')
box('M3', XP, min(B_TAIL[0], B_TAILR[0]), tail.right, max(B_TAIL[1], B_TAILR[1]))
box('M3', tail.x, B_FOOT[0], foot.right, B_FOOT[1])
box('M2', x_vj - 0.15, VTG_LINE[0], x_vj + 0.15, VTG_LINE[1])
# VSS column between the pair and the tail units, from the bottom ptap to the upper one
box('M1', XR + 0.35, Y_P0 + 0.5, XR + 0.65, Y_P1 + 0.5)
ptap(XR, Y_P1, tail.right + 0.3 - XR)

# ---------------------------------------------------------------- switch group (left)
# transmission gates: g2 half, FB half
for dev, half in ((tgn, FS_N[2]), (tgp, FS_P[2])):
    for k in range(2 * half + 1):
        net = 'VBG' if k % 2 == 0 else ('g2' if k < half else 'FB')
        x = dev.strip(k, (dev.top - 2.0, TR[net][1] + 0.05), (dev.top - 2.0, dev.top))
        band_vias(x, TR[net])
riser(tgn.bar(0, 2 * FS_N[2] - 1, 'top'), tgn.right + 0.45, TR['FS'])
riser(tgp.bar(0, 2 * FS_P[2] - 1, 'top'), tgp.right + 0.45, TR['fsn'])
fsin.gate(TR['FS'])
fsin.drain(TR['fsn'])
fsin.source_vss()
fsip.gate(TR['FS'])
fsip.drain(TR['fsn'])
fsip.source_vdd()
pdvb.gate(TR['PD'])
pdvb.drain(TR['VBG'])
pdvb.source_vss()
ntap(ntl, YT, WSW)
box('NWell', NW_L, YT - 0.4, NW_R, YT + WSW + 0.4)
# pin columns
box('M4', X_FB - 0.18, Y_P0, X_FB + 0.18, YM + 2.0)
vias('V4', X_FB - 0.13, YM - 0.5, X_FB + 0.13, YM + 1.9)
band_vias(X_FB, TR['FB'], 'V3')
stack(X_G1 - 0.3, G1_M2[0], X_G1 + 0.3, G1_M2[1], 'M2', 'M4')
box('M4', X_G1 - 0.18, Y_P0, X_G1 + 0.18, G1_M2[1])
box('M2', X_G2 - 0.15, G2_M2[0], X_G2 + 0.15, TR['g2'][1] + 0.05)
band_vias(X_G2, TR['g2'])
box('M4', X_PD - 0.18, PD_LINE[0], X_PD + 0.18, TR['PD'][1])
band_vias(X_PD, TR['PD'], 'V3')
band_vias(X_PD, PD_LINE, 'V3')
x_vd = x_rb1 + 1.75                         # VBG's drop from the resistors in the gap
ends = {'FB': (tgp.sx(FS_P[2] + 1), X_FB), 'g2': (tgp.sx(1), X_G2), 'VBG': (XV + 0.25, x_vd),
        'fsn': (fsin.sx(1), tgp.right + 0.45), 'FS': (XV + 0.25, tgn.right + 0.45), 'PD': (XV + 0.25, X_PD)}
for net, (x1, x2) in ends.items():
    box('M3', x1 - 0.25, TR[net][0], x2 + 0.25, TR[net][1])

# ---------------------------------------------------------------- PD group (right)
X_PDR = foot.right + 0.6                    # PD up from its line
x_pdj = X_PDR + 0.6                         # footer gate riser
riser(pdn_bar, x_pdj, TRR['pdn'])
pdvt = One('nmos', x_pdj + 0.5, YT, 1.0, 0.13)
pdin = One('nmos', pdvt.right + 0.5, YT, 1.0, 0.13)
pdip = One('pmos', pdin.right + 1.2, YT, 2.0, 0.2)
ntr = pdip.right + 0.6
for dev in (pdvt, pdin, pdip):
    dev.gate(TRR['PD'])
pdvt.strip(1, (VTG_LINE[0], pdvt.top), (pdvt.y, pdvt.top))
pdin.drain(TRR['pdn'])
pdip.drain(TRR['pdn'])
pdvt.source_vss()
pdin.source_vss()
pdip.source_vdd()
ntap(ntr, YT, B_VDD[1] - YT + 0.2)
box('NWell', pdip.x - 0.41, YT - 0.4, ntr + 1.5, B_VDD[1] + 0.6)
box('M4', X_PDR - 0.18, PD_LINE[0], X_PDR + 0.18, TRR['PD'][1])
band_vias(X_PDR, TRR['PD'], 'V3')
band_vias(X_PDR, PD_LINE, 'V3')
box('M3', X_PDR - 0.25, TRR['PD'][0], pdip.xj + 0.25, TRR['PD'][1])
box('M3', x_pdj - 0.25, TRR['pdn'][0], pdip.sx(1) + 0.25, TRR['pdn'][1])
box('M3', X_PD - 0.25, PD_LINE[0], X_PDR + 0.25, PD_LINE[1])
W = max(cbr + 0.6, ntr + 2.0)
box('M2', x_vj - 0.15, VTG_LINE[0], W, VTG_LINE[1])
box('M3', ntl, B_VDD[0], W, B_VDD[1])
ptap(XV, Y_P0, W - XV)

# ---------------------------------------------------------------- MIMs
def cmim(x, y, side):
    pcell('cmim', x, y, w=f'{side:.3f}u', l=f'{side:.3f}u')


cmim(c1x, YM, C1_SIDE)
cmim(cbx, YM, CB_SIDE)
cmim(c2x, c2y, C2_SIDE)
# CB's bottom plate to VSS: stack on the upper ptap
x_cbv = max(XR + 2.0, cbx)
stack(x_cbv, Y_P1 + 0.16, x_cbv + 1.0, Y_P1 + 0.84, 'M1', 'M5')
box('M5', x_cbv, Y_P1 + 0.16, x_cbv + 1.0, YM - 0.3)
# C2's bottom plate to VSS: stack on the bottom ptap
stack(c2x + 1.0, Y_P0 + 0.16, c2x + 2.0, Y_P0 + 0.84, 'M1', 'M5')
# FB: C1's plate down beside C2, TopVia1 to C2's top plate
ty1 = c2y + C2_SIDE - 0.15 - 0.42
ty0 = ty1 - 1.26
box('M5', x_tab, ty0 - 0.3, x_tab + 1.2, YM - 0.3)
vias('TV1', x_tab + 0.39, ty0, x_tab + 0.81, ty1, 0.42, 0.42, 0.42)
box('TM1', c2x + C2_SIDE - 0.5, ty0 - 0.42, x_tab + 1.23, ty1 + 0.42)
# TANK: the pair's drain band up into C1's top plate
for x in straps(XP + 0.62, c1r - 0.47):
    stack(x, B_TANK[0], x + 1.5, B_TANK[1], 'M3', 'TM1')
    box('TM1', x - 0.32, B_TANK[0] - 0.32, x + 1.82, YM + 1.0)
# g2: the pair's upper gate bus up into CB's top plate
for x in straps(max(XP, cbx) + 0.5, XR - 0.3):
    stack(x, G2_M2[0], x + 1.5, G2_M2[1], 'M2', 'TM1')
    box('TM1', x - 0.32, G2_M2[0] - 0.32, x + 1.82, YM + 1.0)

# ---------------------------------------------------------------- resistors in the gap
for x, length in ((x_rb1, RB1_L), (x_rb2, RB2_L)):
    pcell('rhigh', x, Y_RB, w='1u', l=f'{length:.3f}u', b='0')
    for y1, y2 in ((Y_RB - 0.41, Y_RB - 0.15), (Y_RB + length + 0.15, Y_RB + length + 0.41)):
        box('M1', x + 0.02, y1, x + 0.98, y2)
        vias('V1', x + 0.07, y1 + 0.035, x + 0.93, y2 - 0.035)
        box('M2', x + 0.02, y1, x + 0.98, y2)
# RB1's top into C1's plate (FB)
yt = Y_RB + RB1_L
stack(x_rb1 + 0.2, yt - 0.25, x_rb1 + 0.8, yt + 0.41, 'M2', 'M4')
box('M4', c1r - 0.4, yt - 0.25, x_rb1 + 0.8, yt + 0.41)
vias('V4', c1r - 0.35, yt - 0.2, c1r + 0.5, yt + 0.36)
# VBG: RB1's bottom and RB2's top joined between them, down to the VBG track
box('M2', x_rb1 + 0.02, Y_RB - 0.41, x_vd + 0.15, Y_RB - 0.15)
box('M2', x_vd - 0.15, Y_RB - 0.95, x_vd + 0.15, Y_RB + RB2_L + 0.41)
box('M2', x_vd - 0.15, Y_RB + RB2_L + 0.15, x_rb2 + 0.98, Y_RB + RB2_L + 0.41)
stack(x_vd - 0.3, Y_RB - 0.95, x_vd + 0.3, Y_RB - 0.15, 'M2', 'M4')
box('M4', x_vd - 0.18, TR['VBG'][0], x_vd + 0.18, Y_RB - 0.15)
band_vias(x_vd, TR['VBG'], 'V3')
# g2: RB2's bottom down to the pair's upper gate bus
stack(x_rb2 + 0.2, Y_RB - 0.95, x_rb2 + 0.8, Y_RB - 0.15, 'M2', 'M4')
box('M4', x_rb2 + 0.32, G2_M2[0], x_rb2 + 0.68, Y_RB - 0.15)
stack(x_rb2 + 0.2, G2_M2[0], x_rb2 + 0.8, G2_M2[1], 'M2', 'M4')

# ---------------------------------------------------------------- labels
label('M1', 'VSS', XV + 0.45, Y_P0 + 0.5)
label('M3', 'VDD', W - 0.3, (B_VDD[0] + B_VDD[1]) / 2)
label('TM1', 'TANK', (c1x + c1r) / 2, YM + C1_SIDE - 1.0)
label('M4', 'G1', X_G1, Y_P0 + 0.2)
label('M4', 'FB', X_FB, Y_P0 + 0.2)
for net in ('VBG', 'PD', 'FS'):
    label('M3', net, XV + 0.3, (TR[net][0] + TR[net][1]) / 2)
label('M2', 'VTG', W - 0.3, (VTG_LINE[0] + VTG_LINE[1]) / 2)
label('M3', 'tail', XP + 1.0, (B_TAIL[0] + B_TAIL[1]) / 2)
label('M2', 'g2', XP + 3.0, (G2_M2[0] + G2_M2[1]) / 2)
label('M3', 'foot', tail.x + 1.0, (B_FOOT[0] + B_FOOT[1]) / 2)

# ---------------------------------------------------------------- checks by construction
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


slips = {f'{n}:{sp}': wide_slips(n, w, sp, r) for n, w, sp, r in
         [('M1', 0.30, M1_WIDE_SP, 1.0)] + [(m, 0.39, MN_WIDE_SP, 1.0) for m in METALS[1:5]] +
         [(m, 10.0, MN_HUGE_SP, 10.0) for m in METALS[1:5]]}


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
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
bb = top.dbbox()
print(f'osc_loop: {bb.width():.2f} x {bb.height():.2f} um = {bb.area():.0f} um2, written to {OUT}')
print(f'floorplan: MIM row C1 {C1_SIDE}u x {c1x:.2f} | RB1 {RB1_L}u, RB2 {RB2_L}u x {x_rb1:.2f}, {x_rb2:.2f} | CB {CB_SIDE}u x {cbx:.2f}, '
      f'at y {YM:.2f}; device row at y {YT:.2f}: C2 {C2_SIDE}u x {c2x:.2f} | switches x {XS:.2f}..{tgn.right:.2f} | '
      f'G1, FB pins x {X_G1:.2f}, {X_FB:.2f} | pair ABBA {PAIR_GROUPS} groups of {GF} fingers + 2 dummies x {XP:.2f}..{XR:.2f} | '
      f'tail {N_TAIL} units x {tail.x:.2f}..{tail.right:.2f} | footer {NGF} fingers | PD group to x {ntr + 1.0:.2f}')
print(f'largest substrate-tie distance = {worst:.2f} um (kept under {TIE_MAX}, LU.b 20)')
print(f'wide-line spacings used: M1 {M1_WIDE_SP} beside > 0.30 um; M2-M5 {MN_WIDE_SP} beside > 0.39 um; '
      f'{MN_HUGE_SP} beside > 10 um (MIM plates); TopMetal1 {TM1_SP}; places nearer: {sum(slips.values())}')
assert worst <= TIE_MAX
