import os

import pya

# sizes per half: mos (w um, l um, ng, units), resistor (w um, l um), cap_cmim (w um, l um, m)
SIZES = {
    'm1': (60, 0.2, 6, 2),
    'm2': (160, 0.2, 16, 2),
    'm3': (300, 0.13, 30, 2),
    'm4': (172, 1.0, 20, 2),
    'm5': (300, 0.13, 30, 2),
    'rf': (4, 4.4),
    'rd': (4, 0.5),
    'rb': (0.5, 16),
    'c2': (70, 70, 1),
    'cd': (14, 14, 1),
    'c3': (70, 70, 2),
    'c4': (60, 60, 2),
    'c5': (70, 70, 3),
    'cn': (14, 14, 1),
}

LAYERS = {
    'activ': (1, 0), 'poly': (5, 0), 'cont': (6, 0), 'nwell': (31, 0),
    'm1': (8, 0), 'v1': (19, 0), 'm2': (10, 0), 'v2': (29, 0), 'm3': (30, 0),
    'v3': (49, 0), 'm4': (50, 0), 'v4': (66, 0), 'm5': (67, 0), 'tv1': (125, 0),
    'tm1': (126, 0),
}
METALS = ['m1', 'm2', 'm3', 'm4', 'm5', 'tm1']
# cut: size, space, enclosure by both metals
CUTS = {'cont': (0.16, 0.18, 0.07), 'v1': (0.19, 0.22, 0.05), 'v2': (0.19, 0.22, 0.05),
        'v3': (0.19, 0.22, 0.05), 'v4': (0.19, 0.22, 0.05), 'tv1': (0.42, 0.42, 0.42)}
# wider space in large arrays: rows and columns beyond which it applies, and the space
ARRAYS = {'cont': (4, 0.2), 'v1': (3, 0.29), 'v2': (3, 0.29), 'v3': (3, 0.29), 'v4': (3, 0.29), 'tv1': (99, 0.42)}
VIA_OF = {'m1': 'v1', 'm2': 'v2', 'm3': 'v3', 'm4': 'v4', 'm5': 'tv1'}

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = 'sg13g2'
L = {name: ly.layer(*number) for name, number in LAYERS.items()}


def g(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(L[layer]).insert(pya.DBox(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2))))


def cuts(cell, layer, x1, y1, x2, y2, enclosure=None):
    """an array of cuts centred in the box; enclosure narrows the sides, the ends keep 0.05"""
    size, space, default = CUTS[layer]
    enclosures = (default, default) if enclosure is None else (enclosure, 0.05)
    for space in (space, ARRAYS[layer][1]):
        pitch = size + space
        counts = [int((hi - lo - 2 * e + space) / pitch + 1e-6) for lo, hi, e in ((x1, x2, enclosures[0]), (y1, y2, enclosures[1]))]
        if min(counts) <= ARRAYS[layer][0]:
            break
    if min(counts) < 1:
        raise ValueError(f'no room for {layer} in {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}')
    x0 = g((x1 + x2) / 2 - (counts[0] * pitch - space) / 2)
    y0 = g((y1 + y2) / 2 - (counts[1] * pitch - space) / 2)
    for i in range(counts[0]):
        for j in range(counts[1]):
            box(cell, layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def stack(cell, x1, y1, x2, y2, low, high):
    """metal on every layer from low to high over the box, with full via arrays"""
    layers = METALS[METALS.index(low):METALS.index(high) + 1]
    for layer in layers:
        box(cell, layer, x1, y1, x2, y2)
    for layer in layers[:-1]:
        cuts(cell, VIA_OF[layer], x1, y1, x2, y2)


def label(cell, layer, text, x, y):
    number = LAYERS[layer][0]
    cell.shapes(ly.layer(number, 25)).insert(pya.DText(text, pya.DTrans(g(x), g(y))))


def pcell(cell, name, params, x, y, rotation=0, flip=False):
    variant = ly.create_cell(name, 'SG13_dev', params)
    if variant is None:
        raise RuntimeError(f'PCell {name} failed')
    cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(rotation, flip, x, y)))
    return variant


def extent(variant, layer):
    region = pya.Region(variant.begin_shapes_rec(L[layer])).merged()
    return sorted((b.bbox().to_dtype(ly.dbu) for b in region.each()), key=lambda b: (b.left, b.bottom))


def um(value):
    return f'{value:g}u'


# mos rows

GAP = 0.8        # active to active between units
RAIL_GAP = 1.6   # active bottom to rail top
STRAP = 2.6      # drain strap width, for 2.5 mA at 1 mA/um


def mos_row(cell, kind, l, wf, units, xc, y0, rail_width, tap='rail'):
    """units: list of (tag, ng), tag 'a', 'b' or 'dummy'; tap 'rail' ties the wells to the rail,
    'apart' draws the substrate tie on its own below the rail"""
    variants = [ly.create_cell(kind, 'SG13_dev', {'w': um(wf * ng), 'l': um(l), 'ng': str(ng)}) for _, ng in units]
    widths = [extent(v, 'activ')[0].width() for v in variants]
    x = g(xc - (sum(widths) + GAP * (len(units) - 1)) / 2)
    left = x
    rail = (y0 - RAIL_GAP - rail_width, y0 - RAIL_GAP)
    # straps no wider than the current needs, because each one crosses every source stripe of the row
    strap = min(STRAP, wf / 2 - 1)
    straps = {'a': (y0 + 0.6, y0 + 0.6 + strap), 'b': (y0 + wf - 0.6 - strap, y0 + wf - 0.6)}
    buses = {'a': (y0 + wf + 0.3, y0 + wf + 0.9), 'b': (y0 + wf + 1.4, y0 + wf + 2.0)}
    spans = {}
    for (tag, ng), variant, width in zip(units, variants, widths):
        # units right of the centre are mirrored, so that an odd finger count keeps the halves symmetric
        stripes = [(b.left + b.right) / 2 for b in extent(variant, 'm1')]
        fingers = extent(variant, 'poly')
        gx1, gx2 = fingers[0].left, fingers[-1].right
        if x + width / 2 > xc:
            cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(2, True, x + width, y0)))
            stripes = [x + width - sx for sx in stripes]
            gx1, gx2 = x + width - gx2, x + width - gx1
        else:
            cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(x, y0)))
            stripes = [x + sx for sx in stripes]
            gx1, gx2 = x + gx1, x + gx2
        for k, sx in enumerate(stripes):
            box(cell, 'm1', sx - 0.105, y0, sx + 0.105, y0 + wf)
            cuts(cell, 'v1', sx - 0.105, y0, sx + 0.105, y0 + wf, 0.01)
            if k % 2 == 0 or tag == 'dummy':
                box(cell, 'm2', sx - 0.105, rail[1] - 0.3, sx + 0.105, y0 + wf)
            else:
                box(cell, 'm2', sx - 0.105, y0, sx + 0.105, y0 + wf)
                cuts(cell, 'v2', sx - 0.105, straps[tag][0], sx + 0.105, straps[tag][1], 0.01)
        if gx2 - gx1 < 0.4:
            gx1, gx2 = (gx1 + gx2) / 2 - 0.2, (gx1 + gx2) / 2 + 0.2
        if tag == 'dummy':
            box(cell, 'poly', gx1, y0 - 0.9, gx2, y0 - 0.1)
            box(cell, 'm1', min(stripes) - 0.15, y0 - 0.73, max(stripes) + 0.15, y0 - 0.47)
            cuts(cell, 'cont', gx1, y0 - 0.75, gx2, y0 - 0.45)
            for sx in stripes:
                cuts(cell, 'v1', sx - 0.105, y0 - 0.78, sx + 0.105, y0 - 0.42, 0.01)
        else:
            box(cell, 'poly', gx1, y0 + wf + 0.1, gx2, y0 + wf + 0.9)
            box(cell, 'm1', gx1, y0 + wf + 0.47, gx2, y0 + wf + 0.73)
            cuts(cell, 'cont', gx1, y0 + wf + 0.45, gx2, y0 + wf + 0.75)
            if tag == 'b':
                box(cell, 'm1', gx1, y0 + wf + 0.47, gx2, buses['b'][1])
            cuts(cell, 'v1', gx1, buses[tag][0], gx2, buses[tag][1])
            lo, hi = spans.get(tag, (x, x + width))
            spans[tag] = (min(lo, x), max(hi, x + width))
        x = g(x + width + GAP)
    right = x - GAP
    box(cell, 'm2', left - 1, rail[0], right + 1, rail[1])
    box(cell, 'm3', left - 1, rail[0], right + 1, rail[1])
    cuts(cell, 'v2', left - 1, rail[0], right + 1, rail[1])
    tap_y = (rail[0] + rail[1]) / 2 - 0.5 if tap == 'rail' else rail[0] - 2.6
    pcell(cell, 'ptap1' if kind == 'nmos' else 'ntap1', {'w': um(g(right - left + 2)), 'l': '1u'}, left - 1, tap_y)
    if tap == 'rail':
        cuts(cell, 'v1', left - 0.8, tap_y + 0.03, right + 0.8, tap_y + 0.97)
    if kind == 'pmos':
        box(cell, 'nwell', left - 1.5, rail[0] - 0.5, right + 1.5, y0 + wf + 2.5)
    for tag, (lo, hi) in spans.items():
        box(cell, 'm3', lo, straps[tag][0], hi, straps[tag][1])
        box(cell, 'm2', lo, buses[tag][0], hi, buses[tag][1])
    return {'left': left, 'right': right, 'rail': rail, 'straps': straps, 'buses': buses, 'spans': spans,
            'tap': (tap_y, tap_y + 1)}


def row_units(device):
    w, l, ng, units = SIZES[device]
    unit_ng = ng // units
    if unit_ng * units != ng:
        raise ValueError(f'{device}: {ng} fingers do not split into {units} units')
    half = units // 2
    order = [('a', unit_ng)] * (units - half) + [('b', unit_ng)] * units + [('a', unit_ng)] * half
    return w / ng, l, [('dummy', 1)] + order + [('dummy', 1)]


def mirrored(cell, s):
    """box and stack drawers for one half, x given as the distance from the axis"""
    def b(layer, x1, y1, x2, y2):
        box(cell, layer, s * x1, y1, s * x2, y2)

    def st(x1, y1, x2, y2, low, high):
        xa, xb = sorted((s * x1, s * x2))
        stack(cell, xa, y1, xb, y2, low, high)
    return b, st


def bias_pair(cell, inner, y, name):
    """rhigh pair across the axis, joined at the inner ends; returns the gate column's distance"""
    w, l = SIZES['rb']
    column = inner + l + 0.56
    for s in (-1, 1):
        b, st = mirrored(cell, s)
        pcell(cell, 'rhigh', {'w': um(w), 'l': um(l), 'b': '0'}, s * inner, y, 1, s > 0)
        st(column - 0.3, y - 0.2, column + 0.35, y + w + 0.2, 'm1', 'm4')
        b('m1', column - 0.3, y - 0.2, inner + l + 0.41, y + w + 0.2)
    box(cell, 'm1', -inner + 0.15, y, inner - 0.15, y + w)
    label(cell, 'm1', name, 0, y + w / 2)
    return column


def cap_group(cell, s, size, inner, y):
    """caps in a row outward from the axis, bottom plates joined on Metal5, top plates on TopMetal1"""
    w, l, m = size
    b, _ = mirrored(cell, s)
    for k in range(m):
        x = inner + k * (w + 3)
        pcell(cell, 'cmim', {'w': um(w), 'l': um(l)}, s * x if s > 0 else -(x + w), y)
        if k:
            b('m5', x - 3, y - 0.6, x, y + l + 0.6)
            b('tm1', x - 4, y + l / 2 - 5, x + 1, y + l / 2 + 5)


def landing(cell, s, column, y_cap):
    """gate column up to a top plate, from below the plate's edge"""
    b, st = mirrored(cell, s)
    st(column - 1.5, y_cap - 4.1, column + 1.5, y_cap - 1.1, 'm4', 'tm1')
    b('tm1', column - 1.5, y_cap - 4.1, column + 1.5, y_cap + 1)


def draw_match():
    cell = ly.create_cell('lna_match')
    wf1, l1, units1 = row_units('m1')
    wf2, l2, units2 = row_units('m2')
    n_row = mos_row(cell, 'nmos', l1, wf1, units1, 0, 0, 4)
    p_row = mos_row(cell, 'pmos', l2, wf2, units2, 0, 20, 4)
    rf_w, rf_l = SIZES['rf']
    rd_w, rd_l = SIZES['rd']
    cd_w, cd_l, _ = SIZES['cd']
    cap_y = p_row['buses']['b'][1] + 10
    rf_y = n_row['rail'][0] - 10.4 - rf_l
    column_g = bias_pair(cell, max(2.5, p_row['right'] - 10.25), p_row['buses']['b'][1] + 2.3, 'vbp2')
    column_y, column_x = column_g - 3, column_g + 3

    for s, tag, (x, y) in ((-1, 'a', ('inp', 'yp')), (1, 'b', ('inn', 'yn'))):
        b, st = mirrored(cell, s)

        # drains to the y column
        for row in (n_row, p_row):
            lo, hi = row['straps'][tag]
            b('m3', 0, lo, column_y + 0.7, hi)
            st(column_y - 0.7, lo, column_y + 0.7, hi, 'm3', 'm4')
        top_y = rf_y + rf_l + 0.13
        b('m4', column_y - 0.7, top_y, column_y + 0.7, p_row['straps'][tag][1])
        label(cell, 'm4', y, s * column_y, 10)

        # feedback resistor, body from y to x
        pcell(cell, 'rppd', {'w': um(rf_w), 'l': um(rf_l), 'b': '0'}, -rf_w - 1 if s < 0 else 1, rf_y)
        st(1.1, top_y, rf_w + 0.9, top_y + 0.3, 'm1', 'm4')
        b('m4', 1.1, top_y - 0.3, column_y + 0.7, top_y + 0.3)
        st(1.1, rf_y - 0.43, rf_w + 0.9, rf_y - 0.13, 'm1', 'm4')
        b('m4', 1.1, rf_y - 0.78, column_x + 0.7, rf_y + 0.22)

        # input column: matching gate bus, coupling capacitor bottom plate
        lo, hi = n_row['buses'][tag]
        b('m2', 0, lo, column_x + 0.7, hi)
        st(column_x - 0.7, lo, column_x + 0.7, hi, 'm2', 'm4')
        b('m4', column_x - 0.7, rf_y - 0.78, column_x + 0.7, cap_y + 3)
        st(column_x - 0.7, cap_y, column_x + 0.7, cap_y + 3, 'm4', 'm5')
        label(cell, 'm4', x, s * column_x, 0)
        cap_group(cell, s, SIZES['c2'], 5, cap_y)

        # pmos gate column to the top plate
        lo, hi = p_row['buses'][tag]
        b('m2', 0, lo, column_g + 0.7, hi)
        st(column_g - 0.7, lo, column_g + 0.7, hi, 'm2', 'm4')
        b('m4', column_g - 0.7, lo, column_g + 0.7, cap_y - 1.1)
        landing(cell, s, column_g, cap_y)

        # damping network beside the input column
        cd_x = column_x + 4
        cd_y = n_row['rail'][0] - 10
        pcell(cell, 'cmim', {'w': um(cd_w), 'l': um(cd_l)}, -(cd_x + cd_w) if s < 0 else cd_x, cd_y)
        b('m2', n_row['right'], n_row['rail'][0], cd_x + cd_w, n_row['rail'][1])
        b('m3', n_row['right'], n_row['rail'][0], cd_x + cd_w, n_row['rail'][1])
        st(cd_x, n_row['rail'][0], cd_x + cd_w, n_row['rail'][1], 'm3', 'm5')
        rd_x, rd_y = cd_x + 2, cd_y + cd_l + 4
        pcell(cell, 'rppd', {'w': um(rd_w), 'l': um(rd_l), 'b': '0'}, -(rd_x + rd_w) if s < 0 else rd_x, rd_y)
        st(rd_x + 0.1, rd_y - 0.43, rd_x + rd_w - 0.1, rd_y - 0.13, 'm1', 'm4')
        b('m4', rd_x + 0.1, cd_y + cd_l + 0.9, rd_x + rd_w - 0.1, rd_y - 0.13)
        st(rd_x + 0.1, cd_y + cd_l + 0.9, rd_x + rd_w - 0.1, cd_y + cd_l + 2.9, 'm4', 'tm1')
        b('tm1', rd_x + 0.1, cd_y + cd_l - 3, rd_x + rd_w - 0.1, cd_y + cd_l + 2.9)
        st(rd_x + 0.1, rd_y + rd_l + 0.13, rd_x + rd_w - 0.1, rd_y + rd_l + 0.43, 'm1', 'm4')
        b('m4', column_x - 0.7, rd_y + rd_l + 0.13, rd_x + rd_w - 0.1, rd_y + rd_l + 0.73)

    label(cell, 'm2', 'vdd', 0, sum(p_row['rail']) / 2)
    label(cell, 'm2', 'vss', 0, sum(n_row['rail']) / 2)
    return cell


def draw_cancel():
    cell = ly.create_cell('lna_cancel')
    rb_w = SIZES['rb'][0]
    wf3, l3, units3 = row_units('m3')
    wf4, l4, units4 = row_units('m4')
    wf5, l5, units5 = row_units('m5')

    # rows from vss up: m3, m4 (drains on the vdd rail), m5, each with its bias pair above
    n3 = mos_row(cell, 'nmos', l3, wf3, units3, 0, 0, 4)
    band3 = n3['buses']['b'][1] + 2.3
    n4 = mos_row(cell, 'nmos', l4, wf4, units4, 0, g(band3 + rb_w + 9.7), 4, tap='apart')
    band4 = n4['buses']['b'][1] + 2.3
    p5 = mos_row(cell, 'pmos', l5, wf5, units5, 0, g(band4 + rb_w + 7.7), 4)
    band5 = p5['buses']['b'][1] + 2.3
    columns = {'3': bias_pair(cell, 2.5, band3, 'vbn3'), '4': bias_pair(cell, 6.5, band4, 'vbn4'),
               '5': bias_pair(cell, 10.5, band5, 'vbp5')}
    rows = {'3': n3, '4': n4, '5': p5}

    # caps: neutralising pair, then the m3, m4 and m5 couplings
    cn_w, cn_l, _ = SIZES['cn']
    y_cn = band5 + rb_w + 3
    y_inn = y_cn + cn_l + 4
    y_inp = y_inn + 3
    y_caps = {'3': y_inp + 5.5}
    y_caps['4'] = y_caps['3'] + SIZES['c3'][1] + 10
    y_caps['5'] = y_caps['4'] + SIZES['c4'][1] + 10
    tie = max([row['right'] for row in rows.values()] + [columns['5'] + 2]) + 4

    for s, tag, (out, x, y, drv) in ((-1, 'a', ('outp', 'inp', 'yp', 'drvp')), (1, 'b', ('outn', 'inn', 'yn', 'drvn'))):
        b, st = mirrored(cell, s)

        # output column through the three rows' drain straps, up to the neutralising cap
        for row in rows.values():
            lo, hi = row['straps'][tag]
            st(1, lo, 6, hi, 'm3', 'm4')
        b('m4', 1, n3['straps'][tag][0], 6, y_cn + cn_l / 2 + 1.5)
        st(1, y_cn + cn_l / 2 - 1.5, 6, y_cn + cn_l / 2 + 1.5, 'm4', 'tm1')
        b('tm1', 1, y_cn + cn_l / 2 - 1.5, 9, y_cn + cn_l / 2 + 1.5)
        label(cell, 'm4', out, s * 3.5, sum(n3['straps'][tag]) / 2)
        cap_group(cell, s, SIZES['cn'], 8, y_cn)

        # gate columns from the buses to the top plates
        for key, size, net in (('3', SIZES['c3'], x), ('4', SIZES['c4'], y), ('5', SIZES['c5'], drv)):
            column = columns[key]
            lo, hi = rows[key]['buses'][tag]
            b('m2', 0, lo, column + 0.7, hi)
            st(column - 0.7, lo, column + 0.7, hi, 'm2', 'm4')
            b('m4', column - 0.7, lo, column + 0.7, y_caps[key] - 1.1)
            landing(cell, s, column, y_caps[key])
            cap_group(cell, s, size, 2, y_caps[key])
            label(cell, 'm5', net, s * (2 + size[0] / 2), y_caps[key] + size[1] / 2)

        # supply ties at the ends of the rows
        for layer in ('m2', 'm3'):
            b(layer, n3['right'], n3['rail'][0], tie + 2, n3['rail'][1])
            b(layer, p5['right'], p5['rail'][0], tie + 2, p5['rail'][1])
            b(layer, n4['right'], n4['rail'][0], tie + 2, n4['rail'][1])
        b('m1', n4['right'], n4['tap'][0] + 0.03, tie + 2, n4['tap'][1] - 0.03)
        st(tie - 2, n3['rail'][0], tie + 2, n3['rail'][1], 'm3', 'm4')
        st(tie - 2, n4['tap'][0] + 0.03, tie + 2, n4['tap'][1] - 0.03, 'm1', 'm4')
        b('m4', tie - 2, n3['rail'][0], tie + 2, n4['tap'][1])
        st(tie - 2, n4['rail'][0], tie + 2, n4['rail'][1], 'm3', 'm4')
        st(tie - 2, p5['rail'][0], tie + 2, p5['rail'][1], 'm3', 'm4')
        b('m4', tie - 2, n4['rail'][0], tie + 2, p5['rail'][1])

    # neutralising caps cross over: x+ to the right cap on Metal4, x- to the left one on Metal3
    cn_top = y_cn + cn_l + 0.6
    plate = y_caps['3'] - 0.6
    box(cell, 'm5', -13, y_inp - 0.75, -11, plate)
    stack(cell, -13, y_inp - 0.75, -11, y_inp + 0.75, 'm4', 'm5')
    box(cell, 'm4', -13, y_inp - 0.75, 17, y_inp + 0.75)
    stack(cell, 15, y_inp - 0.75, 17, y_inp + 0.75, 'm4', 'm5')
    box(cell, 'm5', 15, cn_top - 1, 17, y_inp + 0.75)
    box(cell, 'm5', 11, y_inn - 0.75, 13, plate)
    stack(cell, 11, y_inn - 0.75, 13, y_inn + 0.75, 'm3', 'm5')
    box(cell, 'm3', -17, y_inn - 0.75, 13, y_inn + 0.75)
    stack(cell, -17, y_inn - 0.75, -15, y_inn + 0.75, 'm3', 'm5')
    box(cell, 'm5', -17, cn_top - 1, -15, y_inn + 0.75)

    label(cell, 'm2', 'vdd', 0, sum(n4['rail']) / 2)
    label(cell, 'm2', 'vss', 0, sum(n3['rail']) / 2)
    return cell


def picture(gds, path):
    """an overview of the drawn layers, cuts and markers hidden"""
    hidden = {'cont', 'v1', 'v2', 'v3', 'v4', 'tv1'}
    shown = {number for name, number in LAYERS.items() if name not in hidden} | {(36, 0), (14, 0)}
    view = pya.LayoutView()
    view.load_layout(gds, 'sg13g2', False)
    view.load_layer_props(os.path.join(os.environ['KLAYOUT_PATH'], 'tech', 'sg13g2.lyp'))
    view.max_hier()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'false')
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = (props.source_layer, props.source_datatype) in shown
        view.set_layer_properties(layer, props)
        layer.next()
    view.zoom_fit()
    view.save_image(path, 900, 700)


def main():
    out = 'build/gds'
    os.makedirs(out, exist_ok=True)
    for draw in (draw_match, draw_cancel):
        cell = draw()
        gds = os.path.join(out, cell.name + '.gds')
        cell.write(gds)
        # klayout -rd png=FOLDER also writes FOLDER/layout_CELL.png
        if globals().get('png'):
            picture(gds, os.path.join(png, f'layout_{cell.name}.png'))


main()
