import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import box, cuts, g, label, ly, pcell, ring, stack, um, write  # noqa: E402
from rows import PITCH, TRACK, Column  # noqa: E402

# as in xschem/replica_cm.sch: kind, w (um, all fingers), l (um), fingers, drain, gate, source. MLD0 and
# MLD1 are drawn as two 8 um fingers each, against one in the schematic, so that the load pair can be
# common-centroid; every other device keeps the schematic's fingers.
DEVICES = {
    'm3d': ('nmos', 13.8, 0.13, 2, 'ibn3', 'ibn3', 'vss'),
    'm3r': ('nmos', 30, 0.13, 3, 'orep', 'vbn3', 'vss'),
    'm4d': ('nmos', 8.6, 1, 1, 'ibn4', 'ibn4', 'orep'),
    'm4r': ('nmos', 8.6, 1, 1, 'vdd', 'g4r', 'orep'),
    'mld0': ('nmos', 16, 8, 2, 'x0', 'x0', 'vss'),
    'mld1': ('nmos', 16, 8, 2, 'x1', 'x0', 'vss'),
    'm6': ('nmos', 8, 2, 2, 'vota', 'x1', 'vss'),
    'mdiv': ('nmos', 4, 0.13, 1, 'divlow', 'en', 'vss'),
    'menn': ('nmos', 0.5, 0.13, 1, 'enb', 'en', 'vss'),
    'moff3': ('nmos', 1, 0.13, 1, 'vbn3', 'enb', 'vss'),
    'mw2n': ('nmos', 4, 0.13, 1, 'ibp2', 'win', 'vbp2'),
    'mw3n': ('nmos', 4, 0.13, 1, 'ibn3', 'win', 'vbn3'),
    'mwdn': ('nmos', 0.5, 0.13, 1, 'wdb', 'wd', 'vss'),
    'mwan1': ('nmos', 1, 0.13, 1, 'winb', 'en', 'nw'),
    'mwan2': ('nmos', 1, 0.13, 1, 'nw', 'wdb', 'vss'),
    'mwin': ('nmos', 1, 0.13, 1, 'win', 'winb', 'vss'),
    'm2d': ('pmos', 8, 0.2, 2, 'ibp2', 'ibp2', 'vdd'),
    'm5r': ('pmos', 30, 0.13, 3, 'orep', 'vg5r', 'vdd'),
    'mbias': ('pmos', 20, 2, 2, 'ibota', 'ibota', 'vdd'),
    'mtail': ('pmos', 20, 2, 2, 'tail', 'ibota', 'vdd'),
    'm7': ('pmos', 20, 2, 2, 'vota', 'ibota', 'vdd'),
    'minn': ('pmos', 36, 3, 4, 'x0', 'vcm', 'tail'),
    'minp': ('pmos', 36, 3, 4, 'x1', 'orep', 'tail'),
    'menp': ('pmos', 1, 0.13, 1, 'enb', 'en', 'vdd'),
    'moff2': ('pmos', 1, 0.13, 1, 'vbp2', 'en', 'vdd'),
    'moff5': ('pmos', 1, 0.13, 1, 'vota', 'en', 'vdd'),
    'moffb': ('pmos', 1, 0.13, 1, 'ibota', 'en', 'vdd'),
    'mw2p': ('pmos', 8, 0.13, 2, 'ibp2', 'winb', 'vbp2'),
    'mw3p': ('pmos', 8, 0.13, 2, 'ibn3', 'winb', 'vbn3'),
    'mwdp': ('pmos', 1, 0.13, 1, 'wdb', 'wd', 'vdd'),
    'mwap1': ('pmos', 1, 0.13, 1, 'winb', 'en', 'vdd'),
    'mwap2': ('pmos', 1, 0.13, 1, 'winb', 'wdb', 'vdd'),
    'mwip': ('pmos', 2, 0.13, 1, 'win', 'winb', 'vdd'),
}

# rows from the bottom up, in bias_ref's notation: units are DEVICE:FINGERS, and a matched group is a
# palindrome of its half, an optional centre unit and the half mirrored, with a dummy at each end. swap
# names the device that takes another's place in the mirrored half. wide gives a track two pitches where
# the replica's currents (up to 1.3 mA at ff_hot) run.
N_ROWS = [
    ('logic_n', {'units': ['mdiv:1', 'menn:1', 'moff3:1', 'mw2n:1', 'mw3n:1', 'mwdn:1', 'mwan1:1', 'mwan2:1',
                           'mwin:1']}),
    ('load', {'left': ['m6:1'], 'half': ['mld0:1', 'mld1:1'], 'right': ['m6:1']}),
    ('replica_n', {'half': ['m3r:1', 'm3d:1', 'm4d:1'], 'centre': 'm3r:1', 'swap': {'m4d': 'm4r'},
                   'wide': {'vss': 2, 'orep': 2}}),
]
P_ROWS = [
    ('logic_p', {'units': ['menp:1', 'moff2:1', 'moff5:1', 'moffb:1', 'mw2p:2', 'mw3p:2', 'mwdp:1', 'mwap1:1',
                           'mwap2:1', 'mwip:1']}),
    ('replica_p', {'half': ['m5r:1', 'm2d:1'], 'centre': 'm5r:1', 'wide': {'vdd': 2, 'orep': 2}}),
    ('mirror', {'half': ['mtail:1', 'm7:1', 'mbias:1']}),
]
PAIR_ROWS = [
    ('pair', {'half': ['minn:1', 'minp:1', 'minn:1', 'minp:1'], 'supply': 'tail'}),
]

# resistor strips from left to right: kind, w (um), l (um), bottom end, top end. The divider's 20 units
# and three dummies follow DIVIDER (H for rd1 to rd13, L for rd14 to rd20, D for a dummy); a set of 7
# cannot be symmetric about the centre, so the L units only share the H units' centroid. rhigh longer
# than 41 um is cut into strips in series, which LVS merges.
DIVIDER = 'DLHHHLHHLHLDHHLHHHLHHLD'
RD = ('rppd', 1, 46)


def divider():
    chain = ['vdd'] + [f'div{k}' for k in range(1, 13)] + ['vcm'] + [f'div{k}' for k in range(14, 20)] + ['divlow']
    high, low = iter(range(13)), iter(range(13, 20))
    strips = []
    for slot in DIVIDER:
        if slot == 'D':
            strips.append(RD + ('vss', 'vss'))
            continue
        k = next(high) if slot == 'H' else next(low)
        ends = (chain[k], chain[k + 1])
        strips.append(RD + (ends if k % 2 == 0 else ends[::-1]))
    return strips


def series(kind, w, l, count, start, end, name):
    nodes = [start] + [f'{name}_{k}' for k in range(1, count)] + [end]
    return [(kind, w, l) + ((nodes[k], nodes[k + 1]) if k % 2 == 0 else (nodes[k + 1], nodes[k]))
            for k in range(count)]


RHIGH = [('rhigh', 0.5, 40, 'vss', 'vss')] + series('rhigh', 0.5, 40, 8, 'en', 'wd', 'rw') \
    + series('rhigh', 0.5, 40.5, 2, 'vdd', 'ibn4', 'rk1') + series('rhigh', 0.5, 41, 7, 'ibn4', 'vss', 'rk2') \
    + [('rhigh', 0.5, 40, 'ibn4', 'g4r'), ('rhigh', 0.5, 40, 'vss', 'vss'),
       ('rhigh', 0.5, 5, 'ibp2', 'vbp2'), ('rhigh', 0.5, 5, 'ibn3', 'vbn3')]
RPPD = [('rppd', 1, 40, 'x1', 'xz')] + divider()

PORTS = ['ibp2', 'ibn3', 'ibn4', 'ibota', 'en', 'vbp2', 'vbn3', 'vota', 'vg5r', 'win', 'winb', 'vdd', 'vss']

# vertical metal4 trunks from left to right, vss two pitches wide; each cap lies over the trunks of both
# its plates
TRUNKS = ['x1', 'x0', 'xz', 'tail', 'vota', 'orep', 'vbp2', 'vcm', 'vdd', 'divlow', 'ibota', 'enb', 'en', 'win',
          'winb', 'wdb', 'ibp2', 'wd', 'ibn3', 'vbn3', 'ibn4', 'vss', 'vg5r', 'g4r']
# mim caps (w um, l um, top plate, bottom plate) in tiers from the bottom up, each at its left edge. Each
# bottom plate is Metal5 0.6 um beyond its cap, wider than 10 um, so the plates of neighbours in a tier keep
# M5.f's 0.6 um: CC's and C4F's 0.8 um, with C4F as far right as the vss trunk under it allows.
CAPS = [
    [('c2', -38.5, (36, 36, 'vbp2', 'vdd')), ('c3', 2.5, (36, 36, 'vbn3', 'vss'))],
    [('cc', -42.0, (50, 50, 'xz', 'vota')), ('c4f', 10.0, (30, 30, 'g4r', 'vss'))],
    [('cwd', 2.5, (30, 30, 'wd', 'vss'))],
]

PLATE = 0.6   # the bottom plate's Metal5 beyond the cap on every side (the kit's cmim PCell)
M5_F = 0.6    # M5.f: Metal5 space beside a line wider than 10 um over a run of more than 10 um


def resistor_band(cell, nets, y_low, groups):
    """upright strips in groups side by side, centred on x = 0, above metal3 tracks that start at y_low. Two
    ends of a local net on neighbouring strips are joined on metal1; other ends rise on metal2 to the tracks,
    below the band for the bottom ends and above it for the top ends. A net with a trunk has a track of its
    own, and local nets share tracks where they do not overlap. Returns the band's top edge and x span."""
    strips = []
    x = 0
    for group in groups:
        for kind, w, length, bottom, top in group:
            strips.append((kind, w, length, bottom, top, x))
            x += w + 1.0
        x += 1.0
    shift = g(-(x - 2.0) / 2)
    strips = [(kind, w, length, bottom, top, g(x + shift)) for kind, w, length, bottom, top, x in strips]
    ends = {}
    for index, (kind, w, length, bottom, top, x) in enumerate(strips):
        for side, net, offset in (('bottom', bottom, -0.28), ('top', top, length + 0.28)):
            ends.setdefault((side, net), []).append((index, x + w / 2, offset))

    # local nets on neighbouring strips are joined on metal1, the rest go to tracks
    jumpers, risers = [], {'bottom': [], 'top': []}
    for (side, net), points in ends.items():
        indices = sorted(p[0] for p in points)
        if net not in TRUNKS and len(points) == 2 and indices[1] - indices[0] == 1:
            jumpers.append(points)
        else:
            risers[side] += [(net, px, offset) for _, px, offset in points]

    # track rows from the band outwards: the trunk nets first, then the local nets packed
    order = {}
    for side in ('bottom', 'top'):
        rows = [net for net in dict.fromkeys(net for net, *_ in risers[side]) if net in TRUNKS]
        local = {}
        for net, px, _ in risers[side]:
            if net not in TRUNKS:
                local.setdefault(net, []).append(px)
        packed = []
        for net, xs in sorted(local.items(), key=lambda item: min(item[1])):
            for row in packed:
                if row[-1][1] + 1.0 < min(xs):
                    row.append((net, max(xs)))
                    break
            else:
                packed.append([(net, max(xs))])
        order[side] = {net: i for i, net in enumerate(rows)}
        order[side].update({net: len(rows) + i for i, row in enumerate(packed) for net, _ in row})
    depth = max(order['bottom'].values()) * PITCH + TRACK
    y0 = g(y_low + depth + 1.2)
    height = max(s[2] for s in strips)
    y_row = {'bottom': {net: g(y0 - 1.2 - TRACK - i * PITCH) for net, i in order['bottom'].items()},
             'top': {net: g(y0 + height + 1.2 + i * PITCH) for net, i in order['top'].items()}}

    for kind, w, length, *_, x in strips:
        pcell(cell, kind, {'w': um(w), 'l': um(length), 'b': '0'}, x, y0)
    for (_, xa, offset), (_, xb, _) in jumpers:
        box(cell, 'm1', xa, y0 + offset - 0.13, xb, y0 + offset + 0.13)
    for side in ('bottom', 'top'):
        reach = {}
        for net, px, offset in risers[side]:
            py, ty = y0 + offset, y_row[side][net]
            box(cell, 'v1', px - 0.095, py - 0.095, px + 0.095, py + 0.095)
            box(cell, 'm2', px - 0.15, min(py - 0.15, ty), px + 0.15, max(py + 0.15, ty + TRACK))
            box(cell, 'v2', px - 0.095, ty + 0.105, px + 0.095, ty + 0.295)
            reach.setdefault(net, []).append(px)
        for net, xs in reach.items():
            y = y_row[side][net]
            box(cell, 'm3', min(xs) - 0.3, y, max(xs) + 0.3, y + TRACK)
            nets.add(net, min(xs) - 0.3, max(xs) + 0.3, y, y + TRACK)
    return max(y_row['top'].values()) + TRACK, strips[0][5] - 0.2, strips[-1][5] + strips[-1][1] + 0.2


def caps(col, y):
    """the cap tiers from y, each cap landing on its two trunks below its lower edge: the bottom plate on a
    metal5 tab, the top plate on TopMetal1 down to a pad"""
    cell = col.cell
    for tier in CAPS:
        for (left, xl, (wl, *_)), (right, xr, _) in zip(tier, tier[1:]):
            if xr - (xl + wl) - 2 * PLATE < M5_F:
                raise ValueError(f'the bottom plates of {left} and {right} are closer than M5.f allows')
        cap_y = g(y + 5.0)
        for _, x, (w, l, top, bottom) in tier:
            pcell(cell, 'cmim', {'w': um(w), 'l': um(l)}, x, cap_y)
            xb, xt = col.x[bottom], col.x[top]
            if not (x + 1 < xb < x + w - 1 and x + 1.5 < xt < x + w - 1.5):
                raise ValueError(f'the trunks of {top} and {bottom} are not under the cap at {x}')
            box(cell, 'm5', xb - 0.5, cap_y - 2.2, xb + 0.5, cap_y)
            cuts(cell, 'v4', xb - 0.4, cap_y - 2.1, xb + 0.4, cap_y - 1.3)
            col.nets.add(bottom, xb, xb, cap_y - 2.1, cap_y - 1.3)
            box(cell, 'm5', xt - 0.85, cap_y - 5.0, xt + 0.85, cap_y - 3.2)
            cuts(cell, 'v4', xt - 0.4, cap_y - 4.9, xt + 0.4, cap_y - 3.3)
            cuts(cell, 'tv1', xt - 0.85, cap_y - 5.0, xt + 0.85, cap_y - 3.2)
            box(cell, 'tm1', xt - 1.0, cap_y - 5.1, xt + 1.0, cap_y + 2)
            col.nets.add(top, xt, xt, cap_y - 4.9, cap_y - 3.3)
        y = cap_y + max(c[2][1] for c in tier) + 2.0


def draw_replica():
    cell = ly.create_cell('replica_cm')
    col = Column('replica_cm_rows', TRUNKS, DEVICES, {'vss': 2})

    # resistors at the bottom, then the nmos rows, the pmos rows in an n-well on vdd and the input pair in
    # an n-well of its own on tail
    band_top, band_left, band_right = resistor_band(col.cell, col.nets, 2.5, [RPPD, RHIGH])
    col.spans.append((band_left, band_right))
    y = col.rows(N_ROWS, band_top + 1.0, 'ptap1')
    spans = list(col.spans)
    y = col.well(P_ROWS, g(y + 1.5), 'vdd')
    spans += col.spans
    top = col.well(PAIR_ROWS, g(y + 3.0), 'tail')
    spans += col.spans
    col.spans = spans

    caps(col, 2.0)
    col.trunks()
    cell.insert(pya.DCellInstArray(col.cell.cell_index(), pya.DTrans()))

    # substrate ring round the cell, tied to vss where its trunk meets it
    half = g(col.half() + 1.5)
    ring(cell, 'ptap1', -half - 1, 0, half + 1, g(top + 1.5))
    x, half = col.x['vss'], col.w['vss'] / 2
    stack(cell, x - half, 0.03, x + half, 0.97, 'm1', 'm4')

    for net in PORTS:
        x1, x2, y1, y2 = col.nets.tracks[net][0]
        if net in col.x:
            label(cell, 'm4', net, col.x[net], (y1 + y2) / 2)
        else:
            label(cell, 'm3', net, (x1 + x2) / 2, (y1 + y2) / 2)
    return cell


# klayout -rd png=FOLDER also writes FOLDER/layout_replica_cm.png
write(draw_replica(), globals().get('png'))
