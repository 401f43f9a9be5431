"""osc_loop layout"""
import os
import sys

K = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout')
sys.path += [os.path.join(K, 'python'), os.path.join(K, 'python/pycell4klayout-api/source/python')]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

# re-centring constants
N_TAIL = 20          # tail units of 50 uA (16u/0.5u, 2 fingers each)
C1_SIDE = 52.0       # um, cap_cmim squares
C2_SIDE = 12.9
CB_SIDE = 58.0
RB1_L = 40.0         # um, rhigh 1 um wide
RB2_L = 15.0

# fixed devices (w per finger, l, fingers)
PAIR = (5.0, 0.18, 50)
TAIL = (8.0, 0.5)
FOOT = (3.0, 0.13, 20)

# spacings used by construction
M1_WIDE_SP = 0.22    # M1.e: beside Metal1 wider than 0.30 um
MN_WIDE_SP = 0.24    # Mn.e: beside Metal2-5 wider than 0.39 um, run above 1 um
MN_HUGE_SP = 0.60    # Mn.f: beside Metal2-5 wider than 10 um, run above 10 um (MIM plates)
TM1_SP = 1.64        # TM1.b
TIE_MAX = 15.0       # substrate tie distance kept (LU.b allows 20 um)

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

    def dummy(self, kg, ks):
        """Tie dummy gate kg to its outer strip ks on top (gate, source and drain on one net)."""
        m1 = self.bar(kg, kg, 'top')
        x = self.sx(ks)
        box('M1', x - 0.105, self.top, x + 0.105, m1[3])
        box('M1', min(x - 0.105, m1[0]), m1[1], max(x + 0.105, m1[2]), m1[3])


def ptap(x, y, length):
    pcell('ptap1', x, y, w=f'{length:.3f}u', l='1u')


def band_vias(x, band, layer='V2'):
    """Via column from a stub at x into a horizontal band (y1, y2)."""
    vias(layer, x - 0.095, band[0] + 0.05, x + 0.095, band[1] - 0.05)


# ---------------------------------------------------------------- floorplan
WP, LP, NGP = PAIR
PAIR_W = 0.3 + (2 * NGP + 2) * (LP + 0.38)
XV = 0.0                                   # VSS column, left edge
Y_P0 = 0.0                                 # bottom ptap
YT = 1.8                                   # tail, footer and NMOS switch actives
TAP_M1 = (0.03, 0.97)                      # a horizontal ptap1's Metal1, over its 1 um
Y_P1 = YT + TAIL[0] + 0.47 + M1_WIDE_SP - TAP_M1[0]      # ptap between rows, above the dummy ties
YP = Y_P1 + TAP_M1[1] + M1_WIDE_SP + 0.5 + 0.47   # pair active: G1's buses 0.5 clear of that ptap (G1 to VSS)
YM = YP + 6.2 + MN_HUGE_SP + 0.6           # MIM bottoms: g2 pads, M5 spacing, MIM.c
cbx = XV + 0.1                             # CB's MIM left
c1x = cbx + CB_SIDE + 2.0                  # C1's MIM left (M5 plates 0.8 apart, TM1 1.92)
c1r = c1x + C1_SIDE
XR = c1r - 0.4                             # pair's right end (C1's FB tab over X_FB)
XP = XR - PAIR_W
if XP < XV + 2.0:
    shift = XV + 2.0 - XP
    XP, XR, c1x, c1r = XP + shift, XR + shift, c1x + shift, c1r + shift
X_G1, X_FB, X_G2, X_VTG, X_PDN = (XR + 0.8 + 0.9 * i for i in range(5))   # gap column, G1 and FB pins at the bottom
XS = X_PDN + 1.0                           # switch block
c2x = c1r + 4.1                            # C2's MIM left
x_rb1 = c2x + C2_SIDE + 1.6
x_rb2 = x_rb1 + 2.5
x_vbg = x_rb2 + 2.0

# ---------------------------------------------------------------- pair
pair = Mos('nmos', XP, YP, WP, LP, 2 * NGP + 2)
B_TAIL, B_VDD, B_TANK = (YP, YP + 1.4), (YP + 1.7, YP + 3.0), (YP + 3.62, YP + 4.62)   # TANK clear of VDD and g2
for k in range(2 * NGP + 3):
    if k % 2 == 1 or k in (0, 2 * NGP + 2):
        band = B_TAIL
    else:
        band = B_VDD if 'ABBA'[(k // 2 - 1) % 4] == 'A' else B_TANK
    band_vias(pair.strip(k, band), band)
g1_m1, g2_m1 = [], []
for j in range(NGP):
    side = 'bot' if 'ABBA'[j % 4] == 'A' else 'top'
    (g1_m1 if side == 'bot' else g2_m1).append(pair.bar(2 * j + 1, 2 * j + 2, side))
pair.dummy(0, 0)
pair.dummy(2 * NGP + 1, 2 * NGP + 2)
box('M1', g1_m1[0][0], g1_m1[0][1], g1_m1[-1][2], g1_m1[0][3])
box('M1', g2_m1[0][0], g2_m1[0][1], g2_m1[-1][2], g2_m1[0][3])
G1_M2 = (YP - 1.0, YP - MN_WIDE_SP)            # M2 over the gate buses, clear of the drain/source stubs
G2_M2 = (YP + WP + MN_WIDE_SP, YP + 6.2)
box('M2', g1_m1[0][0], G1_M2[0], X_G1 + 0.3, G1_M2[1])
box('M2', min(g2_m1[0][0], cbx + 2.0), G2_M2[0], X_G2 + 0.3, G2_M2[1])   # reaches under CB
vias('V1', g1_m1[0][0] + 0.05, G1_M2[1] - 0.2, g1_m1[-1][2] - 0.05, G1_M2[1] - 0.01)
vias('V1', g2_m1[0][0] + 0.05, G2_M2[0] + 0.01, g2_m1[-1][2] - 0.05, G2_M2[0] + 0.2)
box('M3', XP, B_TAIL[0], XR, B_TAIL[1])
box('M3', XP, B_TANK[0], XR, B_TANK[1])
box('M3', XP, B_VDD[0], XR, B_VDD[1])

# ---------------------------------------------------------------- tail row: footer, gap, tail units
wft, lt = TAIL
tail_w = 0.3 + (2 * N_TAIL + 2) * (lt + 0.38)
wff, lf, ngf = FOOT
foot_w = 0.3 + (ngf + 2) * (lf + 0.38)
tail = Mos('nmos', XR - tail_w, YT, wft, lt, 2 * N_TAIL + 2)
foot = Mos('nmos', tail.x - 1.6 - foot_w, YT, wff, lf, ngf + 2)
B_FOOT, B_TAILR = (YT, YT + 1.35), (YT + 1.65, YT + wft)
for k in range(2 * N_TAIL + 3):
    band = B_TAILR if (k % 2 == 0 and 0 < k < 2 * N_TAIL + 2) else B_FOOT
    band_vias(tail.strip(k, band), band)
vtg = tail.bar(1, 2 * N_TAIL, 'bot')
box('M1', vtg[0], vtg[1], X_VTG + 0.2, vtg[3])
tail.dummy(0, 0)
tail.dummy(2 * N_TAIL + 1, 2 * N_TAIL + 2)
for k in range(ngf + 3):
    if k % 2 == 0 and 0 < k < ngf + 2:
        band_vias(foot.strip(k, B_FOOT), B_FOOT)
    else:
        foot.strip(k, (Y_P0 + 0.16, foot.top), (YT, foot.top))
        vias('V1', foot.sx(k) - 0.095, Y_P0 + 0.21, foot.sx(k) + 0.095, Y_P0 + 0.79)
pdn_bus = foot.bar(1, ngf, 'bot')
x_pj = foot.right + 0.5
box('M1', pdn_bus[0], pdn_bus[1], x_pj + 0.2, pdn_bus[3])
foot.dummy(0, 0)
foot.dummy(ngf + 1, ngf + 2)
box('M3', foot.x, B_FOOT[0], XR, B_FOOT[1])
box('M3', tail.x, B_TAILR[0], XR, B_TAILR[1])
# pdn: footer gate bus down to an M2 line over the bottom ptap
box('M2', x_pj - 0.15, Y_P0 + 0.2, x_pj + 0.15, pdn_bus[3])
vias('V1', x_pj - 0.095, pdn_bus[1] + 0.035, x_pj + 0.095, pdn_bus[3] - 0.035)
box('M2', x_pj - 0.15, Y_P0 + 0.2, X_PDN + 0.2, Y_P0 + 0.6)
# tail: risers from the tail units to the pair's tail band
xs = tail.x + 1.0
while xs + 1.0 <= XR - 0.5:
    box('M4', xs, B_TAILR[0], xs + 1.0, B_TAIL[1])
    vias('V3', xs + 0.05, B_TAILR[0] + 0.05, xs + 0.95, B_TAILR[1] - 0.05)
    vias('V3', xs + 0.05, B_TAIL[0] + 0.05, xs + 0.95, B_TAIL[1] - 0.05)
    xs += 3.0

# ---------------------------------------------------------------- ptaps and VSS column
ptap(XV, Y_P1, XR - XV)
box('M1', XV, Y_P0 + 0.16, XV + 0.9, YP + 6.2)
stack(XV, YP + 5.3, XV + 0.9, YP + 6.2, 'M1', 'M5')

# ---------------------------------------------------------------- MIMs
def cmim(x, y, side):
    pcell('cmim', x, y, w=f'{side:.3f}u', l=f'{side:.3f}u')


cmim(cbx, YM, CB_SIDE)
cmim(c1x, YM, C1_SIDE)
cmim(c2x, YM, C2_SIDE)
box('M5', XV, YP + 5.3, XV + 0.9, YM)                         # CB bottom plate to VSS
# g2: CB's top plate down to the g2 bus
lo, hi = cbx + 2.0, min(cbx + CB_SIDE, XR) - 2.0
for i in range(3):
    x = lo + (hi - lo - 1.5) * i / 2
    stack(x, YP + 5.45, x + 1.5, YP + 6.2, 'M2', 'TM1')
    box('TM1', x - 0.32, YP + 5.13, x + 1.82, YM + 1.0)          # into the PCell's inset top plate
# TANK: the pair's drains up to C1's top plate
lo, hi = max(c1x, XP) + 2.0, min(c1r, XR) - 2.0
for i in range(4):
    x = lo + (hi - lo - 1.5) * i / 3
    stack(x, B_TANK[0], x + 1.5, B_TANK[1], 'M3', 'TM1')
    box('TM1', x - 0.32, B_TANK[0] - 0.32, x + 1.82, YM + 1.0)
# FB: C1's bottom plate tab, TopVia1 to C2's top plate, Via4 to the FB drop
tab = min(3.0, C2_SIDE)
box('M5', c1r, YM, c1r + 2.9, YM + tab)
vias('TV1', c1r + 2.15, YM + 0.1, c1r + 2.57, YM + tab - 0.1, 0.42, 0.42, 0.42)
box('TM1', c1r + 0.08 + TM1_SP, YM - 0.04, c2x + 1.0, YM + tab)
box('M4', X_FB - 0.3, YM + 0.1, X_FB + 0.3, YM + tab - 0.1)
vias('V4', X_FB - 0.25, YM + 0.15, X_FB + 0.25, YM + tab - 0.15)
# C2's bottom plate to VSS (drop to the bottom ptap)
x_c2v = XS + 7.0
box('M5', x_c2v - 0.45, YM - 2.0, x_c2v + 0.45, YM - 0.6)
stack(x_c2v - 0.45, YM - 2.0, x_c2v + 0.45, YM - 1.2, 'M4', 'M5')
box('M4', x_c2v - 0.18, Y_P0 + 0.16, x_c2v + 0.18, YM - 1.2)
stack(x_c2v - 0.2, Y_P0 + 0.16, x_c2v + 0.2, Y_P0 + 0.84, 'M1', 'M4')

# ---------------------------------------------------------------- switch block
# tracks in the channel between the NMOS row (gates on top) and the PMOS row (gates below)
NETS = ['VTG', 'pdn', 'FB', 'VBG', 'g2', 'fsn', 'FS', 'PD']
TR = {n: (5.0 + 0.6 * i, 5.3 + 0.6 * i) for i, n in enumerate(NETS)}
YN_TOP, YPM = YT + 5.0, 8.0
fs1p = Mos('pmos', XS, YPM, 5.0, 0.13, 16)
fs2p = Mos('pmos', fs1p.right + 1.2, YPM, 5.0, 0.13, 16)
fsip = Mos('pmos', fs2p.right + 1.6, YPM, 4.0, 0.13, 1)
pdip = Mos('pmos', fsip.right + 1.6 - 0.07, YPM, 2.0, 0.2, 1)
fs1n = Mos('nmos', XS, YT, 5.0, 0.13, 8)
fs2n = Mos('nmos', fs2p.x, YT, 5.0, 0.13, 8)
fsin = Mos('nmos', fsip.x, YN_TOP - 1.0, 1.0, 0.13, 1)
pdin = Mos('nmos', pdip.x + 0.07, YN_TOP - 1.0, 1.0, 0.13, 1)
pdvt = Mos('nmos', pdin.right + 1.6, YN_TOP - 1.0, 1.0, 0.13, 1)
pdvb = Mos('nmos', pdvt.right + 1.2, YN_TOP - 2.0, 2.0, 0.13, 1)
SW_R = pdvb.right
Y_NT = YPM + 5.0 + 0.45                      # ntap
STUB = (5.75, 9.05)
for n_dev, p_dev, other in ((fs1n, fs1p, 'FB'), (fs2n, fs2p, 'g2')):
    for k in range(17):
        net = 'VBG' if k % 2 == 0 else other
        x = p_dev.strip(k, (STUB[0] if k <= 8 else 6.15, STUB[1]), (YPM, STUB[1]))
        if k <= 8:
            n_dev.strip(k, (STUB[0], YN_TOP), (STUB[0], YN_TOP))
        band_vias(x, TR[net])
for n_dev, p_dev, net in ((fsin, fsip, 'fsn'), (pdin, pdip, 'pdn')):
    x = n_dev.strip(1, (min(STUB[0], TR[net][0] - 0.05), STUB[1]), (n_dev.y, n_dev.top))
    p_dev.strip(1, (YPM, STUB[1]), (YPM, STUB[1]))
    band_vias(x, TR[net])
for dev, net in ((pdvt, 'VTG'), (pdvb, 'VBG')):
    x = dev.strip(1, (min(dev.y, TR[net][0] - 0.05), max(dev.top, TR[net][1] + 0.05)), (dev.y, dev.top))
    band_vias(x, TR[net])
for dev in (fsin, pdin, pdvt, pdvb):                              # sources to the bottom ptap
    x = dev.strip(0, (Y_P0 + 0.16, dev.top), (dev.y, dev.top))
    vias('V1', x - 0.095, Y_P0 + 0.21, x + 0.095, Y_P0 + 0.79)
for dev in (fsip, pdip):                                          # sources to the ntap
    dev.strip(0, (dev.y, Y_NT + 0.84), (dev.y, dev.top))
# gate buses
nb = [fs1n.bar(0, 7, 'top'), fs2n.bar(0, 7, 'top'), fsin.bar(0, 0, 'top')]
x_fsj = fsin.right + 0.5
box('M1', nb[0][0], nb[0][1], x_fsj + 0.2, nb[0][3])
pb = [pdin.bar(0, 0, 'top'), pdvt.bar(0, 0, 'top'), pdvb.bar(0, 0, 'top')]
x_pdj = pdin.right + 0.5
box('M1', pb[0][0], pb[0][1], pb[-1][2], pb[0][3])
fb1, fb2 = fs1p.bar(0, 15, 'bot'), fs2p.bar(0, 15, 'bot')
x_fnj = fs2p.right + 0.5
box('M1', fb1[0], fb1[1], x_fnj + 0.2, fb1[3])
fsb = fsip.bar(0, 0, 'bot')
box('M1', fsb[0], fsb[1], x_fsj + 0.2, fsb[3])
pdb = pdip.bar(0, 0, 'bot')
box('M1', pdb[0], pdb[1], x_pdj + 0.2, pdb[3])
for x, ys, net in ((x_fsj, (nb[0][1], fsb[3]), 'FS'), (x_pdj, (pb[0][1], pdb[3]), 'PD'), (x_fnj, (fb1[1], fb1[3]), 'fsn')):
    y1, y2 = min(ys[0], TR[net][0]) - 0.05, max(ys[1], TR[net][1]) + 0.05
    box('M2', x - 0.15, y1, x + 0.15, y2)
    band_vias(x, TR[net])
    for m1 in ((nb[0], fsb) if net == 'FS' else (pb[0], pdb) if net == 'PD' else (fb1,)):
        vias('V1', x - 0.095, m1[1] + 0.035, x + 0.095, m1[3] - 0.035)
# ntap, VDD strip and NWell
pcell('ntap1', XS - 0.3, Y_NT, w=f'{SW_R - XS + 0.6:.3f}u', l='1u')
box('M2', XS - 0.2, Y_NT + 0.16, SW_R + 0.2, Y_NT + 0.84)
vias('V1', XS - 0.15, Y_NT + 0.21, SW_R + 0.15, Y_NT + 0.79)
box('NWell', XS - 0.6, YPM - 0.31, pdip.right + 0.4, Y_NT + 1.24)
# ---------------------------------------------------------------- resistors
Y_RB = YP + 5.9
for x, length in ((x_rb1, RB1_L), (x_rb2, RB2_L)):
    pcell('rhigh', x, Y_RB, w='1u', l=f'{length:.3f}u', b='0')
    for y1, y2 in ((Y_RB - 0.41, Y_RB - 0.15), (Y_RB + length + 0.15, Y_RB + length + 0.41)):
        box('M1', x + 0.02, y1, x + 0.98, y2)
        vias('V1', x + 0.07, y1 + 0.035, x + 0.93, y2 - 0.035)
        box('M2', x + 0.02, y1, x + 0.98, y2)
# tops to the VBG drop
for x, length in ((x_rb1, RB1_L), (x_rb2, RB2_L)):
    y1, y2 = Y_RB + length + 0.15, Y_RB + length + 0.41
    box('M2', x + 0.02, y1 - 0.2, x_vbg + 0.3, y2)
    stack(x_vbg - 0.3, y1 - 0.2, x_vbg + 0.3, y2, 'M2', 'M4')
box('M4', x_vbg - 0.18, TR['VBG'][0], x_vbg + 0.18, Y_RB + RB1_L + 0.41)
band_vias(x_vbg, TR['VBG'], 'V3')
# RB2's bottom to the g2 track
yb1, yb2 = Y_RB - 0.61, Y_RB - 0.15
stack(x_rb2 + 0.2, yb1, x_rb2 + 0.8, yb2, 'M2', 'M4')
box('M2', x_rb2 + 0.02, yb1, x_rb2 + 0.98, yb2)
box('M4', x_rb2 + 0.32, TR['g2'][0], x_rb2 + 0.68, yb2)
band_vias(x_rb2 + 0.5, TR['g2'], 'V3')

# ---------------------------------------------------------------- G1 and FB pins side by side at the bottom edge
W = max(SW_R, x_vbg + 0.5) + 1.0
stack(X_G1 - 0.3, G1_M2[0], X_G1 + 0.3, G1_M2[1], 'M2', 'M4')
box('M4', X_G1 - 0.18, Y_P0, X_G1 + 0.18, G1_M2[1])
box('M4', X_FB - 0.18, Y_P0, X_FB + 0.18, YM + tab - 0.1)
band_vias(X_FB, TR['FB'], 'V3')
# RB1's bottom to the FB track
stack(x_rb1 + 0.2, Y_RB - 0.61, x_rb1 + 0.8, Y_RB - 0.15, 'M2', 'M4')
box('M4', x_rb1 + 0.32, TR['FB'][0], x_rb1 + 0.68, Y_RB - 0.15)
band_vias(x_rb1 + 0.5, TR['FB'], 'V3')
# g2: track up to the pair's g2 bus
box('M4', X_G2 - 0.18, TR['g2'][0], X_G2 + 0.18, G2_M2[1])
band_vias(X_G2, TR['g2'], 'V3')
stack(X_G2 - 0.3, G2_M2[0] + 0.2, X_G2 + 0.3, G2_M2[1], 'M2', 'M4')
# VTG: track down to the tail gate bus
box('M4', X_VTG - 0.18, vtg[1] - 0.1, X_VTG + 0.18, TR['VTG'][1])
band_vias(X_VTG, TR['VTG'], 'V3')
stack(X_VTG - 0.2, vtg[1] - 0.06, X_VTG + 0.2, vtg[3] + 0.06, 'M2', 'M4')
vias('V1', X_VTG - 0.095, vtg[1] + 0.035, X_VTG + 0.095, vtg[3] - 0.035)
# pdn: track down to the M2 line to the footer
box('M4', X_PDN - 0.18, Y_P0 + 0.2, X_PDN + 0.18, TR['pdn'][1])
band_vias(X_PDN, TR['pdn'], 'V3')
stack(X_PDN - 0.2, Y_P0 + 0.2, X_PDN + 0.2, Y_P0 + 0.6, 'M2', 'M4')
# tracks
ends = {'VTG': (X_VTG, W), 'pdn': (X_PDN, SW_R), 'FB': (X_FB, max(SW_R, x_rb1 + 0.8)), 'VBG': (XS, W),
        'g2': (X_G2, max(SW_R, x_rb2 + 0.8)), 'fsn': (XS, SW_R), 'FS': (XS, W), 'PD': (XS, W)}
for net, (x1, x2) in ends.items():
    box('M3', x1 - 0.25, TR[net][0], x2, TR[net][1])
# VDD band over the gap column and the PMOS row to the edge, down to the ntap strip
box('M3', XR, B_VDD[0], W, B_VDD[1])
box('M3', XS - 0.2, Y_NT + 0.16, SW_R + 0.2, B_VDD[1])
vias('V2', XS - 0.15, Y_NT + 0.21, SW_R + 0.15, Y_NT + 0.79)
ptap(XV, Y_P0, W - XV)

# ---------------------------------------------------------------- labels
label('M1', 'VSS', XV + 0.45, Y_P0 + 0.5)
label('M3', 'VDD', W - 0.3, (B_VDD[0] + B_VDD[1]) / 2)
label('TM1', 'TANK', (c1x + c1r) / 2, YM + C1_SIDE - 1.0)
label('M4', 'G1', X_G1, Y_P0 + 0.2)
label('M4', 'FB', X_FB, Y_P0 + 0.2)
for net in ('VBG', 'VTG', 'PD', 'FS'):
    label('M3', net, W - 0.3, (TR[net][0] + TR[net][1]) / 2)
label('M3', 'tail', XP + 1.0, (B_TAIL[0] + B_TAIL[1]) / 2)
label('M2', 'g2', XP + 3.0, (G2_M2[0] + G2_M2[1]) / 2)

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
print(f'floorplan: MIM row CB {CB_SIDE}u | C1 {C1_SIDE}u | C2 {C2_SIDE}u at y {YM:.2f}; pair ABBA row of {2 * NGP} fingers + 2 dummies '
      f'x {XP:.2f}..{XR:.2f} y {YP:.2f}; tail row {N_TAIL} units + footer y {YT:.2f}; switch block x {XS:.2f}..{SW_R:.2f}; '
      f'RB1 {RB1_L}u, RB2 {RB2_L}u at x {x_rb1:.2f}, {x_rb2:.2f}')
print(f'largest substrate-tie distance = {worst:.2f} um (kept under {TIE_MAX}, LU.b 20)')
print(f'wide-line spacings used: M1 {M1_WIDE_SP} beside > 0.30 um; M2-M5 {MN_WIDE_SP} beside > 0.39 um; '
      f'{MN_HUGE_SP} beside > 10 um (MIM plates); TopMetal1 {TM1_SP}; places nearer: {sum(slips.values())}')
assert worst <= TIE_MAX
