"""osc_loop layout"""
from common import (TAP_M1, Mos, band_vias, begin, box, cmim, label, ntap, pcell, ptap, riser, slips, stack,
                    straps, tie_distance, vias, write)

# re-centring constants
N_TAIL = 20          # tail units of 50 uA (16u/0.5u, one finger each)
C1_SIDE = 52.0       # um, cap_cmim squares
C2_SIDE = 7.43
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
begin('osc_loop')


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
ntap(ntl, YT, WSW, B_VDD)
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
ntap(ntr, YT, B_VDD[1] - YT + 0.2, B_VDD)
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
box('TM1', c2x + C2_SIDE - 1.2, ty0 - 0.42, x_tab + 1.23, ty1 + 0.42)    # over the PCell's TopMetal1, whose centred Vmim array can end 0.57 um inside the plate
# TANK: the pair's drain band up into C1's top plate
for x in straps(XP + 0.62, c1r - 0.47, TM1_SP):
    stack(x, B_TANK[0], x + 1.5, B_TANK[1], 'M3', 'TM1')
    box('TM1', x - 0.32, B_TANK[0] - 0.32, x + 1.82, YM + 1.0)
# g2: the pair's upper gate bus up into CB's top plate
for x in straps(max(XP, cbx) + 0.5, XR - 0.3, TM1_SP):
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
slip = slips(M1_WIDE_SP, MN_WIDE_SP, MN_HUGE_SP)
worst = tie_distance()
bb = write(OUT)
print(f'osc_loop: {bb.width():.2f} x {bb.height():.2f} um = {bb.area():.0f} um2, written to {OUT}')
print(f'floorplan: MIM row C1 {C1_SIDE}u x {c1x:.2f} | RB1 {RB1_L}u, RB2 {RB2_L}u x {x_rb1:.2f}, {x_rb2:.2f} | CB {CB_SIDE}u x {cbx:.2f}, '
      f'at y {YM:.2f}; device row at y {YT:.2f}: C2 {C2_SIDE}u x {c2x:.2f} | switches x {XS:.2f}..{tgn.right:.2f} | '
      f'G1, FB pins x {X_G1:.2f}, {X_FB:.2f} | pair ABBA {PAIR_GROUPS} groups of {GF} fingers + 2 dummies x {XP:.2f}..{XR:.2f} | '
      f'tail {N_TAIL} units x {tail.x:.2f}..{tail.right:.2f} | footer {NGF} fingers | PD group to x {ntr + 1.0:.2f}')
print(f'largest substrate-tie distance = {worst:.2f} um (kept under {TIE_MAX}, LU.b 20)')
print(f'wide-line spacings used: M1 {M1_WIDE_SP} beside > 0.30 um; M2-M5 {MN_WIDE_SP} beside > 0.39 um; '
      f'{MN_HUGE_SP} beside > 10 um (MIM plates); TopMetal1 {TM1_SP}; places nearer: {sum(slip.values())}')
assert worst <= TIE_MAX
