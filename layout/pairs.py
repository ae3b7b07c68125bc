"""mirrored rows of transistor units, their straps and columns, and the coupling caps, as lna_cancel and
lna_through draw them"""
import math

import pya

from draw import box, cuts, extent, g, ly, pcell, stack, um

DENSITY = 2.0   # mA/um, Metal2 to Metal5 lines over 0.3 um wide
GAP = 0.8        # active to active between units
RAIL = 2.0       # source rail width, Metal2 and Metal3
RAIL_GAP = 1.6   # active bottom to rail top


def width_for(current):
    """Metal2 to Metal5 width for a current in mA, on a 0.2 um step; 1 um holds two Via2 on each stripe"""
    return max(1.0, math.ceil(current / DENSITY / 0.2 - 1e-6) * 0.2)


def mirrored(cell, s):
    """box and stack drawers for one half, x given as the distance from the axis"""
    def b(layer, x1, y1, x2, y2):
        box(cell, layer, s * x1, y1, s * x2, y2)

    def st(x1, y1, x2, y2, low, high):
        xa, xb = sorted((s * x1, s * x2))
        stack(cell, xa, y1, xb, y2, low, high)
    return b, st


def mos_row(parent, name, kind, l, wf, tags, unit_ng, y_place, flip, strap, columns, tap):
    """units centred on the axis, tags 'a', 'b' or 'dummy' from left to right, in a cell of their own with
    the active from 0 to wf, placed at y_place and upside down if flip, which also puts half a's strap and
    bus on the far side. columns holds the x ranges right of the axis of the supply, output and gate columns."""
    cell = ly.create_cell(name)
    parent.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0, flip, 0, y_place)))
    units = [(tag, 1 if tag == 'dummy' else unit_ng) for tag in tags]
    variants = [ly.create_cell(kind, 'SG13_dev', {'w': um(wf * ng), 'l': um(l), 'ng': str(ng)}) for _, ng in units]
    widths = [extent(v, 'activ')[0].width() for v in variants]
    x = g(-(sum(widths) + GAP * (len(units) - 1)) / 2)
    left = x
    rail = (-RAIL_GAP - RAIL, -RAIL_GAP)
    near, far = (0.5, 0.5 + strap), (wf - 0.5 - strap, wf - 0.5)
    straps = {'a': far, 'b': near} if flip else {'a': near, 'b': far}
    near, far = (wf + 0.3, wf + 0.9), (wf + 1.4, wf + 2.0)
    buses = {'a': far, 'b': near} if flip else {'a': near, 'b': far}
    for (tag, ng), variant, width in zip(units, variants, widths):
        # units right of the axis are mirrored, so that the halves of the row are mirror images
        stripes = [(b.left + b.right) / 2 for b in extent(variant, 'm1')]
        fingers = extent(variant, 'poly')
        gx1, gx2 = fingers[0].left, fingers[-1].right
        if x + width / 2 > 0:
            cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(2, True, x + width, 0)))
            stripes = [x + width - sx for sx in stripes]
            gx1, gx2 = x + width - gx2, x + width - gx1
        else:
            cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(x, 0)))
            stripes = [x + sx for sx in stripes]
            gx1, gx2 = x + gx1, x + gx2
        for k, sx in enumerate(stripes):
            if tag == 'dummy':
                box(cell, 'm1', sx - 0.105, 0, sx + 0.105, wf)
                cuts(cell, 'v1', sx - 0.105, 0, sx + 0.105, wf, 0.01)
                box(cell, 'm2', sx - 0.105, rail[1] - 0.3, sx + 0.105, wf)
            elif k % 2 == 0:
                # sources leave through a wider Metal2 below the active, with Metal1 alongside
                box(cell, 'm1', sx - 0.105, -0.6, sx + 0.105, wf)
                cuts(cell, 'v1', sx - 0.105, -0.6, sx + 0.105, wf, 0.01)
                box(cell, 'm2', sx - 0.105, -0.6, sx + 0.105, wf)
                box(cell, 'm2', sx - 0.25, rail[1] - 0.3, sx + 0.25, -0.2)
            else:
                box(cell, 'm1', sx - 0.105, 0, sx + 0.105, wf)
                cuts(cell, 'v1', sx - 0.105, 0, sx + 0.105, wf, 0.01)
                box(cell, 'm2', sx - 0.105, 0, sx + 0.105, wf)
                cuts(cell, 'v2', sx - 0.105, straps[tag][0], sx + 0.105, straps[tag][1], 0.01)
        if gx2 - gx1 < 0.4:
            gx1, gx2 = (gx1 + gx2) / 2 - 0.2, (gx1 + gx2) / 2 + 0.2
        if tag == 'dummy':
            box(cell, 'poly', gx1, -0.9, gx2, -0.1)
            box(cell, 'm1', min(stripes) - 0.15, -0.73, max(stripes) + 0.15, -0.47)
            cuts(cell, 'cont', gx1, -0.75, gx2, -0.45)
            for sx in stripes:
                cuts(cell, 'v1', sx - 0.105, -0.78, sx + 0.105, -0.42, 0.01)
        else:
            box(cell, 'poly', gx1, wf + 0.1, gx2, wf + 0.9)
            box(cell, 'm1', gx1, wf + 0.47, gx2, max(wf + 0.73, buses[tag][1]))
            cuts(cell, 'cont', gx1, wf + 0.45, gx2, wf + 0.75)
            cuts(cell, 'v1', gx1, buses[tag][0], gx2, buses[tag][1])
        x = g(x + width + GAP)
    right = x - GAP

    supply, out, gate = columns['supply'], columns['out'], columns['gate']
    box(cell, 'm2', -supply[1], rail[0], supply[1], rail[1])
    box(cell, 'm3', -supply[1], rail[0], supply[1], rail[1])
    cuts(cell, 'v2', -supply[1], rail[0], supply[1], rail[1])
    if tap:
        tap_y = (rail[0] + rail[1]) / 2 - 0.5
        pcell(cell, tap, {'w': um(g(right - left + 2)), 'l': '1u'}, left - 1, tap_y)
        cuts(cell, 'v1', left - 0.8, tap_y + 0.03, right + 0.8, tap_y + 0.97)
    # each strap and bus runs from its own column to the far end of the row
    for s, tag in ((-1, 'a'), (1, 'b')):
        b, st = mirrored(cell, s)
        st(supply[0], rail[0], supply[1], rail[1], 'm3', 'm4')
        b('m3', out[1], straps[tag][0], left, straps[tag][1])
        st(out[0], straps[tag][0], out[1], straps[tag][1], 'm3', 'm4')
        b('m2', gate[1], buses[tag][0], left, buses[tag][1])
        st(gate[0], buses[tag][0], gate[1], buses[tag][1], 'm2', 'm4')

    def placed(span):
        return (y_place - span[1], y_place - span[0]) if flip else (y_place + span[0], y_place + span[1])
    return {'left': left, 'right': right, 'rail': placed(rail), 'active': placed((0, wf)),
            'straps': {tag: placed(span) for tag, span in straps.items()},
            'buses': {tag: placed(span) for tag, span in buses.items()}, 'edge': placed((wf + 2.0, wf + 2.0))[0]}


def abba(count):
    """tags a and b for count units, ABBA (ABBAAB for three of each)"""
    return ['a' if (i + 1) // 2 % 2 == 0 else 'b' for i in range(count)]


def wells(cell, rows, x1, x2, y1, y2):
    """n-well over each pmos row out to its ring (x1 to x2, y1 to y2), open between the rows for the bias pair"""
    lower, upper = rows
    box(cell, 'nwell', x1, y1, x2, lower['active'][1] + 0.5)
    box(cell, 'nwell', x1, upper['active'][0] - 0.5, x2, y2)


def cap_group(cell, s, size, inner, y):
    """caps in a row outward from the axis, bottom plates joined on Metal5, top plates on TopMetal1"""
    w, l, m = size
    b, _ = mirrored(cell, s)
    for k in range(m):
        x = inner + k * (w + 3)
        pcell(cell, 'cmim', {'w': um(w), 'l': um(l)}, s * x if s > 0 else -(x + w), y)
        if k:
            b('m5', x - 3, y - 0.6, x, y + l + 0.6)
            join = min(10, l - 1)
            b('tm1', x - 4, y + (l - join) / 2, x + 1, y + (l + join) / 2)
    return inner + m * (w + 3) - 3


def landing(cell, s, column, y, plate):
    """gate column up to TopMetal1 and across to the top plate whose edge is at plate"""
    b, st = mirrored(cell, s)
    st(column[0] - 0.8, y - 1.3, column[1] + 0.8, y + 1.3, 'm4', 'tm1')
    b('tm1', column[0] - 0.8, y - 1.3, plate + 1, y + 1.3)


def span(rows, key):
    """lowest and highest edge of the straps or buses over rows, both halves, so that the columns are mirror images"""
    edges = [edge for row in rows for edge in row[key].values()]
    return min(lo for lo, _ in edges), max(hi for _, hi in edges)


def place_columns(inner, widths):
    """x ranges right of the axis for the named columns, outward from inner, with room for a landing"""
    columns, x = {}, inner
    for name, width in widths:
        columns[name] = (g(x), g(x + width))
        x += width + 1.5
    return columns
