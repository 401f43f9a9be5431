"""trim_bank layout"""
from common import (TAP_M1, Mos, band_vias, begin, box, cmim, label, pcell, ptap, sheet, slips, tie_distance,
                    vias, write)

# sizes, as cells/trim_bank.spice
UNITS = (1, 2, 4, 8, 16, 32)   # cap_cmim units a bit, d0 to d5
UNIT_SIDE = 1.5                # um, cap_cmim square (side)
W_UNIT = 3.5                   # um, switch width a unit (wunit), two fingers a unit, L 0.13 um
W_PULL = 2.0                   # um, taken off every bit's switch (wpull)
PULL = (0.15, 1.0)             # um, PMOS pull-up a bit (w, lpull)
SW_L = 0.13

# array
ROWS = 2                       # units a column: its four switch fingers fit under it
ORDER = (4, 5, 3, 2, 1, 0)     # bit groups left to right: the MSB's centroid near the other five bits'
GAP = 0.25                     # least gap, bottom plate to the TANK sheet round it (Mn.e 0.24)
SHEET_LINE = 0.20              # TANK Metal5 between two plates (M5 minimum width)
RING_EXT = 1.2                 # TANK sheet beyond the dummy ring, for TopVia1 to the TopMetal1 sheet
TRACK = 0.22                   # Metal4 column track under its plates (Via4 0.19)

# spacings used by construction
M1_WIDE_SP = 0.22    # M1.e: beside Metal1 wider than 0.30 um
MN_WIDE_SP = 0.24    # Mn.e: beside Metal2-5 wider than 0.39 um, run above 1 um
MN_HUGE_SP = 0.60    # Mn.f: beside Metal2-5 wider than 10 um, run above 10 um
MIM_TM1_SP = 0.60    # MIM.e: TopMetal1 edge to MIM
NW_NPLUS_SP = 0.31   # NW.d: NWell to N+ Activ outside it
PSD_GATE_SP = 0.30   # pSD.j: pSD (the tie strip's) to an NMOS gate
TIE_MAX = 15.0       # substrate tie distance kept (LU.b allows 20 um)

OUT = 'build/layout/trim_bank.gds'
begin('trim_bank')
BITS = len(UNITS)
PLATE = UNIT_SIDE + 1.2                    # the PCell's Metal5, 0.6 round the MIM
# cell pitch, both ways: the plate in its TANK window, or a column's switch fingers and a gate riser
P = max(PLATE + 2 * GAP + SHEET_LINE, 0.3 + 2 * ROWS * (SW_L + 0.38) + 0.9)
MARGIN = (P - PLATE) / 2                   # cell edge to plate
WINDOW = MARGIN - SHEET_LINE / 2           # plate to the TANK sheet round it
assert WINDOW >= MN_WIDE_SP and sorted(ORDER) == list(range(BITS))


def fingers(k):
    """Switch of bit k, sized by its weight: two fingers a unit of weight, their width on the 10 nm grid."""
    return 2 ** (k + 1), round((2 ** k * W_UNIT - W_PULL) / 2 ** (k + 1) / 0.01) * 0.01


# ---------------------------------------------------------------- columns
# each column holds one bit only, its units from the bottom, an inner dummy above a lone unit
COLUMNS = []
for k in ORDER:
    n = UNITS[k]
    while n > 0:
        COLUMNS.append((k, min(ROWS, n)))
        n -= min(ROWS, n)
NC = len(COLUMNS)

# ---------------------------------------------------------------- floorplan
# bottom to top: tie strip, switch row (tops aligned), gate bars, pull-up NWell band, foot joins, the array
WP, LP = PULL
XV = 0.0
Y_P0 = 0.0                                 # bottom ptap, the whole width
WF_MAX = max(fingers(k)[1] for k in range(BITS))
YS = Y_P0 + 1.03 + PSD_GATE_SP + 0.02     # lowest switch active: gates clear of the tie strip's pSD
Y_SW = YS + WF_MAX                         # top of every switch's active
Y_BAR = Y_SW + 0.5                         # top of the gate bars
Y_PU = Y_SW + 2 * NW_NPLUS_SP + 0.03       # pull-up actives, NWell 0.31 round them, 0.31 clear of the switches
NW = (Y_PU - NW_NPLUS_SP, Y_PU + 0.9 + 1.0 + 0.24)       # NWell band: pull-ups, then the ntap strip (PDB)
Y_NT = Y_PU + 0.9
FOOT = (NW[1] + 0.3, NW[1] + 0.6)          # Metal3 joining a group's drains and its tracks
XA = XV + 0.5 + RING_EXT                   # the array's lower-left cell (a dummy)
YA = FOOT[1] + 0.5
RIGHT = XA + (NC + 2) * P                  # the array's outer edges, dummy ring included
TOP = YA + (ROWS + 2) * P
W = RIGHT + RING_EXT + 0.5


def cell(c, r):
    """Lower-left of ring cell (c, r); the core cells are 1..NC, 1..ROWS."""
    return XA + c * P, YA + r * P


def unit_rows(c):
    return COLUMNS[c - 1][1] if 0 < c <= NC else 0


# ---------------------------------------------------------------- array
plates = []
for c in range(NC + 2):
    for r in range(ROWS + 2):
        x, y = cell(c, r)
        cmim(x + MARGIN + 0.6, y + MARGIN + 0.6, UNIT_SIDE)
        if 0 < r <= unit_rows(c):
            lo, hi = MARGIN - WINDOW, MARGIN + PLATE + WINDOW
            plates.append((x + lo, y + lo, x + hi, y + hi))
# TANK: one Metal5 sheet round every unit's bottom plate, the dummies' plates part of it, so that every unit
# sees the same TANK on all four sides; TopVia1 on its outer rim to one TopMetal1 sheet over every top plate
sheet('M5', (XA - RING_EXT, YA, RIGHT + RING_EXT, TOP + RING_EXT), plates)
for x1, y1, x2, y2 in ((XA - RING_EXT, YA + 0.8, XA, TOP),
                       (RIGHT, YA + 0.8, RIGHT + RING_EXT, TOP),
                       (XA - RING_EXT, TOP, RIGHT + RING_EXT, TOP + RING_EXT)):
    vias('TV1', x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, 0.42, 0.42, 0.42)
box('TM1', XA - RING_EXT - 0.32, YA + MARGIN + 0.6 - MIM_TM1_SP, RIGHT + RING_EXT + 0.32, TOP + RING_EXT + 0.32)

# ---------------------------------------------------------------- columns: track, switch fingers, foot
groups = {}
left = {k: fingers(k)[0] for k in range(BITS)}    # switch fingers still to place, two under each unit
for c in range(1, NC + 1):
    k, n = COLUMNS[c - 1]
    x0, _ = cell(c, 0)
    xt = x0 + P / 2
    box('M4', xt - TRACK / 2, FOOT[0], xt + TRACK / 2, cell(c, n)[1] + MARGIN + PLATE - 0.3)
    for r in range(1, n + 1):
        y = cell(c, r)[1] + MARGIN
        vias('V4', xt - 0.095, y + 0.35, xt + 0.095, y + PLATE - 0.35)
    band_vias(xt, FOOT, 'V3')
    # switch: two fingers a unit under its column, sources at both ends
    nf, wf = min(2 * n, left[k]), fingers(k)[1]
    left[k] -= nf
    assert nf > 0, 'a column with no switch fingers under it'
    m = Mos('nmos', xt - (0.3 + nf * (SW_L + 0.38)) / 2, Y_SW - wf, wf, SW_L, nf)
    for s in range(nf + 1):
        if s % 2:
            band_vias(m.strip(s, (m.y, FOOT[1] + 0.05), (m.y, m.top)), FOOT)
        else:                              # sources in Metal1 straight down to the tie strip
            box('M1', m.sx(s) - 0.08, Y_P0 + TAP_M1[1] - 0.2, m.sx(s) + 0.08, m.y + 0.2)
    groups.setdefault(k, []).append((c, m, m.bar(0, nf - 1, 'top'), xt))

# gates: a group's bars joined in Metal1, down in Metal2 to its pin at the lower edge; its columns joined at
# their feet; its pull-up over its first column, the PMOS gate poly run down into the bar
for k, cols in groups.items():
    first, last = cols[0], cols[-1]
    bar = first[2]
    xr = first[1].x - 0.53                 # the gap left of the group's first fingers
    box('M1', xr - 0.15, bar[1], last[2][2], bar[3])
    vias('V1', xr - 0.095, bar[1] + 0.035, xr + 0.095, bar[3] - 0.035)
    box('M2', xr - 0.15, Y_P0, xr + 0.15, bar[3])
    label('M2', f'S{k}', xr, Y_P0 + 0.3)
    label('M3', f'd{k}', first[3], (FOOT[0] + FOOT[1]) / 2)
    xp = first[1].sx(first[1].ng - 1) - LP - 0.59    # the PMOS's drain over the first fingers' last drain
    pcell('pmos', xp, Y_PU, w=f'{WP:.3f}u', l=f'{LP:.3f}u', ng='1')
    box('GatPoly', xp + 0.37, Y_BAR - 0.1, xp + 0.37 + LP, Y_PU)
    # drain (right) up to the foot; source (left) up into the ntap strip
    xd = xp + 0.44 + LP + 0.15
    box('M1', xd - 0.105, Y_PU + 0.02, xd + 0.105, Y_PU + 0.5)
    vias('V1', xd - 0.095, Y_PU + 0.25, xd + 0.095, Y_PU + 0.45)
    box('M2', xd - 0.13, Y_PU + 0.2, xd + 0.13, FOOT[1] + 0.05)
    band_vias(xd, FOOT)
    box('M3', first[1].sx(1) - 0.25, FOOT[0], max(last[1].sx(last[1].ng - 1), xd, last[3]) + 0.25, FOOT[1])
    box('M1', xp + 0.07, Y_PU + 0.02, xp + 0.23, Y_NT + 0.5)

# ---------------------------------------------------------------- pull-ups' NWell and PDB, tie strip, labels
pcell('ntap1', XV + 0.5, Y_NT, w=f'{W - 1.0:.3f}u', l='1u')
box('NWell', XV, NW[0], W, NW[1])
label('M1', 'PDB', XV + 1.0, Y_NT + 0.5)
ptap(XV, Y_P0, W - XV)
label('M1', 'VSS', XV + 0.45, Y_P0 + 0.5)
label('TM1', 'TANK', (XA + RIGHT) / 2, TOP)

# ---------------------------------------------------------------- checks by construction
slip = slips(M1_WIDE_SP, MN_WIDE_SP, MN_HUGE_SP)
worst = tie_distance()
bb = write(OUT)
print(f'trim_bank: {bb.width():.2f} x {bb.height():.2f} um = {bb.area():.0f} um2, written to {OUT}')
print(f'floorplan: {NC} columns of up to {ROWS} units ({UNIT_SIDE}u cap_cmim, pitch {P:.2f} um, every plate in a TANK '
      f'sheet {WINDOW:.2f} um off) in a ring of {2 * (NC + ROWS) + 4} dummies at x {XA:.2f}, y {YA:.2f}; '
      f'{NC * ROWS - sum(UNITS)} inner dummy | switch fingers under their units, tops at y {Y_SW:.2f} | '
      f'PMOS pull-ups {WP}u/{LP}u in an NWell band on PDB at y {NW[0]:.2f}..{NW[1]:.2f}')
x_mid = (NC + 1) / 2
for k in ORDER:
    cs = [(c, r) for c, _, _, _ in groups[k] for r in range(1, unit_rows(c) + 1)]
    cx = sum(c for c, _ in cs) / len(cs)
    print(f'bit {k}: {len(cs)} units in columns {groups[k][0][0]}..{groups[k][-1][0]}, {fingers(k)[0]} fingers of '
          f'{fingers(k)[1]:.2f} um, centroid {(cx - x_mid) * P:+.2f} um from the array centre')
low = [(c, r) for k in range(BITS - 1) for c, _, _, _ in groups[k] for r in range(1, unit_rows(c) + 1)]
print(f'bits 0 to {BITS - 2} together: centroid {(sum(c for c, _ in low) / len(low) - x_mid) * P:+.2f} um')
print(f'largest substrate-tie distance = {worst:.2f} um (kept under {TIE_MAX}, LU.b 20)')
print(f'wide-line spacings used: M1 {M1_WIDE_SP} beside > 0.30 um; M2-M5 {MN_WIDE_SP} beside > 0.39 um '
      f'(plates {WINDOW:.2f} um in the TANK sheet); {MN_HUGE_SP} beside > 10 um; places nearer: {sum(slip.values())}')
assert worst <= TIE_MAX and not any(left.values())
