import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import box, cuts, extent, g, label, ly, pcell, ring, stack, um, write  # noqa: E402
from pairs import (GAP, RAIL, RAIL_GAP, abba, cap_group, landing, mirrored, mos_row, place_columns, span,  # noqa: E402
                   wells, width_for)

# sizes per half: mos (w um, l um, ng, fingers a unit), resistor (w um, l um), cap_cmim (w um, l um, m);
# r_f also gives its units in parallel. The gain step's shunt (rs, sw) is one for both halves, and its
# inverters (ip, in, dp, dn) are single fingers given as (w um, l um).
SIZES = {
    'm1': (60, 0.2, 6, 1),
    'm2': (160, 0.2, 16, 4),
    'm3': (300, 0.13, 30, 5),
    'm4': (172, 1.0, 20, 5),
    'm5': (300, 0.13, 30, 5),
    'rf': (2, 4.4, 2),
    'rd': (4, 0.5),
    'r2': (0.5, 16),
    'rb': (0.5, 10),
    'c2': (45, 45, 1),
    'cd': (14, 14, 1),
    'c3': (45, 45, 2),
    'c4': (45, 45, 2),
    'c5': (45, 45, 2),
    'cn': (14, 14, 1),
    'sn2': (2, 0.13, 2, 2),
    'sp2': (4, 0.13, 2, 2),
    'sn': (1, 0.13, 2, 2),
    'sp': (2, 0.13, 2, 2),
    'rs': (20, 0.8),
    'sw': (120, 0.5, 12, 6),
    'ip': (1, 0.13),
    'in': (0.5, 0.13),
    'dp': (4, 0.13),
    'dn': (2, 0.13),
}

# gates whose bias resistor has a readiness switch across it, with the switch's nmos and pmos; the m2
# switches are wider because they set readiness at ss_cold
SWITCHED = {'m2': ('sn2', 'sp2'), 'm3': ('sn', 'sp'), 'm5': ('sn', 'sp')}

# drain current per half at ff_hot, mA
CURRENT = {'m1': 2.5, 'm2': 2.5, 'm3': 9, 'm4': 3.5, 'm5': 6}
# peak signal current through the gain-step shunt, mA, for 0.4 V across its 90 ohm; it carries no DC
SHUNT_PEAK = 4.5
SWITCH_GAP = 7.0  # bus to bus across a bias pair with readiness switches


def units_of(name):
    w, l, ng, unit_ng = SIZES[name]
    units = ng // unit_ng
    if units * unit_ng != ng or units % 2:
        raise ValueError(f'{name}: {ng} fingers do not split into pairs of {unit_ng}-finger units')
    return units


def device(cell, name, kind, y0, columns, tap=None, bias=None):
    """both halves of a device in two rows from y0, ABBA over BAAB (ABBAAB over BAABBA with three units
    a half in a row) with a dummy at each row end. The upper row is the lower one upside down with the
    halves exchanged, so that the gate buses face each other, and the bias pair lies between them with
    its readiness switches, if the gate has them."""
    w, l, ng, unit_ng = SIZES[name]
    wf = w / ng
    units = units_of(name)
    order = abba(units)
    other = ['b' if tag == 'a' else 'a' for tag in order]
    strap = width_for(CURRENT[name] / 2)
    middle = SWITCH_GAP if name in SWITCHED else 2.5 if bias else 0.8
    y0 = g(y0 + RAIL + RAIL_GAP)
    lower = mos_row(cell, f'{cell.name}_{name}_lower', kind, l, wf, ['dummy'] + order + ['dummy'], unit_ng, y0,
                    False, strap, columns, tap)
    upper = mos_row(cell, f'{cell.name}_{name}_upper', kind, l, wf, ['dummy'] + other + ['dummy'], unit_ng,
                    g(lower['edge'] + middle + wf + 2.0), True, strap, columns, tap)
    if bias:
        # a pair with switches sits higher, which centres the switches between the rows
        y = g(lower['edge'] + (1.5 if name in SWITCHED else 1.0))
        bias_pair(cell, bias[0], bias[1], y, lower['right'], {'a': upper['buses']['a'], 'b': lower['buses']['b']})
        if name in SWITCHED:
            lower['switch'] = switch_pair(cell, bias[0], bias[1], y, lower['right'], kind, upper['active'][0],
                                          SWITCHED[name])
    return [lower, upper]


def half_width(name):
    """distance from the axis to the row end, as mos_row places the units"""
    w, l, ng, unit_ng = SIZES[name]
    kind = 'pmos' if name in ('m2', 'm5') else 'nmos'
    units = units_of(name)
    widths = [extent(ly.create_cell(kind, 'SG13_dev', {'w': um(w / ng * n), 'l': um(l), 'ng': str(n)}), 'activ')[0].width()
              for n in (1, unit_ng)]
    return g((2 * widths[0] + units * widths[1] + (units + 1) * GAP) / 2)


def bias_reach(size, clear):
    """inner end and Metal2 riser of a bias pair whose risers clear the row ends at clear"""
    length = SIZES[size][1]
    inner = max(1.5, g(clear + 0.8 - length - 0.5))
    return inner, inner + length + 0.5


# readiness switches beyond each bias resistor's outer end, as distances from its Metal2 riser. The device
# that suits the rows' well comes first, then the other one and its tap, then the ring.
SWITCH_PLACE = {'pmos': {'sp': 1.0, 'sn': 3.0}, 'nmos': {'sn': 1.0, 'sp': 3.0}}
SWITCH_TAP = 4.7
SWITCH_REACH = 6.3


def switch_reach(size, clear):
    """inner edge of the ring round a bias pair with its readiness switches"""
    return bias_reach(size, clear)[1] + SWITCH_REACH


def bias_pair(cell, name, size, y, clear, buses):
    """rhigh pair across the axis, joined on the axis; each outer end runs on Metal2 to its half's
    gate bus beyond clear, where only that half's bus runs. Both risers span the heights of both buses
    to stay alike however tall the gap between the rows."""
    w, length = SIZES[size]
    inner, drop = bias_reach(size, clear)
    for s in (-1, 1):
        b, _ = mirrored(cell, s)
        pcell(cell, 'rhigh', {'w': um(w), 'l': um(length), 'b': '0'}, s * inner, y, 1, s > 0)
        b('m1', inner + length + 0.1, y - 0.1, drop + 0.3, y + w + 0.1)
        cuts(cell, 'v1', s * (drop - 0.3), y - 0.1, s * (drop + 0.3), y + w + 0.1)
        b('m2', drop - 0.3, buses['b'][0], drop + 0.3, buses['a'][1])
    box(cell, 'm1', -inner + 0.15, y, inner - 0.15, y + w)
    label(cell, 'm1', name, 0, y + w / 2)


def switch_pair(cell, name, size, y, clear, kind, well, sizes):
    """a transmission gate across each resistor of the bias pair at y, beyond its outer end, drawn for half b
    and mirrored for half a. The drains meet the resistor's Metal2 riser, and the bias net and the window
    pair cross the axis on Metal3 lanes. A pmos among pmos rows shares their well, which starts at well.
    The other device gets a tap of its own, fed on Metal4 from below (ptap) or above (ntap)."""
    _, drop = bias_reach(size, clear)
    block = ly.create_cell(f'{cell.name}_{name}_switch')
    for trans in (pya.DTrans(), pya.DTrans(2, True, 0, 0)):
        cell.insert(pya.DCellInstArray(block.cell_index(), trans))
    lanes = {'bias': y + 1.2, 'win': y + 2.2, 'winb': y + 3.2}
    ends, drains = {}, []
    top = y + 3.5
    for part, offset in SWITCH_PLACE[kind].items():
        w, l, ng, _ = SIZES[sizes[0] if part == 'sn' else sizes[1]]
        x = drop + offset
        variant = pcell(block, 'pmos' if part == 'sp' else 'nmos', {'w': um(w), 'l': um(l), 'ng': str(ng)}, x, y - 0.5)
        stripes = [x + (b.left + b.right) / 2 for b in extent(variant, 'm1')]
        fingers = extent(variant, 'poly')
        gx1, gx2 = x + fingers[0].left, x + fingers[-1].right

        # drains to the riser's height, sources up to the bias lane
        for k, sx in enumerate(stripes):
            box(block, 'm1', sx - 0.105, y - 0.5, sx + 0.105, top)
            if k % 2:
                cuts(block, 'v1', sx - 0.105, y - 0.1, sx + 0.105, y + 0.6, 0.01)
                drains.append(sx)
            else:
                lane = lanes['bias']
                cuts(block, 'v1', sx - 0.105, lane, sx + 0.105, lane + 0.6, 0.01)
                box(block, 'm2', sx - 0.105, lane - 0.1, sx + 0.105, lane + 0.7)
                cuts(block, 'v2', sx - 0.105, lane, sx + 0.105, lane + 0.6, 0.01)
                ends['bias'] = max(ends.get('bias', 0), sx + 0.3)

        # gate contacts above the active, down to the lane on Metal2; short fingers reach them on poly
        for finger in fingers:
            box(block, 'poly', x + finger.left, y - 0.5 + finger.top - 0.05, x + finger.right, top + 0.15)
        if gx2 - gx1 < 0.4:
            gx1, gx2 = (gx1 + gx2) / 2 - 0.2, (gx1 + gx2) / 2 + 0.2
        box(block, 'poly', gx1, top + 0.1, gx2, top + 0.9)
        cuts(block, 'cont', gx1, top + 0.45, gx2, top + 0.75)
        box(block, 'm1', gx1, top + 0.47, gx2, top + 1.1)
        net = 'win' if part == 'sn' else 'winb'
        rx = (gx1 + gx2) / 2
        cuts(block, 'v1', rx - 0.15, top + 0.8, rx + 0.15, top + 1.1)
        box(block, 'm2', rx - 0.15, lanes[net], rx + 0.15, top + 1.1)
        cuts(block, 'v2', rx - 0.15, lanes[net], rx + 0.15, lanes[net] + 0.6)
        ends[net] = rx + 0.3
    box(block, 'm2', drop - 0.3, y - 0.1, max(drains) + 0.105, y + 0.6)

    # wells and the tap of the device foreign to the rows
    tap_x = drop + SWITCH_TAP
    x = drop + SWITCH_PLACE[kind]['sp']
    if kind == 'pmos':
        box(block, 'nwell', x - 0.31, y - 0.81, x + 1.63, well)
        pcell(block, 'ptap1', {'w': '1u', 'l': '4u'}, tap_x, y - 0.5)
        tap_y = (y - 0.5, y + 0.5)
    else:
        box(block, 'nwell', x - 0.31, y - 0.81, tap_x + 1.24, top + 0.31)
        pcell(block, 'ntap1', {'w': '1u', 'l': '4u'}, tap_x, y - 0.5)
        tap_y = (top - 1, top)
    stack(block, tap_x, tap_y[0], tap_x + 1, tap_y[1], 'm1', 'm4')

    # lanes across the axis, where the bias net rises to its own
    for net, end in ends.items():
        box(cell, 'm3', -end, lanes[net], end, lanes[net] + 0.6)
    box(cell, 'm1', -0.3, y, 0.3, lanes['bias'] + 0.6)
    stack(cell, -0.3, lanes['bias'], 0.3, lanes['bias'] + 0.6, 'm1', 'm3')
    return {'tap': (tap_x, tap_x + 1), 'tap_y': tap_y, 'win': lanes['win'], 'winb': lanes['winb']}


def feedback_row(cell, y):
    """the r_f units of both halves in one row at y, ABBA between a dummy at each end, the dummies tied to
    the guard ring below. Heads join on Metal3 lines above the row and feet on lines below it. Half a's
    line is the nearer at the head and half b's at the foot. The caller runs each line from its own
    column to the far end of the row."""
    w, l, units = SIZES['rf']
    tags = ['dummy'] + abba(2 * units) + ['dummy']
    pitch = w + 1.0
    x0 = -(len(tags) * pitch - 1.0) / 2
    lines = {'head': {'a': (y + l + 0.7, y + l + 1.3), 'b': (y + l + 1.6, y + l + 2.2)},
             'foot': {'a': (y - 2.2, y - 1.6), 'b': (y - 1.3, y - 0.7)}, 'end': -x0 - pitch}
    contacts = {'head': (y + l + 0.13, y + l + 0.43), 'foot': (y - 0.43, y - 0.13)}
    for k, tag in enumerate(tags):
        x = g(x0 + k * pitch)
        pcell(cell, 'rppd', {'w': um(w), 'l': um(l), 'b': '0'}, x, y)
        if tag == 'dummy':
            strap = x - 0.7 if x < 0 else x + w + 0.4
            box(cell, 'm1', strap, 0.5, strap + 0.3, contacts['head'][1])
            for lo, hi in contacts.values():
                box(cell, 'm1', min(strap, x + 0.1), lo, max(strap + 0.3, x + w - 0.1), hi)
            continue

        # every riser reaches the farther line to keep the units' Metal2 alike
        for end, (lo, hi) in contacts.items():
            line = lines[end][tag]
            reach = [edge for level in lines[end].values() for edge in level]
            cuts(cell, 'v1', x + 0.1, lo, x + w - 0.1, hi)
            box(cell, 'm2', x + 0.1, min(lo, *reach), x + w - 0.1, max(hi, *reach))
            cuts(cell, 'v2', x + 0.1, line[0], x + w - 0.1, line[1])
    return lines


def draw_match():
    cell = ly.create_cell('lna_match')
    rf_l = SIZES['rf'][1]
    rd_w, rd_l = SIZES['rd']
    cd_w, cd_l, _ = SIZES['cd']

    # supply, y, pmos gate and x columns, outside the n-well ring that holds the vbp2 pair
    half2 = half_width('m2')
    ring_half = g(max(half2 + 1.3, switch_reach('r2', half2)))
    base = place_columns(ring_half + 2.2, [('supply', width_for(CURRENT['m1'])), ('y', width_for(CURRENT['m1'])),
                                           ('g2', 1.0), ('x', 1.0)])
    n_columns = {'supply': base['supply'], 'out': base['y'], 'gate': base['x']}
    p_columns = {'supply': base['supply'], 'out': base['y'], 'gate': base['g2']}

    # feedback resistors in one row on the axis, then the rows
    rf_y = 5.0
    rf = feedback_row(cell, rf_y)
    n_rows = device(cell, 'm1', 'nmos', g(rf_y + rf_l + 4.0), n_columns, 'ptap1')
    ring_y = g(n_rows[-1]['rail'][1] + 1.0)
    p_rows = device(cell, 'm2', 'pmos', g(ring_y + 1.6), p_columns, bias=('vbp2', 'r2'))
    ring_top = g(p_rows[-1]['rail'][1] + 1.6)
    ring(cell, 'ntap1', -ring_half - 1, ring_y, ring_half + 1, ring_top, [row['rail'] for row in p_rows])
    wells(cell, p_rows, -ring_half - 1, ring_half + 1, ring_y, ring_top)

    c2_x = base['x'][1] + 2.5
    c2_y = g(max(p_rows[0]['rail'][0], ring_top - SIZES['c2'][1]))
    cd_x = c2_x + 2
    cd_y = g(n_rows[0]['rail'][0] + 0.6)
    rd_x, rd_y = cd_x + 3, g(cd_y + cd_l + 3)

    switch = p_rows[0]['switch']
    for s, tag, x, y in ((-1, 'a', 'inp', 'yp'), (1, 'b', 'inn', 'yn')):
        b, st = mirrored(cell, s)

        # supply column, down to the guard ring
        lo, hi = base['supply']
        b('m4', lo, 0, hi, n_rows[-1]['rail'][1])
        st(lo, 0.03, hi, 0.97, 'm1', 'm4')
        b('m4', lo, p_rows[0]['rail'][0], hi, p_rows[-1]['rail'][1])

        # vss to the switches' substrate taps, from the upper m1 rail
        lo, hi = switch['tap']
        rail = n_rows[-1]['rail']
        st(lo, rail[0], hi, rail[1], 'm3', 'm4')
        b('m4', lo, rail[0], hi, switch['tap_y'][1])

        # y column: both drains and the feedback resistor's head
        lo, hi = base['y']
        head = rf['head'][tag]
        b('m4', lo, min(rf['head']['a'][0], rf['head']['b'][0]), hi, span(p_rows, 'straps')[1])
        b('m3', -rf['end'], head[0], hi, head[1])
        st(lo, head[0], hi, head[1], 'm3', 'm4')
        label(cell, 'm4', y, s * (lo + hi) / 2, head[1] + 1)

        # x column: matching gates, feedback resistor's foot, coupling cap's bottom plate, damping
        lo, hi = base['x']
        foot = rf['foot'][tag]
        b('m3', -rf['end'], foot[0], hi, foot[1])
        st(lo, foot[0], hi, foot[1], 'm3', 'm4')
        b('m4', lo, min(rf['foot']['a'][0], rf['foot']['b'][0]), hi, c2_y + 3)
        b('m5', lo, c2_y, c2_x, c2_y + 3)
        st(lo, c2_y, hi, c2_y + 3, 'm4', 'm5')
        label(cell, 'm4', x, s * (lo + hi) / 2, rf_y + 1)

        # pmos gate column to the coupling cap's top plate
        lo, hi = base['g2']
        landing_y = c2_y + SIZES['c2'][1] / 2
        b('m4', lo, span(p_rows, 'buses')[0], hi, max(landing_y + 1.3, span(p_rows, 'buses')[1]))
        landing(cell, s, base['g2'], landing_y, c2_x)
        cap_group(cell, s, SIZES['c2'], c2_x, c2_y)

        # damping network beside the nmos rows, its cap on the lowest vss rail
        rail = n_rows[0]['rail']
        pcell(cell, 'cmim', {'w': um(cd_w), 'l': um(cd_l)}, -(cd_x + cd_w) if s < 0 else cd_x, cd_y)
        b('m2', base['supply'][1], rail[0], cd_x + cd_w, rail[1])
        b('m3', base['supply'][1], rail[0], cd_x + cd_w, rail[1])
        st(cd_x, rail[0], cd_x + cd_w, rail[1], 'm3', 'm5')
        pcell(cell, 'rppd', {'w': um(rd_w), 'l': um(rd_l), 'b': '0'}, -(rd_x + rd_w) if s < 0 else rd_x, rd_y)
        st(rd_x + 0.1, rd_y - 0.43, rd_x + rd_w - 0.1, rd_y - 0.13, 'm1', 'm4')
        b('m4', rd_x + 0.1, cd_y + cd_l + 0.9, rd_x + rd_w - 0.1, rd_y - 0.13)
        st(rd_x + 0.1, cd_y + cd_l + 0.9, rd_x + rd_w - 0.1, cd_y + cd_l + 2.9, 'm4', 'tm1')
        b('tm1', rd_x + 0.1, cd_y + cd_l - 3, rd_x + rd_w - 0.1, cd_y + cd_l + 2.9)
        st(rd_x + 0.1, rd_y + rd_l + 0.13, rd_x + rd_w - 0.1, rd_y + rd_l + 0.43, 'm1', 'm4')
        b('m4', base['x'][0], rd_y + rd_l + 0.13, rd_x + rd_w - 0.1, rd_y + rd_l + 0.73)

    # substrate guard ring round the cell
    outer = c2_x + SIZES['c2'][0] + 2.1
    ring(cell, 'ptap1', -outer, 0, outer, g(max(ring_top + 1.5, c2_y + SIZES['c2'][1] + 2.1)))
    label(cell, 'm4', 'vss', -sum(base['supply']) / 2, sum(n_rows[0]['rail']) / 2)
    label(cell, 'm4', 'vdd', -sum(base['supply']) / 2, sum(p_rows[0]['rail']) / 2)
    label(cell, 'm3', 'win', -1.5, switch['win'] + 0.3)
    label(cell, 'm3', 'winb', 1.5, switch['winb'] + 0.3)
    return cell


def step_driver(cell, y):
    """the gain step's inverters above the n-well ring whose top edge is at y, lg to lgb and lgb to lgd,
    each a pmos in the ring's well under an nmos on one gate line. The driver's drain is on the axis and
    its pmos source is the vbn4 landing."""
    tall = max(SIZES['ip'][0], SIZES['dp'][0])
    yp = g(y + 0.8)
    pad = g(yp + tall + 0.65)
    yn = g(yp + tall + 1.4)
    tap = g(yn + max(SIZES['in'][0], SIZES['dn'][0]) + 0.6)
    box(cell, 'nwell', -0.5, y - 0.5, 3.0, yp + tall + 0.31)
    parts = {}
    for name, sizes, origin in (('driver', ('dp', 'dn'), -0.15), ('inverter', ('ip', 'in'), 1.85)):
        heights = []
        for kind, size, y0 in (('pmos', sizes[0], yp), ('nmos', sizes[1], yn)):
            w, l = SIZES[size]
            variant = pcell(cell, kind, {'w': um(w), 'l': um(l), 'ng': '1'}, origin, y0)
            heights.append(w)
        drain, source = (origin + (b.left + b.right) / 2 for b in extent(variant, 'm1'))
        finger = extent(variant, 'poly')[0]
        gx1, gx2 = origin + finger.left, origin + finger.right
        wp, wn = heights

        # gate line with its contact beside the drain, between the wells
        box(cell, 'poly', gx1, yp + wp, gx2, yn)
        box(cell, 'poly', gx1, pad - 0.15, gx2 + 0.4, pad + 0.15)
        cuts(cell, 'cont', gx2 + 0.1, pad - 0.15, gx2 + 0.4, pad + 0.15)
        box(cell, 'm1', gx2 + 0.03, pad - 0.15, gx2 + 0.47, pad + 0.15)

        box(cell, 'm1', drain - 0.105, yp, drain + 0.105, yn + wn)
        box(cell, 'm1', source - 0.105, yp, source + 0.105, yp + wp)
        box(cell, 'm1', source - 0.105, yn, source + 0.105, tap + 0.5)
        parts[name] = {'drain': drain, 'source': source, 'gate': gx2, 'wp': wp, 'wn': wn}

    # lg in on Metal2, lgb across to the driver's gate, the inverter's pmos source on the ring
    inverter, driver = parts['inverter'], parts['driver']
    x = inverter['gate']
    box(cell, 'm1', x + 0.03, pad - 0.15, x + 0.85, pad + 0.15)
    cuts(cell, 'v1', x + 0.47, pad - 0.15, x + 0.85, pad + 0.15)
    box(cell, 'm2', x + 0.47, pad - 0.15, x + 2.4, pad + 0.15)
    stack(cell, x + 1.6, pad - 0.4, x + 2.4, pad + 0.4, 'm2', 'm4')
    label(cell, 'm4', 'lg', x + 2.0, pad)
    box(cell, 'm1', driver['gate'] + 0.03, pad - 0.15, inverter['drain'] + 0.105, pad + 0.15)
    box(cell, 'm1', inverter['source'] - 0.105, y - 0.5, inverter['source'] + 0.105, yp)

    # vbn4 landing on the driver's pmos source, lgd up from its nmos drain
    x = driver['source']
    for layer in ('m2', 'm3', 'm4'):
        box(cell, layer, x - 0.105, yp, x + 0.105, yp + driver['wp'])
    for layer in ('v1', 'v2', 'v3'):
        cuts(cell, layer, x - 0.105, yp, x + 0.105, yp + driver['wp'], 0.01)
    x = driver['drain']
    cuts(cell, 'v1', x - 0.105, yn, x + 0.105, yn + driver['wn'], 0.01)
    return {'tap': tap, 'lgd': yn, 'vbn4': (driver['source'] + 0.105, yp, yp + driver['wp'])}


def shunt(cell, y, lgd):
    """the gain step's shunt on the axis above a tap strip at y, RSP and RSN turned across the band and
    mirrored about the switch. Each row of the switch holds two units that are mirror images, with shp on
    the outer stripe of the left one and shn on that of the right one, so the switch looks the same from
    either end. shp is strapped over the upper part of each row and shn over the lower part. lgd rises on
    the axis from height lgd to the gate lines below and above every row."""
    rs_w, rs_l = SIZES['rs']
    w, l, ng, unit_ng = SIZES['sw']
    wf = w / ng
    rows = units_of('sw') // 2
    variant = ly.create_cell('nmos', 'SG13_dev', {'w': um(wf * unit_ng), 'l': um(l), 'ng': str(unit_ng)})
    width = extent(variant, 'activ')[0].width()
    local = [(b.left + b.right) / 2 for b in extent(variant, 'm1')]
    gx = GAP / 2 + width - extent(variant, 'poly')[0].left
    spine, strap = width_for(SHUNT_PEAK), width_for(SHUNT_PEAK / rows)
    if 2 * strap + 1.4 > wf:
        raise ValueError(f'sw: {wf:g} um fingers leave no room for two {strap:g} um straps; use more units')

    pitch = wf + 2.0
    height = rows * pitch - 2.0
    band = max(rs_w + 0.4, height + 1.8)
    yc = g(y + 1.8 + band / 2)
    edge = GAP / 2 + width
    xr = g(edge + 0.43 + spine)
    y0 = g(yc - rs_w / 2)
    bottom = g(yc - height / 2)

    # resistors with every contact strapped up to Metal3, a spine on each that gathers the straps of the
    # rows or feeds the output
    outer = xr + rs_l + 0.43
    pcell(cell, 'rppd', {'w': um(rs_w), 'l': um(rs_l), 'b': '0'}, -xr, y0, 1)
    pcell(cell, 'rppd', {'w': um(rs_w), 'l': um(rs_l), 'b': '0'}, xr, y0, 1, True)
    for s in (-1, 1):
        b, st = mirrored(cell, s)
        for lo, hi in ((xr - 0.43, xr - 0.13), (outer - 0.3, outer)):
            st(lo, y0 + 0.02, hi, y0 + rs_w - 0.02, 'm1', 'm3')
        b('m3', edge + 0.3, min(y0, bottom), xr - 0.13, max(y0 + rs_w, bottom + height))
        b('m3', outer - 0.3, y0 + 0.02, outer + spine - 0.3, y0 + rs_w - 0.02)

    for row in range(rows):
        yr = g(bottom + row * pitch)
        cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(-edge, yr)))
        cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(2, True, edge, yr)))
        nets = {'shp': [], 'shn': []}
        for k, x in enumerate(local):
            nets['shp' if k % 2 == 0 else 'shn'].append(x - edge)
            nets['shn' if k % 2 == 0 else 'shp'].append(edge - x)
        straps = {'shp': (yr + wf - 0.5 - strap, yr + wf - 0.5), 'shn': (yr + 0.5, yr + 0.5 + strap)}
        for net, stripes in nets.items():
            for sx in stripes:
                box(cell, 'm1', sx - 0.105, yr, sx + 0.105, yr + wf)
                cuts(cell, 'v1', sx - 0.105, yr, sx + 0.105, yr + wf, 0.01)
                box(cell, 'm2', sx - 0.105, yr, sx + 0.105, yr + wf)
                cuts(cell, 'v2', sx - 0.105, straps[net][0], sx + 0.105, straps[net][1], 0.01)
        box(cell, 'm3', -xr + 0.13, straps['shp'][0], max(nets['shp']) + 0.105, straps['shp'][1])
        box(cell, 'm3', min(nets['shn']) - 0.105, straps['shn'][0], xr - 0.13, straps['shn'][1])

        # gate lines below and above the row, tied to lgd on the axis
        for centre in (yr - 0.5, yr + wf + 0.5):
            box(cell, 'poly', -gx, centre - 0.4, gx, centre + 0.4)
            cuts(cell, 'cont', -gx, centre - 0.25, gx, centre + 0.25)
            box(cell, 'm1', -gx, centre - 0.18, gx, centre + 0.18)
            cuts(cell, 'v1', -0.15, centre - 0.18, 0.15, centre + 0.18)
    box(cell, 'm2', -0.15, lgd, 0.15, bottom + height + 0.68)

    # substrate tap under the band, fed with vss from the ring above on Metal2 risers
    riser = (outer + spine, outer + spine + 0.6)
    tap = riser[1] + 0.5
    pcell(cell, 'ptap1', {'w': um(2 * tap), 'l': '1u'}, -tap, y)
    for s in (-1, 1):
        cuts(cell, 'v1', s * riser[0], y + 0.03, s * riser[1], y + 0.97)
    return {'top': g(yc + band / 2), 'tap': y, 'riser': riser,
            'out': (outer - 0.3, g(yc - spine / 2), g(yc + spine / 2))}


def draw_cancel():
    cell = ly.create_cell('lna_cancel')
    half = {name: half_width(name) for name in ('m3', 'm4', 'm5')}

    # supply, output and gate columns, outside the rings that hold the bias pairs
    n_half = g(max(half['m3'] + 0.6, half['m4'] + 0.6, switch_reach('rb', half['m3']),
                   bias_reach('rb', half['m4'])[1] + 0.9))
    p_half = g(max(half['m5'] + 1.3, switch_reach('rb', half['m5'])))
    out_w = width_for(max(CURRENT['m3'], CURRENT['m4'] + CURRENT['m5']))
    columns = place_columns(n_half + 2, [('supply', out_w), ('out', out_w), ('gate', 1.0)])

    # neutralising caps under the output columns, cross-overs above them
    cn_w, cn_l, _ = SIZES['cn']
    cn_x = g(sum(columns['out']) / 2 - cn_w / 2)
    cn_y = 2.6
    y_inn = g(cn_y + cn_l + 2.6)
    y_inp = y_inn + 3.5
    y_ring = y_inp + 5.5

    # nmos ring round m3 and m4, n-well ring round m5
    n3 = device(cell, 'm3', 'nmos', g(y_ring + 1.5), columns, 'ptap1', ('vbn3', 'rb'))
    n4 = device(cell, 'm4', 'nmos', g(n3[-1]['rail'][1] + 1.0), columns, None, ('vbn4', 'rb'))
    n_top = g(n4[-1]['rail'][1] + 1.6)
    ring(cell, 'ptap1', -n_half - 1, y_ring, n_half + 1, n_top, [row['rail'] for row in n3])
    p_bottom = n_top + 1
    p5 = device(cell, 'm5', 'pmos', g(p_bottom + 1.6), columns, None, ('vbp5', 'rb'))
    p_top = g(p5[-1]['rail'][1] + 1.6)
    ring(cell, 'ntap1', -p_half - 1, p_bottom, p_half + 1, p_top, [row['rail'] for row in p5])
    wells(cell, p5, -p_half - 1, p_half + 1, p_bottom, p_top)

    # gain step above the n-well ring
    drive = step_driver(cell, p_top)
    step = shunt(cell, drive['tap'], drive['lgd'])

    # caps level with their devices, in rows outward from the gate columns
    cap_x = columns['gate'][1] + 2.9
    rows = {'3': n3, '4': n4, '5': p5}
    sizes = {'3': SIZES['c3'], '4': SIZES['c4'], '5': SIZES['c5']}
    y_caps, floor = {}, y_ring
    for key in '345':
        lo, hi = span(rows[key], 'buses')
        y_caps[key] = g(max(floor, (lo + hi) / 2 - sizes[key][1] / 2))
        floor = y_caps[key] + sizes[key][1] + 3
    cap_edge = 0

    for s, tag, (out, x, y, drv) in ((-1, 'a', ('outp', 'inp', 'yp', 'drvp')), (1, 'b', ('outn', 'inn', 'yn', 'drvn'))):
        b, st = mirrored(cell, s)

        # supply columns, vss over m3 and vdd over m4 and m5
        lo, hi = columns['supply']
        b('m4', lo, n3[0]['rail'][0], hi, n3[-1]['rail'][1])
        b('m4', lo, n4[0]['rail'][0], hi, p5[-1]['rail'][1])

        # output column from the shunt and every row's strap down to the neutralising cap's top plate
        lo, hi = columns['out']
        end, y1, y2 = step['out']
        b('m4', lo, y_inp + 2.5, hi, y2)
        b('m3', end, y1, hi, y2)
        st(lo, y1, hi, y2, 'm3', 'm4')
        st(lo, y_inp + 2.5, hi, y_inp + 5, 'm4', 'tm1')
        b('tm1', lo, cn_y + cn_l / 2, hi, y_inp + 5)
        label(cell, 'm4', out, s * (lo + hi) / 2, sum(n3[0]['straps'][tag]) / 2)
        pcell(cell, 'cmim', {'w': um(cn_w), 'l': um(cn_l)}, -(cn_x + cn_w) if s < 0 else cn_x, cn_y)

        # gate columns to the top plates
        for key, net in (('3', x), ('4', y), ('5', drv)):
            lo, hi = span(rows[key], 'buses')
            landing_y = g(min(max((lo + hi) / 2, y_caps[key] + 2), y_caps[key] + sizes[key][1] - 2))
            b('m4', columns['gate'][0], min(lo, landing_y - 1.3), columns['gate'][1], max(hi, landing_y + 1.3))
            landing(cell, s, columns['gate'], landing_y, cap_x)
            cap_edge = max(cap_edge, cap_group(cell, s, sizes[key], cap_x, y_caps[key]))
            label(cell, 'm5', net, s * (cap_x + sizes[key][0] / 2), y_caps[key] + sizes[key][1] / 2)

    # vdd to the m3 switches' well from the lower m4 rail, vss to the m5 switches' tap from the nmos ring
    switch3, switch5 = n3[0]['switch'], p5[0]['switch']
    for s in (-1, 1):
        b, st = mirrored(cell, s)
        lo, hi = switch3['tap']
        rail = n4[0]['rail']
        st(lo, rail[0], hi, rail[1], 'm3', 'm4')
        b('m4', lo, switch3['tap_y'][0], hi, rail[1])
        lo, hi = switch5['tap']
        st(lo, n_top - 0.97, hi, n_top - 0.03, 'm1', 'm4')
        b('m4', lo, n_top - 0.97, hi, switch5['tap_y'][1])

    # window pair on Metal4 beside the axis, win left and winb right, from the m3 lanes to the m5 lanes
    for s, net in ((-1, 'win'), (1, 'winb')):
        b, st = mirrored(cell, s)
        b('m4', 1.2, switch3[net], 1.8, switch5[net] + 0.6)
        st(1.2, switch3[net], 1.8, switch3[net] + 0.6, 'm3', 'm4')
        st(1.2, switch5[net], 1.8, switch5[net] + 0.6, 'm3', 'm4')
        label(cell, 'm4', net, s * 1.5, switch5[net] + 0.3)

    # cross-overs on Metal4 with Metal5 risers, inp to the right cap and inn to the left one
    rise = cap_x + 2
    land = cn_x + cn_w - 1
    for s, y_cross in ((-1, y_inp), (1, y_inn)):
        b, st = mirrored(cell, s)
        b('m5', rise - 1, y_cross, rise + 1, y_caps['3'])
        st(rise - 1, y_cross, rise + 1, y_cross + 2, 'm4', 'm5')
        b('m4', rise + 1, y_cross, -land - 1, y_cross + 2)
        st(-land - 1, y_cross, -land + 1, y_cross + 2, 'm4', 'm5')
        b('m5', -land - 1, cn_y + cn_l, -land + 1, y_cross + 2)

    # substrate guard ring round the cell, tied to the nmos ring on the axis
    outer = g(cap_edge + 2.1)
    top = g(max(p_top + 1.5, y_caps['5'] + sizes['5'][1] + 2.1, step['top'] + 1.6))
    ring(cell, 'ptap1', -outer, 0, outer, top)
    box(cell, 'm1', -0.5, 0.5, 0.5, y_ring + 0.5)
    for s in (-1, 1):
        b, _ = mirrored(cell, s)
        b('m2', step['riser'][0], step['tap'], step['riser'][1], top - 0.03)
        cuts(cell, 'v1', s * step['riser'][0], top - 0.97, s * step['riser'][1], top - 0.03)

    # vbn4 from the m4 bias pair's join, placed as device() places it, up the axis to the driver
    pair = g(n4[0]['edge'] + 1.0)
    x, y1, y2 = drive['vbn4']
    stack(cell, -0.3, pair, 0.3, pair + SIZES['rb'][0], 'm1', 'm4')
    box(cell, 'm4', -0.3, pair, 0.3, y2)
    box(cell, 'm4', -0.3, y1, x, y2)
    label(cell, 'm4', 'vss', -sum(columns['supply']) / 2, sum(n3[0]['rail']) / 2)
    label(cell, 'm4', 'vdd', -sum(columns['supply']) / 2, sum(p5[0]['rail']) / 2)
    return cell


def main():
    # klayout -rd png=FOLDER also writes FOLDER/layout_CELL.png
    for draw in (draw_match, draw_cancel):
        write(draw(), globals().get('png'))


main()
