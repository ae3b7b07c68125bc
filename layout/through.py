import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import L, box, cuts, extent, g, label, ly, pcell, ring, stack, um, write  # noqa: E402
from pairs import (GAP, RAIL, RAIL_GAP, abba, cap_group, landing, mirrored, mos_row, place_columns, span,  # noqa: E402
                   width_for)

# sizes: mos (w um, l um, ng, fingers a unit), a half's for m3, m4 and m5 and the whole device's for the
# footer ft and the headers h4 and h5; inverters (w um, l um, ng), ip1 and in1 from lten to ltenb, ip2 and
# in2 from ltenb to ltenn; the output pull-up pu of each half (w um, l um, ng); rhigh (w um, l um); cap_cmim
# (w um, l um, m)
SIZES = {
    'm3': (120, 0.13, 12, 3),
    'm4': (51.6, 1.0, 6, 1),
    'm5': (120, 0.13, 12, 3),
    'ft': (100, 0.13, 10, 10),
    'h5': (180, 0.2, 18, 18),
    'h4': (40, 0.2, 4, 2),
    'ip1': (8, 0.13, 2),
    'in1': (4, 0.13, 1),
    'ip2': (8, 0.13, 2),
    'in2': (4, 0.13, 1),
    'pu': (2, 0.13, 1),
    'rb': (0.5, 25),
    'c3': (40, 40, 1),
    'c4': (40, 40, 1),
    'c5': (40, 40, 1),
}

# drain current at ff_cold, mA: a half's for m3, m4 and m5, both halves' for the footer and headers
CURRENT = {'m3': 2.8, 'm4': 1.0, 'm5': 1.8, 'ft': 5.6, 'h4': 2.0, 'h5': 3.6}
STRIPE = 0.96   # mA along a 0.21 um source or drain stripe, Metal1 and Metal2 together
VIA = 0.4       # mA a Via2

# the pin on each coupling cap's bottom plate, the far plate, in its own half: the input or Y
PLATES = {'3': 'in', '4': 'y', '5': 'in'}

R_CLEAR = 1.2   # row end to the rhigh body
RISER = 1.2     # rhigh body to its Metal2 riser, which is 0.6 um wide


def units_of(name):
    w, l, ng, unit_ng = SIZES[name]
    units = ng // unit_ng
    if units * unit_ng != ng or units % 2:
        raise ValueError(f'{name}: {ng} fingers do not split into pairs of {unit_ng}-finger units')
    return units


def variant(kind, name, ng):
    w, l, total = SIZES[name][:3]
    return ly.create_cell(kind, 'SG13_dev', {'w': um(g(w / total * ng)), 'l': um(l), 'ng': str(ng)})


def active_width(kind, name, ng):
    return extent(variant(kind, name, ng), 'activ')[0].width()


def half_width(name, kind):
    """distance from the axis to the row end, as mos_row places the units"""
    unit_ng = SIZES[name][3]
    units = units_of(name)
    widths = [active_width(kind, name, n) for n in (1, unit_ng)]
    return g((2 * widths[0] + units * widths[1] + (units + 1) * GAP) / 2)


def resistor():
    w, length = SIZES['rb']
    return ly.create_cell('rhigh', 'SG13_dev', {'w': um(w), 'l': um(length), 'b': '0'})


def band_for(current, stripe):
    """width of a Metal3 strap over a switch for its current in mA, with enough Via2 on a stripe that
    carries stripe mA"""
    vias = math.ceil(stripe / VIA - 1e-6)
    return max(width_for(current), math.ceil((0.41 * vias - 0.12) / 0.2 - 1e-6) * 0.2)


def reach(name, kind):
    """inner edge of the ring round a device's rows and its rhigh"""
    return g(half_width(name, kind) + R_CLEAR + RISER + 0.6 + 1.0)


def block(cell, name, kind, y0, columns):
    """both halves of a device in two rows from y0, ABBA over BAAB (ABBAAB over BAABBA with three units a
    half in a row) with a dummy at each row end, the upper row the lower one upside down with the halves
    exchanged. The rows part just enough for the rhigh to stand between their rails."""
    w, l, ng, unit_ng = SIZES[name]
    wf = w / ng
    order = abba(units_of(name))
    other = ['b' if tag == 'a' else 'a' for tag in order]
    strap = width_for(CURRENT[name] / 2)
    foot, head = extent(resistor(), 'm1')
    between = RAIL / 2 + 2 * RAIL_GAP + 2 * (wf + 2.0)
    middle = g(max(0.8, head.top - (foot.bottom + foot.top) / 2 + 0.59 - between))
    y0 = g(y0 + RAIL + RAIL_GAP)
    lower = mos_row(cell, f'{cell.name}_{name}_lower', kind, l, wf, ['dummy'] + order + ['dummy'], unit_ng, y0,
                    False, strap, columns, None)
    upper = mos_row(cell, f'{cell.name}_{name}_upper', kind, l, wf, ['dummy'] + other + ['dummy'], unit_ng,
                    g(lower['edge'] + middle + wf + 2.0), True, strap, columns, None)
    return [lower, upper]


def bias_pair(cell, net, rows):
    """the rhigh of each half standing beyond its rows' end, its foot under the lower rail, where a Metal1
    line joins it to the other half's across the axis and carries the port's label. The head rises on
    Metal2 to its half's gate bus in the upper row. Both risers span both upper buses to stay alike.
    Returns the hole that a well must leave round the resistor, as distances from the axis and heights."""
    w, length = SIZES['rb']
    lower, upper = rows
    variant = resistor()
    foot, head = extent(variant, 'm1')
    body = extent(variant, 'poly')
    x = g(max(-lower['left'], lower['right'], -upper['left'], upper['right']) + R_CLEAR)
    y = g(sum(lower['rail']) / 2 - (foot.bottom + foot.top) / 2)
    top = g(y + head.top + 0.09)
    low = min(lo for lo, _ in upper['buses'].values())
    for s in (-1, 1):
        b, _ = mirrored(cell, s)
        pcell(cell, 'rhigh', {'w': um(w), 'l': um(length), 'b': '0'}, x if s > 0 else -x - w, y)
        b('m1', x + head.left, top - 0.4, x + RISER + 0.6, top)
        cuts(cell, 'v1', s * (x + RISER), top - 0.4, s * (x + RISER + 0.6), top)
        b('m2', x + RISER, low, x + RISER + 0.6, top)
    box(cell, 'm1', -x - foot.right, y + foot.bottom, x + foot.right, y + foot.top)
    label(cell, 'm1', net, 0, y + (foot.bottom + foot.top) / 2)
    return x - 0.7, x + w + 0.7, y + body[0].bottom - 0.7, y + body[-1].top + 0.7


def switch_units(kind, names):
    """(name, fingers, x of the active's left edge, mirrored) from left to right: the first device is one
    unit on the axis and every other one two units mirrored about it, outwards in the order given"""
    first = names[0]
    width = active_width(kind, first, SIZES[first][2])
    units = [(first, SIZES[first][2], -width / 2, False)]
    edge = width / 2
    for name in names[1:]:
        ng = SIZES[name][3]
        width = active_width(kind, name, ng)
        x = g(edge + GAP)
        units = [(name, ng, -x - width, False)] + units + [(name, ng, x, True)]
        edge = x + width
    return units, g(edge)


def switch_row(cell, kind, names, y, bands):
    """the footer or the headers on the axis with their actives from y, as switch_units places them. bands
    lists from the bottom up each strap's net, its width and the stripes that it takes (source, or the
    drains of a device); every strap is a Metal3 band over the active, and the caller runs it out. The gates
    are joined on poly above the row, with a pad on the axis for the control line. Returns the bands' heights
    and the pad."""
    units, _ = switch_units(kind, names)
    widths = {g(SIZES[name][0] / SIZES[name][2]) for name in names}
    if len(widths) > 1:
        raise ValueError(f'{names}: the devices of one row need one finger width')
    wf = widths.pop()
    heights, edge = {}, y + 0.5
    for net, width, _ in bands:
        heights[net] = (g(edge), g(edge + width))
        edge += width + 0.5
    if edge > y + wf + 0.01:
        raise ValueError(f'{names}: {wf:g} um fingers leave no room for the straps')
    takes = {which: net for net, _, which in bands}

    gates = []
    for name, ng, x, mirror in units:
        part = variant(kind, name, ng)
        width = extent(part, 'activ')[0].width()
        if mirror:
            cell.insert(pya.DCellInstArray(part.cell_index(), pya.DTrans(2, True, x + width, y)))
            place = lambda u: x + width - u  # noqa: E731
        else:
            cell.insert(pya.DCellInstArray(part.cell_index(), pya.DTrans(x, y)))
            place = lambda u: x + u  # noqa: E731
        stripe_current = 2 * CURRENT[name] / SIZES[name][2]
        for k, b in enumerate(extent(part, 'm1')):
            sx = place((b.left + b.right) / 2)
            net = takes['source' if k % 2 == 0 else name]
            lo, hi = heights[net]
            vias = int((hi - lo - 0.1 + 0.22) / 0.41 + 1e-6)
            if stripe_current * max(lo - y, y + wf - hi) / wf > STRIPE or stripe_current > VIA * vias:
                raise ValueError(f'{name}: {stripe_current:.2f} mA a stripe is too much for the {net} strap')
            box(cell, 'm1', sx - 0.105, y, sx + 0.105, y + wf)
            cuts(cell, 'v1', sx - 0.105, y, sx + 0.105, y + wf, 0.01)
            box(cell, 'm2', sx - 0.105, y, sx + 0.105, y + wf)
            cuts(cell, 'v2', sx - 0.105, lo, sx + 0.105, hi, 0.01)
        fingers = [sorted((place(f.left), place(f.right))) for f in extent(part, 'poly')]
        gx1, gx2 = min(f[0] for f in fingers), max(f[1] for f in fingers)
        box(cell, 'poly', gx1, y + wf + 0.1, gx2, y + wf + 0.9)
        cuts(cell, 'cont', gx1, y + wf + 0.45, gx2, y + wf + 0.75)
        gates += [gx1, gx2]
    pad = (g(y + wf + 0.47), g(y + wf + 1.27))
    box(cell, 'm1', min(gates), pad[0], max(gates), y + wf + 0.73)
    box(cell, 'm1', -0.4, pad[0], 0.4, pad[1])
    return heights, pad


def inverters(cell, y):
    """lten to ltenb left of the axis and ltenb to ltenn right of it, mirror images, above the n-well ring
    whose top edge is at y, with the output pull-ups beyond them. Each inverter is a pmos in the ring's
    well under an nmos, with their drains on one Metal1 line and their gates on one poly bar, contacted on
    the side away from the axis. ltenb goes down the axis on Metal4 and ltenn on Metal5, and ltenn crosses
    to the pull-ups' gates on Metal3. Returns the height of the tap strip above the nmos, the tops of the
    two lines, the half width of the inverters' well, and the distance of a pull-up's drain from the axis
    with its height."""
    tall = max(SIZES[p][0] / SIZES[p][2] for p in ('ip1', 'ip2'))
    yp = g(y + 0.8)
    pad = g(yp + tall + 0.65)
    yn = g(yp + tall + 1.4)
    top = yn + max(SIZES[n][0] / SIZES[n][2] for n in ('in1', 'in2'))
    tap = g(top + 0.6)
    ends = {}
    for s, (p_name, n_name) in ((-1, ('ip1', 'in1')), (1, ('ip2', 'in2'))):
        b, _ = mirrored(cell, s)
        params = {name: {'w': um(SIZES[name][0]), 'l': um(SIZES[name][1]), 'ng': str(SIZES[name][2])}
                  for name in (p_name, n_name)}
        width = extent(ly.create_cell('pmos', 'SG13_dev', params[p_name]), 'activ')[0].width()
        origin = g(width + 1.0)
        parts = {}
        for kind, name, y0 in (('pmos', p_name, yp), ('nmos', n_name, yn)):
            if s < 0:
                part = pcell(cell, kind, params[name], -origin, y0)
            else:
                part = pcell(cell, kind, params[name], origin, y0, 2, True)
            parts[kind] = (part, y0, SIZES[name][0] / SIZES[name][2])

        # drains on one line, sources down to the ring and up to the tap strip
        p_part, _, p_tall = parts['pmos']
        n_part, _, n_tall = parts['nmos']
        p_stripes = [origin - (e.left + e.right) / 2 for e in extent(p_part, 'm1')]
        n_stripes = [origin - (e.left + e.right) / 2 for e in extent(n_part, 'm1')]
        drain = p_stripes[1]
        if abs(n_stripes[1] - drain) > 0.001:
            raise ValueError(f'{n_name}: its drain is not over the drain of {p_name}')
        b('m1', drain - 0.105, yp, drain + 0.105, yn + n_tall)
        for u in p_stripes[::2]:
            b('m1', u - 0.105, y - 0.5, u + 0.105, yp)
        for u in n_stripes[::2]:
            b('m1', u - 0.105, yn + n_tall, u + 0.105, tap + 0.5)

        # gate bar between the wells, contact beyond the outer source
        fingers = extent(p_part, 'poly') + extent(n_part, 'poly')
        inner = origin - max(f.right for f in fingers)
        for f in extent(p_part, 'poly'):
            b('poly', origin - f.right, yp + p_tall, origin - f.left, pad + 0.15)
        for f in extent(n_part, 'poly'):
            b('poly', origin - f.right, pad - 0.15, origin - f.left, yn)
        b('poly', inner, pad - 0.15, origin + 0.4, pad + 0.15)
        cuts(cell, 'cont', s * (origin + 0.1), pad - 0.15, s * (origin + 0.4), pad + 0.15)
        b('m1', origin + 0.03, pad - 0.15, origin + 0.85, pad + 0.15)
        cuts(cell, 'v1', s * (origin + 0.47), pad - 0.15, s * (origin + 0.85), pad + 0.15)
        ends[s] = (origin, drain)

    # output pull-ups beyond them, mirror images, sources down to the ring and gates up to the ltenn bar;
    # each drain goes out on Metal3 to its output column
    params = {'w': um(SIZES['pu'][0]), 'l': um(SIZES['pu'][1]), 'ng': str(SIZES['pu'][2])}
    width = extent(ly.create_cell('pmos', 'SG13_dev', params), 'activ')[0].width()
    outer = g(max(origin for origin, _ in ends.values()) + 4.0 + width)
    for s in (-1, 1):
        b, st = mirrored(cell, s)
        if s < 0:
            part = pcell(cell, 'pmos', params, -outer, yp)
        else:
            part = pcell(cell, 'pmos', params, outer, yp, 2, True)
        out, source = (outer - (e.left + e.right) / 2 for e in extent(part, 'm1'))
        b('m1', source - 0.105, y - 0.5, source + 0.105, yp)
        for layer in ('m1', 'm2', 'm3'):
            b(layer, out - 0.105, yp, out + 0.105, yp + SIZES['pu'][0])
        for layer in ('v1', 'v2'):
            cuts(cell, layer, s * (out - 0.105), yp, s * (out + 0.105), yp + SIZES['pu'][0], 0.01)
        finger = extent(part, 'poly')[0]
        gate = outer - (finger.left + finger.right) / 2
        b('poly', outer - finger.right, yp + SIZES['pu'][0], outer - finger.left, yn + 1.1)
        st(gate - 0.2, yn + 1.1, gate + 0.2, yn + 1.5, 'm1', 'm3')
        b('poly', gate - 0.2, yn + 1.1, gate + 0.2, yn + 1.5)
        cuts(cell, 'cont', s * (gate - 0.2), yn + 1.1, s * (gate + 0.2), yn + 1.5)
    box(cell, 'm3', -gate - 0.2, yn + 0.9, gate + 0.2, yn + 1.7)

    half = g(outer + 1.0)
    box(cell, 'nwell', -half, y - 0.5, half, yp + tall + 0.31)
    pcell(cell, 'ptap1', {'w': um(g(2 * half)), 'l': '1u'}, -half, tap)

    # lten in from the left, ltenb across to the right gate and down, ltenn from the right drain and down
    origin, drain = ends[-1]
    box(cell, 'm2', -origin - 3.0, pad - 0.2, -origin - 0.47, pad + 0.2)
    stack(cell, -origin - 3.0, pad - 0.4, -origin - 2.2, pad + 0.4, 'm2', 'm4')
    label(cell, 'm4', 'lten', -origin - 2.6, pad)
    cuts(cell, 'v1', -drain - 0.105, pad - 0.2, -drain + 0.105, pad + 0.2, 0.01)
    box(cell, 'm2', -drain - 0.15, pad - 0.2, ends[1][0] + 0.85, pad + 0.2)
    stack(cell, -0.4, pad - 0.4, 0.4, pad + 0.4, 'm2', 'm4')
    origin, drain = ends[1]
    cuts(cell, 'v1', drain - 0.105, yn + 0.9, drain + 0.105, yn + 1.7, 0.01)
    box(cell, 'm2', -0.4, yn + 0.9, drain + 0.15, yn + 1.7)
    stack(cell, -0.4, yn + 0.9, 0.4, yn + 1.7, 'm2', 'm5')
    return {'tap': tap, 'ltenb': pad + 0.4, 'ltenn': yn + 1.7, 'half': half, 'pull': (out, yp, yp + SIZES['pu'][0])}


def nwell(cell, x1, y1, x2, y2, holes):
    """n-well over the box, open round each rhigh (holes as from bias_pair) so that it lies on the substrate"""
    region = pya.Region(pya.DBox(x1, y1, x2, y2).to_itype(ly.dbu))
    for inner, outer, bottom, top in holes:
        for s in (-1, 1):
            xs = sorted((s * inner, s * outer))
            region -= pya.Region(pya.DBox(xs[0], bottom, xs[1], top).to_itype(ly.dbu))
    cell.shapes(L['nwell']).insert(region)


def draw_through():
    cell = ly.create_cell('lna_through')

    # supply, output and gate columns outside the rings; the supply column carries foot, head4 and head5 in turn
    n_half = max(reach('m3', 'nmos'), reach('m4', 'nmos'), switch_units('nmos', ['ft'])[1] + 1.0)
    p_half = max(reach('m5', 'pmos'), switch_units('pmos', ['h5', 'h4'])[1] + 1.0)
    rail_w = width_for(max(CURRENT['ft'], CURRENT['h4'] + CURRENT['h5']) / 2)
    columns = place_columns(g(max(n_half, p_half) + 2), [('supply', rail_w), ('out', width_for(CURRENT['m3'])),
                                                         ('gate', 1.0)])

    # footer, m3 and m4 in the nmos ring
    y_ring = 2.5
    y_foot = g(y_ring + 2.2)
    band = band_for(CURRENT['ft'], 2 * CURRENT['ft'] / SIZES['ft'][2])
    foot, foot_pad = switch_row(cell, 'nmos', ['ft'], y_foot, [('vss', band, 'source'), ('foot', band, 'ft')])
    n3 = block(cell, 'm3', 'nmos', g(foot_pad[1] + 0.8), columns)
    bias_pair(cell, 'vbn3', n3)
    n4 = block(cell, 'm4', 'nmos', g(n3[-1]['rail'][1] + 1.0), columns)
    bias_pair(cell, 'vbn4', n4)
    n_top = g(n4[-1]['rail'][1] + 1.6)
    ring(cell, 'ptap1', -n_half - 1, y_ring, n_half + 1, n_top)

    # headers and m5 in the n-well ring, the well open round the m5 rhigh
    p_bottom = n_top + 1
    y_head = g(p_bottom + 2.2)
    bands = [(net, band_for(current, 2 * current / SIZES[name][2]), which) for net, current, name, which in
             (('head4', CURRENT['h4'], 'h4', 'h4'), ('vdd', CURRENT['h4'] + CURRENT['h5'], 'h4', 'source'),
              ('head5', CURRENT['h5'], 'h5', 'h5'))]
    head, head_pad = switch_row(cell, 'pmos', ['h5', 'h4'], y_head, bands)
    p5 = block(cell, 'm5', 'pmos', g(head_pad[1] + 0.8), columns)
    holes = [bias_pair(cell, 'vbp5', p5)]
    p_top = g(p5[-1]['rail'][1] + 1.6)
    ring(cell, 'ntap1', -p_half - 1, p_bottom, p_half + 1, p_top)
    nwell(cell, -p_half - 1, p_bottom, p_half + 1, p_top, holes)

    # inverters above the n-well ring
    drive = inverters(cell, p_top)

    # coupling caps level with their devices, outwards from the gate columns
    cap_x = columns['gate'][1] + 2.9
    rows = {'3': n3, '4': n4, '5': p5}
    sizes = {key: SIZES['c' + key] for key in rows}
    y_caps, floor = {}, y_ring
    for key in '345':
        lo, hi = span(rows[key], 'buses')
        y_caps[key] = g(max(floor, (lo + hi) / 2 - sizes[key][1] / 2))
        floor = y_caps[key] + sizes[key][1] + 3
    cap_edge = 0

    for s, out, pins in ((-1, 'ltp', {'in': 'inp', 'y': 'yp'}), (1, 'ltn', {'in': 'inn', 'y': 'yn'})):
        b, st = mirrored(cell, s)

        # supply column: foot from the footer to m3, head4 from m4 to the headers, head5 from them to m5
        lo, hi = columns['supply']
        for net, rows_of, start in (('foot', n3, foot), ('head4', n4, head), ('head5', p5, head)):
            band = start[net]
            b('m3', 0, band[0], hi, band[1])
            st(lo, band[0], hi, band[1], 'm3', 'm4')
            ends = [rows_of[0]['rail'][0], rows_of[-1]['rail'][1]]
            b('m4', lo, min(ends + list(band)), hi, max(ends + list(band)))

        # output column over every row's strap, up to the pull-up's drain
        lo, hi = columns['out']
        straps = span(n3 + n4 + p5, 'straps')
        drain, y1, y2 = drive['pull']
        b('m4', lo, straps[0], hi, y2)
        b('m3', drain - 0.105, y1, hi, y2)
        st(lo, y1, hi, y2, 'm3', 'm4')
        label(cell, 'm4', out, s * (lo + hi) / 2, sum(n3[0]['straps']['a' if s < 0 else 'b']) / 2)

        # gate columns to the top plates, each pin labelled on its lowest cap
        labelled = set()
        for key in '345':
            lo, hi = span(rows[key], 'buses')
            landing_y = g(min(max((lo + hi) / 2, y_caps[key] + 2), y_caps[key] + sizes[key][1] - 2))
            b('m4', columns['gate'][0], min(lo, landing_y - 1.3), columns['gate'][1], max(hi, landing_y + 1.3))
            landing(cell, s, columns['gate'], landing_y, cap_x)
            cap_edge = max(cap_edge, cap_group(cell, s, sizes[key], cap_x, y_caps[key]))
            pin = PLATES[key]
            if pin not in labelled:
                label(cell, 'm5', pins[pin], s * (cap_x + sizes[key][0] / 2), y_caps[key] + sizes[key][1] / 2)
                labelled.add(pin)

        # ground and supply straps to the rings' sides
        for net, start, half in (('vss', foot, n_half), ('vdd', head, p_half)):
            band = start[net]
            b('m3', 0, band[0], half + 0.97, band[1])
            st(half + 0.03, band[0], half + 0.97, band[1], 'm1', 'm3')

    # the input's bottom plates are joined by a bar outside the caps
    bar = (g(cap_edge + 2.1), g(cap_edge + 4.1))
    centres = [y_caps[key] + sizes[key][1] / 2 for key in '345' if PLATES[key] == 'in']
    for s in (-1, 1):
        b, _ = mirrored(cell, s)
        for centre in centres:
            b('m5', cap_edge, centre - 2, bar[1], centre + 2)
        b('m5', bar[0], min(centres) - 2, bar[1], max(centres) + 2)

    # control lines down the axis, ltenb to the headers and ltenn to the footer
    stack(cell, -0.4, head_pad[0], 0.4, head_pad[1], 'm1', 'm4')
    box(cell, 'm4', -0.4, head_pad[0], 0.4, drive['ltenb'])
    stack(cell, -0.4, foot_pad[0], 0.4, foot_pad[1], 'm1', 'm5')
    box(cell, 'm5', -0.4, foot_pad[0], 0.4, drive['ltenn'])

    # substrate guard ring round the cell, tied to the nmos ring and the inverters' tap on the axis
    outer = g(bar[1] + 2.1)
    top = g(max(drive['tap'] + 2.5, y_caps['5'] + sizes['5'][1] + 2.1))
    ring(cell, 'ptap1', -outer, 0, outer, top)
    box(cell, 'm1', -0.5, 0.5, 0.5, y_ring + 0.5)
    box(cell, 'm1', -0.5, drive['tap'] + 0.5, 0.5, top - 0.5)
    label(cell, 'm3', 'vss', -n_half / 2, sum(foot['vss']) / 2)
    label(cell, 'm3', 'vdd', -p_half / 2, sum(head['vdd']) / 2)
    return cell


def main():
    # klayout -rd png=FOLDER also writes FOLDER/layout_lna_through.png
    write(draw_through(), globals().get('png'))


main()
