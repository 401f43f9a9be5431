"""trim_bank layout"""
from common import (TAP_M1, Mos, band_vias, begin, box, cmim, label, pcell, ptap, sheet, slips, tie_distance,
                    vias, write)

# sizes, as cells/trim_bank.spice
UNITS = (1, 2, 4, 8, 16, 32)   # cap_cmim units a bit, d0 to d5
UNIT_SIDE = 1.15               # um, cap_cmim square (side)
W_UNIT = 3.05                  # um, switch width a unit (wunit), L 0.13 um
W_PULL = 1.65                  # um, taken off every bit's switch (wpull)
PULL = (0.15, 1.0)             # um, PMOS pull-up a bit (w, lpull)
SW_L = 0.13

# array
ROWS = 4                       # units a column
ORDER = (4, 5, 3, 2, 1, 0)     # bit groups left to right: the MSB's centroid near the array's centre
GAP = 0.40                     # bottom plate to the TANK sheet round it (Mn.e 0.24): 1.53 fF of fringe a unit
SHEET_LINE = 0.20              # TANK Metal5 between two plates (M5 minimum width)
RIM = 0.5                      # TANK sheet beyond the array's sides and bottom
TOP_RIM = 0.7                  # TANK sheet above the top row: one row of TopVia1 to the TopMetal1 sheet
TRACK = 0.22                   # Metal4 column track under its plates (Via4 0.19)
UNITS_A_PAIR = 8               # units a switch pair (two fingers, one drain strip) serves
PULL_PITCH = 2.45              # least pitch of two pull-ups: their pSD 2.1 um wide, 0.31 apart (pSD.b)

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
P = PLATE + 2 * GAP + SHEET_LINE           # cell pitch, both ways
MARGIN = (P - PLATE) / 2                   # cell edge to plate
WINDOW = MARGIN - SHEET_LINE / 2           # plate to the TANK sheet round it
PAIR = 0.3 + 2 * (SW_L + 0.38)             # a pair's active width
assert WINDOW >= MN_WIDE_SP and sorted(ORDER) == list(range(BITS))


def switch(k):
    """Switch of bit k: pairs of fingers, each pair one drain strip shared by its two fingers; the width is the
    bit's weight at wunit less wpull, each finger on the 10 nm grid."""
    pairs = max(1, 2 ** k // UNITS_A_PAIR)
    return pairs, round((2 ** k * W_UNIT - W_PULL) / (2 * pairs) / 0.01) * 0.01


# ---------------------------------------------------------------- columns
# one bit a column, its units from the bottom up, so that every track runs under its own plates only and
# crosses one sheet line a unit; a column of dummies at either end, so that every unit has a MIM on both sides
# in its row; no dummy rows, since every full column has two units at the array's edges and two inside
COLUMNS = []
for k in ORDER:
    n = UNITS[k]
    while n > 0:
        COLUMNS.append([k] * min(ROWS, n) + [None] * (ROWS - min(ROWS, n)))
        n -= min(ROWS, n)
NC = len(COLUMNS)

# ---------------------------------------------------------------- floorplan
# bottom to top: tie strip, switch pairs (tops aligned), gate bars, pull-up NWell band, feet, the array
WP, LP = PULL
XV = 0.0
Y_P0 = 0.0                                 # bottom ptap, the whole width
WF_MAX = max(switch(k)[1] for k in range(BITS))
YS = Y_P0 + 1.03 + PSD_GATE_SP + 0.02     # lowest switch active: gates clear of the tie strip's pSD
Y_SW = YS + WF_MAX                         # top of every switch's active
Y_BAR = Y_SW + 0.5                         # top of the gate bars
Y_PU = Y_SW + 2 * NW_NPLUS_SP + 0.03       # pull-up actives, NWell 0.31 round them, 0.31 clear of the switches
NW = (Y_PU - NW_NPLUS_SP, Y_PU + 0.9 + 1.0 + 0.24)       # NWell band: pull-ups, then the ntap strip (PDB)
Y_NT = Y_PU + 0.9
FOOT = (NW[1] + 0.3, NW[1] + 0.6)          # Metal3 joining a bit's drains and its tracks
XA = XV + 0.5 + RIM                        # the array's left dummy column
YA = FOOT[1] + 0.5 + RIM                   # the array's bottom row
RIGHT = XA + (NC + 2) * P                  # the array's outer edges, dummy columns included
TOP = YA + ROWS * P
W = RIGHT + RIM + 0.5


def cell(c, r):
    """Lower-left of cell (c, r): columns 1..NC hold units, 0 and NC + 1 dummies; rows 0..ROWS - 1."""
    return XA + c * P, YA + r * P


def bit_at(c, r):
    return COLUMNS[c - 1][r] if 0 < c <= NC else None


# ---------------------------------------------------------------- array
plates = []
for c in range(NC + 2):
    for r in range(ROWS):
        x, y = cell(c, r)
        if bit_at(c, r) is not None or c in (0, NC + 1):
            cmim(x + MARGIN + 0.6, y + MARGIN + 0.6, UNIT_SIDE)
        if bit_at(c, r) is not None:
            lo, hi = MARGIN - WINDOW, MARGIN + PLATE + WINDOW
            plates.append((x + lo, y + lo, x + hi, y + hi))
# TANK: one Metal5 sheet round every unit's bottom plate, the dummies' plates part of it, so that every unit
# sees the same TANK on all four sides (above a short bit's units the sheet is whole: its cells hold no dummy,
# as the top row has none above it); TopVia1 on its top rim to one TopMetal1 sheet over every top plate
sheet('M5', (XA - RIM, YA - RIM, RIGHT + RIM, TOP + TOP_RIM), plates)
vias('TV1', XA - RIM + 0.1, TOP + 0.1, RIGHT + RIM - 0.1, TOP + TOP_RIM - 0.1, 0.42, 0.42, 0.42)
box('TM1', XA - RIM - 0.32, YA + MARGIN + 0.6 - MIM_TM1_SP, RIGHT + RIM + 0.32, TOP + TOP_RIM + 0.32)

# ---------------------------------------------------------------- tracks: one a column, under its plates
tracks = {k: [] for k in range(BITS)}
for c in range(1, NC + 1):
    x0, _ = cell(c, 0)
    k = COLUMNS[c - 1][0]
    n = COLUMNS[c - 1].count(k)
    xt = x0 + P / 2
    box('M4', xt - TRACK / 2, FOOT[0], xt + TRACK / 2, cell(c, n - 1)[1] + MARGIN + PLATE - 0.3)
    for r in range(n):
        y = cell(c, r)[1] + MARGIN
        vias('V4', xt - 0.095, y + 0.35, xt + 0.095, y + PLATE - 0.35)
    band_vias(xt, FOOT, 'V3')
    tracks[k].append(xt)

# ---------------------------------------------------------------- switches: pairs of fingers under each bit's columns
# a bit's pairs spread evenly under its columns, each drain strip between the two columns it serves, or under
# its column's track where a pair serves one column or less
drains = {}
for k in ORDER:
    pairs, _ = switch(k)
    cols = [c for c in range(1, NC + 1) if COLUMNS[c - 1][0] == k]
    left, width = cell(cols[0], 0)[0], len(cols) * P
    drains[k] = [left + (i + 0.5) * width / pairs for i in range(pairs)]
firsts = sorted(d[0] for d in drains.values())
assert min(b - a for a, b in zip(firsts, firsts[1:])) >= PULL_PITCH - 1e-6, 'pull-ups too close'

groups = {}
for k in range(BITS):
    wf = switch(k)[1]
    for xd in drains[k]:
        m = Mos('nmos', xd - PAIR / 2, Y_SW - wf, wf, SW_L, 2)
        # drain strip up to the foot, Via1 along the whole finger; sources in Metal1 straight down to the tie strip
        band_vias(m.strip(1, (m.y, FOOT[1] + 0.05), (m.y, m.top)), FOOT)
        for s in (0, 2):
            box('M1', m.sx(s) - 0.08, Y_P0 + TAP_M1[1] - 0.2, m.sx(s) + 0.08, m.y + 0.2)
        groups.setdefault(k, []).append((m, m.bar(0, 1, 'top')))

# gates: a bit's bars joined in Metal1, down in Metal2 to its pin at the lower edge; its drains and tracks joined
# at their feet; its pull-up over its first pair, the PMOS gate poly run down into the bar
for k, pairs in groups.items():
    (first, bar), last = pairs[0], pairs[-1]
    xr = first.x - 0.53                    # the gap left of the bit's first pair
    box('M1', xr - 0.15, bar[1], last[1][2], bar[3])
    vias('V1', xr - 0.095, bar[1] + 0.035, xr + 0.095, bar[3] - 0.035)
    box('M2', xr - 0.15, Y_P0, xr + 0.15, bar[3])
    label('M2', f'S{k}', xr, Y_P0 + 0.3)
    label('M3', f'd{k}', tracks[k][0], (FOOT[0] + FOOT[1]) / 2)
    xp = first.sx(1) - LP - 0.59           # the PMOS's drain over the first pair's drain strip
    pcell('pmos', xp, Y_PU, w=f'{WP:.3f}u', l=f'{LP:.3f}u', ng='1')
    box('GatPoly', xp + 0.37, Y_BAR - 0.1, xp + 0.37 + LP, Y_PU)
    # drain (right) up to the foot; source (left) up into the ntap strip
    xd = xp + 0.44 + LP + 0.15
    box('M1', xd - 0.105, Y_PU + 0.02, xd + 0.105, Y_PU + 0.5)
    vias('V1', xd - 0.095, Y_PU + 0.25, xd + 0.095, Y_PU + 0.45)
    box('M2', xd - 0.13, Y_PU + 0.2, xd + 0.13, FOOT[1] + 0.05)
    band_vias(xd, FOOT)
    ends = drains[k] + tracks[k]
    box('M3', min(ends) - 0.25, FOOT[0], max(ends) + 0.25, FOOT[1])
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
units = sum(UNITS)
dummies = 2 * ROWS
print(f'trim_bank: {bb.width():.2f} x {bb.height():.2f} um = {bb.area():.0f} um2, written to {OUT}')
print(f'floorplan: {NC} columns of up to {ROWS} units ({UNIT_SIDE}u cap_cmim, pitch {P:.2f} um, every plate in a TANK '
      f'sheet {WINDOW:.2f} um off) between two columns of {ROWS} dummies; switch pairs under their units, '
      f'tops at y {Y_SW:.2f}; PMOS pull-ups {WP}u/{LP}u in an NWell band on PDB at y {NW[0]:.2f}..{NW[1]:.2f}')
x_mid = XA + (NC + 2) * P / 2
for k in ORDER:
    cs = [(c, r) for c in range(1, NC + 1) for r in range(ROWS) if bit_at(c, r) == k]
    cx = sum(cell(c, 0)[0] + P / 2 for c, _ in cs) / len(cs)
    pairs, wf = switch(k)
    print(f'bit {k}: {len(cs)} units in columns {cs[0][0]}..{cs[-1][0]}, {pairs} pair(s) of {wf:.2f} um fingers '
          f'({2 * pairs * wf:.2f} um), centroid {cx - x_mid:+.2f} um from the array centre')
low = [cell(c, 0)[0] + P / 2 for c in range(1, NC + 1) for r in range(ROWS)
       if bit_at(c, r) is not None and bit_at(c, r) < BITS - 1]
print(f'bits 0 to {BITS - 2} together: centroid {sum(low) / len(low) - x_mid:+.2f} um')
print(f'devices drawn: {units + dummies} cap_cmim, {2 * sum(switch(k)[0] for k in range(BITS))} switch fingers, '
      f'{BITS} pull-ups')
print(f'largest substrate-tie distance = {worst:.2f} um (kept under {TIE_MAX}, LU.b 20)')
print(f'wide-line spacings used: M1 {M1_WIDE_SP} beside > 0.30 um; M2-M5 {MN_WIDE_SP} beside > 0.39 um '
      f'(plates {WINDOW:.2f} um in the TANK sheet); {MN_HUGE_SP} beside > 10 um; places nearer: {sum(slip.values())}')
assert worst <= TIE_MAX
