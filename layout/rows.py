"""rows of kit transistors with metal3 tracks, and the metal4 trunks of a column of rows"""
import pya

from draw import box, cuts, extent, g, ly, pcell, ring, stack, um

TRUNK_PITCH = 1.2
TRUNK_W = 0.8    # two via3 across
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
    like = spec.get('dummy', half[0][0])
    units = [(None, 1, False, like)] + [(n, ng, False, n) for n, ng in half]
    if 'centre' in spec:
        n, ng = parse(spec['centre'])
        units.append((n, ng, False, n))
    units += [(swap.get(n, n), ng, True, swap.get(n, n)) for n, ng in reversed(half)] + [(None, 1, True, like)]
    return plain('left') + units + plain('right')


def variant_of(devices, name, ng):
    kind, w, l, total, *_ = devices[name]
    return ly.create_cell(kind, 'SG13_dev', {'w': um(g(w / total * ng)), 'l': um(l), 'ng': str(ng)})


def mos_row(cell, nets, devices, units, y0, supply, wide=None):
    """units centred on x = 0 with their actives from y0, metal3 tracks of the sources and drains over the
    actives and those of the gates above them; wide gives a net's track more than one pitch. Returns the
    row's top edge and x span"""
    wide = wide or {}
    variants = [variant_of(devices, like, ng) for _, ng, _, like in units]
    widths = [extent(v, 'activ')[0].width() for v in variants]
    heights = [devices[like][1] / devices[like][3] for _, _, _, like in units]
    sd, gates = [supply], []
    for name, *_ in units:
        if name:
            d, gate, s = devices[name][4:]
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
        d, gate, s = devices[name][4:] if name else (supply, supply, supply)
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


class Column:
    """rows on one axis, with their trunks"""

    def __init__(self, name, trunks, devices, slots=None):
        self.cell = ly.create_cell(name)
        self.devices = devices
        self.nets = Nets()
        slots = [(slots or {}).get(net, 1) for net in trunks]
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
            kind = self.devices[units[0][3]][0]
            supply = spec.get('supply', 'vss' if kind == 'nmos' else 'vdd')
            top, left, right = mos_row(self.cell, self.nets, self.devices, units, y + 2.0, supply,
                                       spec.get('wide'))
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
