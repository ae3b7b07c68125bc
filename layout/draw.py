"""shared drawing primitives of the layout scripts: layers, cuts, metal stacks, labels, kit PCells,
tap rings and the overview picture"""
import os

import pya

LAYERS = {
    'activ': (1, 0), 'psd': (14, 0), 'poly': (5, 0), 'cont': (6, 0), 'nwell': (31, 0),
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
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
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


def ring(cell, tap, x1, y1, x2, y2, ties=()):
    """a 1 um tap ring on the box's edge, with Via1 where the rails of ties (y ranges) cross its sides"""
    for y in (y1, y2 - 1):
        pcell(cell, tap, {'w': um(g(x2 - x1)), 'l': '1u'}, x1, y)
    # the sides stop short of the corners, whose contacts would be too close, and the gaps are filled
    for x in (x1 + 1, x2):
        pcell(cell, tap, {'w': um(g(y2 - y1 - 2.5)), 'l': '1u'}, x, y1 + 1.25, 1)
    for x in (x1, x2 - 1):
        box(cell, 'activ', x, y1, x + 1, y2)
        if tap == 'ptap1':
            box(cell, 'psd', x - 0.03, y1, x + 1.03, y2)
    box(cell, 'm1', x1 + 0.03, y1 + 0.03, x2 - 0.03, y1 + 0.97)
    box(cell, 'm1', x1 + 0.03, y2 - 0.97, x2 - 0.03, y2 - 0.03)
    box(cell, 'm1', x1 + 0.03, y1 + 0.03, x1 + 0.97, y2 - 0.03)
    box(cell, 'm1', x2 - 0.97, y1 + 0.03, x2 - 0.03, y2 - 0.03)
    for lo, hi in ties:
        for x in (x1, x2 - 1):
            cuts(cell, 'v1', x + 0.03, lo, x + 0.97, hi)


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


def write(cell, png=None):
    """the cell to build/gds/CELL.gds, and its picture to png/layout_CELL.png if png names a folder"""
    out = 'build/gds'
    os.makedirs(out, exist_ok=True)
    gds = os.path.join(out, cell.name + '.gds')
    cell.write(gds)
    print(f'{cell.name}: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um')
    if png:
        picture(gds, os.path.join(png, f'layout_{cell.name}.png'))
