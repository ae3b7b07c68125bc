import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import box, cuts, extent, g, label, ly, pcell, ring, stack, um, write  # noqa: E402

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
# mim caps (w um, l um, top plate, bottom plate) in tiers from the bottom up, each at its left edge
CAPS = [
    [('c2', -38.5, (36, 36, 'vbp2', 'vdd')), ('c3', 2.5, (36, 36, 'vbn3', 'vss'))],
    [('cc', -41.5, (50, 50, 'xz', 'vota')), ('c4f', 10.0, (30, 30, 'g4r', 'vss'))],
    [('cwd', 2.5, (30, 30, 'wd', 'vss'))],
]
TRUNK_PITCH = 1.2
TRUNK_W = 0.8    # two via3 across
SUPPLY_SLOTS = {'vss': 2}

GAP = 0.8        # active to active between units
PITCH = 0.7      # metal3 tracks
TRACK = 0.4


class Nets:
    """metal3 track pieces of every net, for the trunks"""

    def __init__(self):
        self.tracks = {}

    def add(self, net, x1, x2, y1, y2):
        self.tracks.setdefault(net, []).append([x1, x2, y1, y2])


def expand(spec):
    """units (device, fingers, mirrored, device drawn) from left to right; a dummy is (None, 1, mirrored, the
    device whose finger it copies)"""
    def parse(text):
        name, ng = text.split(':')
        return name, int(ng)

    def plain(key):
        return [(name, ng, False, name) for name, ng in map(parse, spec.get(key, []))]
    if 'half' not in spec:
        return plain('units')
    half = [parse(t) for t in spec['half']]
    swap = spec.get('swap', {})
    like = half[0][0]
    units = [(None, 1, False, like)] + [(n, ng, False, n) for n, ng in half]
    if 'centre' in spec:
        n, ng = parse(spec['centre'])
        units.append((n, ng, False, n))
    units += [(swap.get(n, n), ng, True, swap.get(n, n)) for n, ng in reversed(half)] + [(None, 1, True, like)]
    return plain('left') + units + plain('right')


def variant_of(name, ng):
    kind, w, l, total, *_ = DEVICES[name]
    return ly.create_cell(kind, 'SG13_dev', {'w': um(g(w / total * ng)), 'l': um(l), 'ng': str(ng)})


def mos_row(cell, nets, units, y0, supply, wide):
    """units centred on x = 0 with their actives from y0, metal3 tracks of the sources and drains over the
    actives and those of the gates above them; wide gives a net's track more than one pitch. Returns the
    row's top edge and x span"""
    variants = [variant_of(like, ng) for _, ng, _, like in units]
    widths = [extent(v, 'activ')[0].width() for v in variants]
    heights = [DEVICES[like][1] / DEVICES[like][3] for _, _, _, like in units]
    sd, gates = [supply], []
    for name, *_ in units:
        if name:
            d, gate, s = DEVICES[name][4:]
            sd += [n for n in (s, d) if n not in sd]
            gates += [gate] if gate not in gates else []
    span = {net: TRACK + (wide.get(net, 1) - 1) * PITCH for net in sd}
    y_sd, y = {}, y0 + 0.3
    for net in sd:
        y_sd[net] = y
        y += span[net] + PITCH - TRACK
    top = g(max(max(heights), y - y0))
    y_gate = {net: y0 + top + 1.5 + i * PITCH for i, net in enumerate(gates)}
    reach = {}

    x = g(-(sum(widths) + GAP * (len(units) - 1)) / 2)
    left = x
    for (name, ng, mirror, like), variant, width, wf in zip(units, variants, widths, heights):
        if mirror:
            cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(2, True, x + width, y0)))
            place = lambda u: x + width - u  # noqa: E731
        else:
            cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(x, y0)))
            place = lambda u: x + u  # noqa: E731
        stripes = [place((b.left + b.right) / 2) for b in extent(variant, 'm1')]
        fingers = [sorted((place(b.left), place(b.right))) for b in extent(variant, 'poly')]
        d, gate, s = DEVICES[name][4:] if name else (supply, supply, supply)
        for k, sx in enumerate(stripes):
            net = s if k % 2 == 0 else d
            ty = y_sd[net]
            box(cell, 'm1', sx - 0.105, y0, sx + 0.105, y0 + wf)
            cuts(cell, 'v1', sx - 0.105, y0, sx + 0.105, y0 + wf, 0.01)
            box(cell, 'm2', sx - 0.105, y0, sx + 0.105, max(y0 + wf, ty + span[net], y0 + 0.8))
            cuts(cell, 'v2', sx - 0.105, ty, sx + 0.105, ty + span[net], 0.01)
            reach.setdefault(net, []).append(sx)

        # gates joined on poly above the band, contacted, and up on metal2 to their track
        for fx1, fx2 in fingers:
            if wf < top:
                box(cell, 'poly', fx1, y0 + wf, fx2, y0 + top + 0.2)
        gx1, gx2 = min(f[0] for f in fingers), max(f[1] for f in fingers)
        cx = (gx1 + gx2) / 2
        gx1, gx2 = min(gx1, cx - 0.2), max(gx2, cx + 0.2)
        yt = y0 + top
        box(cell, 'poly', gx1, yt + 0.1, gx2, yt + 0.9)
        cuts(cell, 'cont', gx1, yt + 0.45, gx2, yt + 0.75)
        if name:
            box(cell, 'm1', gx1, yt + 0.47, gx2, yt + 1.25)
            box(cell, 'v1', cx - 0.095, yt + 0.95, cx + 0.095, yt + 1.14)
            ty = y_gate[gate]
            box(cell, 'm2', cx - 0.15, yt + 0.9, cx + 0.15, ty + TRACK)
            box(cell, 'v2', cx - 0.095, ty + 0.105, cx + 0.095, ty + 0.295)
            reach.setdefault(('gate', gate), []).append(cx)
        else:
            box(cell, 'm1', min(stripes) - 0.105, yt + 0.47, max(stripes) + 0.105, yt + 1.0)
            for sx in stripes:
                box(cell, 'm1', sx - 0.105, y0 + wf, sx + 0.105, yt + 0.6)
        x = g(x + width + GAP)
    right = x - GAP

    for key, xs in reach.items():
        net, y, h = (key[1], y_gate[key[1]], TRACK) if isinstance(key, tuple) else (key, y_sd[key], span[key])
        box(cell, 'm3', min(xs) - 0.3, y, max(xs) + 0.3, y + h)
        nets.add(net, min(xs) - 0.3, max(xs) + 0.3, y, y + h)
    return (y0 + top + 1.5 + (len(gates) - 1) * PITCH + TRACK), left, right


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


class Column:
    """rows on one axis, with their trunks"""

    def __init__(self, name, trunks):
        self.cell = ly.create_cell(name)
        self.nets = Nets()
        slots = [SUPPLY_SLOTS.get(net, 1) for net in trunks]
        self.x, self.w, start = {}, {}, -(sum(slots) - 1) / 2
        for net, count in zip(trunks, slots):
            self.x[net] = g((start + (count - 1) / 2) * TRUNK_PITCH)
            self.w[net] = TRUNK_W + (count - 1) * TRUNK_PITCH
            start += count
        self.bay = (min(self.x.values()) - 1.5, max(self.x.values()) + 1.5)
        self.ties = []   # (net, y1, y2) of the taps that the supply trunks cross
        self.spans = []

    def rows(self, rows, y, tap):
        """rows upwards from y, each above a tap strip that spans it and the trunks; returns the top"""
        for _, spec in rows:
            units = expand(spec)
            kind = DEVICES[units[0][3]][0]
            supply = spec.get('supply', 'vss' if kind == 'nmos' else 'vdd')
            top, left, right = mos_row(self.cell, self.nets, units, y + 2.0, supply, spec.get('wide', {}))
            x1, x2 = min(left, self.bay[0]) - 0.5, max(right, self.bay[1]) + 0.5
            pcell(self.cell, tap, {'w': um(g(x2 - x1)), 'l': '1u'}, x1, y)
            self.ties.append((supply, y, y + 1))
            self.spans.append((x1, x2))
            y = top + 0.6
        return y

    def half(self):
        return max(max(-a, b) for a, b in self.spans)

    def well(self, rows, y, net):
        """rows in an n-well inside an ntap ring tied to net, from y; returns the ring's top edge"""
        self.spans = []
        top = self.rows(rows, y + 2.0, 'ntap1')
        half = g(self.half() + 2.5)
        ring_top = g(top + 1.5)
        ring(self.cell, 'ntap1', -half, y, half, ring_top)
        box(self.cell, 'nwell', -half, y, half, ring_top)
        self.ties += [(net, y, y + 1), (net, ring_top - 1, ring_top)]
        self.spans = [(-half, half)]
        return ring_top

    def trunks(self):
        """trunks from each net's lowest to its highest piece, with via3 where they cross a track"""
        cell = self.cell
        for net, pieces in self.nets.tracks.items():
            if net not in self.x:
                if len({round(p[2], 3) for p in pieces}) > 1:
                    raise ValueError(f'{net} spans more than one track but has no trunk in {cell.name}')
                continue
            xt = self.x[net]
            tie = [t for t in self.ties if t[0] == net]
            lo = min([p[2] for p in pieces] + [t[1] for t in tie] + ([0] if net == 'vss' else []))
            hi = max([p[3] for p in pieces] + [t[2] for t in tie])
            half = self.w[net] / 2
            box(cell, 'm4', xt - half, lo, xt + half, hi)
            for x1, x2, y1, y2 in pieces:
                if x1 != x2:
                    box(cell, 'm3', min(x1, xt - half - 0.05), y1, max(x2, xt + half + 0.05), y2)
                    cuts(cell, 'v3', xt - half, y1, xt + half, y2)
        for net, y1, y2 in self.ties:
            half = self.w[net] / 2
            stack(cell, self.x[net] - half, y1 + 0.03, self.x[net] + half, y2 - 0.03, 'm1', 'm4')


def caps(col, y):
    """the cap tiers from y, each cap landing on its two trunks below its lower edge: the bottom plate on a
    metal5 tab, the top plate on TopMetal1 down to a pad"""
    cell = col.cell
    for tier in CAPS:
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
    col = Column('replica_cm_rows', TRUNKS)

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
