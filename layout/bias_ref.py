import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import box, cuts, g, label, ly, pcell, ring, stack, um, write  # noqa: E402
from rows import PITCH, TRACK, TRUNK_W, Column  # noqa: E402

# as in xschem/bias_ref.sch: kind, w (um, all fingers), l (um), fingers, drain, gate, source
DEVICES = {
    'mn1': ('nmos', 60, 2, 6, 'vbnc', 'vbnc', 'vss'),
    'mn2': ('nmos', 480, 2, 48, 'vbp', 'vbnc', 'rsrc'),
    'ms2': ('nmos', 30, 2, 3, 'nst', 'vbnc', 'vss'),
    'mns2': ('nmos', 16, 2, 2, 'pd4', 'vbnc', 'vss'),
    'mn3': ('nmos', 25.2, 2, 6, 'vbn', 'vbn', 'vss'),
    'mn12': ('nmos', 60, 2, 15, 'nn2', 'vbn', 'vss'),
    'mn13': ('nmos', 20, 2, 5, 'nota', 'vbn', 'vss'),
    'mnb': ('nmos', 4, 2, 1, 'vty', 'vtx', 'vss'),
    'mns1': ('nmos', 9.6, 2, 2, 'pd4', 'vtx', 'vss'),
    'mn14': ('nmos', 6, 0.13, 2, 'ibp2', 'en', 'nn2'),
    'mn15': ('nmos', 2, 0.13, 1, 'ibota', 'en', 'nota'),
    'mne4': ('nmos', 20, 0.13, 4, 'rtail', 'en', 'vss'),
    'mna': ('nmos', 20, 0.13, 2, 'vtx', 'vtg', 'vss'),
    'mni0': ('nmos', 0.5, 0.13, 1, 'enb', 'en', 'vss'),
    'mne1': ('nmos', 1, 0.13, 1, 'vbnc', 'enb', 'vss'),
    'mne2': ('nmos', 1, 0.13, 1, 'vbn', 'enb', 'vss'),
    'mne3': ('nmos', 1, 0.13, 1, 'nst', 'enb', 'vss'),
    'mnex': ('nmos', 1, 0.13, 1, 'vtx', 'enb', 'vss'),
    'ms3': ('nmos', 0.5, 1, 1, 'vbp', 'nst', 'vss'),
    'mna0': ('nmos', 1, 0.13, 1, 'tp0', 'trim0', 'ns0'),
    'mnb0': ('nmos', 1, 0.13, 1, 'ns0', 'en', 'vss'),
    'mna1': ('nmos', 1, 0.13, 1, 'tp1', 'trim1', 'ns1'),
    'mnb1': ('nmos', 1, 0.13, 1, 'ns1', 'en', 'vss'),
    'mna2': ('nmos', 1, 0.13, 1, 'tp2', 'trim2', 'ns2'),
    'mnb2': ('nmos', 1, 0.13, 1, 'ns2', 'en', 'vss'),
    'mpi0': ('pmos', 1, 0.13, 1, 'enb', 'en', 'vdd'),
    'mpe1': ('pmos', 1, 0.13, 1, 'vbp', 'en', 'vdd'),
    'mpey': ('pmos', 1, 0.13, 1, 'vty', 'en', 'vdd'),
    'mpe4': ('pmos', 1, 0.13, 1, 'pd4', 'en', 'vdd'),
    'mpa0': ('pmos', 1, 0.13, 1, 'tp0', 'trim0', 'vdd'),
    'mpb0': ('pmos', 1, 0.13, 1, 'tp0', 'en', 'vdd'),
    'mpa1': ('pmos', 1, 0.13, 1, 'tp1', 'trim1', 'vdd'),
    'mpb1': ('pmos', 1, 0.13, 1, 'tp1', 'en', 'vdd'),
    'mpa2': ('pmos', 1, 0.13, 1, 'tp2', 'trim2', 'vdd'),
    'mpb2': ('pmos', 1, 0.13, 1, 'tp2', 'en', 'vdd'),
    'ms1': ('pmos', 0.5, 12, 1, 'nst', 'enb', 'vdd'),
    'mpu': ('pmos', 0.5, 3, 1, 'vtx', 'enb', 'vdd'),
    'mp5': ('pmos', 19.2, 0.13, 4, 'ibn3', 'enb', 'pn3f'),
    'mp7': ('pmos', 1.2, 0.13, 1, 'ibn3', 'tp0', 'pn3t0'),
    'mp9': ('pmos', 2.4, 0.13, 1, 'ibn3', 'tp1', 'pn3t1'),
    'mp11': ('pmos', 4.8, 0.13, 1, 'ibn3', 'tp2', 'pn3t2'),
    'mp4': ('pmos', 96, 1, 16, 'pn3f', 'vty', 'vdd'),
    'mp6': ('pmos', 6, 1, 1, 'pn3t0', 'vty', 'vdd'),
    'mp8': ('pmos', 12, 1, 2, 'pn3t1', 'vty', 'vdd'),
    'mp10': ('pmos', 24, 1, 4, 'pn3t2', 'vty', 'vdd'),
    'mpy': ('pmos', 8, 1, 2, 'vty', 'vty', 'vdd'),
    'mpx': ('pmos', 8, 1, 2, 'vtx', 'vty', 'vdd'),
    'mpr': ('pmos', 8, 1, 2, 'vtg', 'vty', 'vdd'),
    'mp1': ('pmos', 12, 1, 2, 'vbnc', 'vbp', 'vdd'),
    'mp2': ('pmos', 12, 1, 2, 'vbp', 'vbp', 'vdd'),
    'mp3': ('pmos', 12, 1, 2, 'vbn', 'vbp', 'vdd'),
    'mpinj': ('pmos', 2.25, 1, 1, 'vtg', 'vbp', 'vdd'),
    'mpd4': ('pmos', 200, 1, 20, 'pd4', 'pd4', 'vdd'),
    'mp4n': ('pmos', 400, 1, 40, 'ibn4', 'pd4', 'vdd'),
}
# resistors (w um, l um, ends) and the miller cap (w um, l um, top plate, bottom plate)
RESISTORS = {'r1': (1, 13.95, ('rsrc', 'rtail')), 'rvt': (0.5, 35, ('vtg', 'vss'))}
CAP = (30, 30, 'vtx', 'vtg')

# rows from the bottom up: the left column, then the right one below its n-well and in it. units are
# DEVICE:FINGERS; a matched group is a palindrome: its half from the end inwards, the centre unit if any,
# the half again mirrored, and a dummy at each end; plain units may stand left and right of it.
LEFT_ROWS = [
    ('core_outer', {'half': ['mn2:3', 'mn2:3'], 'centre': 'mn1:1'}),
    ('core_inner', {'half': ['mn2:3', 'mn1:1', 'mn2:3']}),
    ('core_mid', {'half': ['mns2:1', 'ms2:1'], 'centre': 'ms2:1', 'dummy': 'ms2'}),
    ('core_inner', {'half': ['mn2:3', 'mn1:1', 'mn2:3']}),
    ('core_outer', {'half': ['mn2:3', 'mn2:3'], 'centre': 'mn1:1'}),
    ('vbn_a', {'half': ['mn12:1', 'mn3:1', 'mn13:1', 'mn12:1', 'mn3:1', 'mn12:1'], 'centre': 'mn12:1'}),
    ('vbn_b', {'half': ['mn12:1', 'mn3:1', 'mn12:1', 'mn13:1', 'mn12:1', 'mn12:1'], 'centre': 'mn13:1'}),
]
N_ROWS = [
    ('switch_n', {'left': ['mn14:2', 'mn15:1', 'mne4:4'], 'half': ['mns1:1'], 'centre': 'mnb:1', 'right': ['mna:2']}),
    ('logic_n', {'units': ['mni0:1', 'mne1:1', 'mne2:1', 'mne3:1', 'mnex:1', 'ms3:1', 'mna0:1', 'mnb0:1',
                           'mna1:1', 'mnb1:1', 'mna2:1', 'mnb2:1']}),
]
P_ROWS = [
    ('logic_p', {'units': ['mpi0:1', 'mpe1:1', 'mpey:1', 'mpe4:1', 'mpa0:1', 'mpb0:1', 'mpa1:1', 'mpb1:1',
                           'mpa2:1', 'mpb2:1', 'mpu:1', 'ms1:1']}),
    ('vty_a', {'left': ['mp5:4', 'mp7:1'], 'half': ['mp4:2', 'mp8:1', 'mp4:2', 'mp10:1'], 'centre': 'mp6:1',
               'right': ['mp9:1', 'mp11:1']}),
    ('vty_b', {'half': ['mp4:2', 'mpr:1', 'mp10:1', 'mpx:1', 'mp4:2', 'mpy:1']}),
    ('vbp', {'half': ['mp3:1', 'mp1:1', 'mp2:1'], 'centre': 'mpinj:1'}),
    ('pd4_a', {'half': ['mp4n:5', 'mpd4:5', 'mp4n:5']}),
    ('pd4_b', {'half': ['mp4n:5', 'mpd4:5', 'mp4n:5']}),
]
PORTS = ['en', 'trim0', 'trim1', 'trim2', 'ibp2', 'ibn3', 'ibn4', 'ibota', 'vdd', 'vss']

# vertical metal4 trunks of each column from left to right; vtx and vtg lie two apart for their landings
# under the cap
LEFT_TRUNKS = ['vss', 'rsrc', 'rtail', 'vtg', 'vbnc', 'vbp', 'nst', 'pd4', 'vbn', 'nn2', 'nota']
RIGHT_TRUNKS = ['vss', 'en', 'trim0', 'trim1', 'trim2', 'enb', 'tp0', 'tp1', 'tp2', 'nst', 'vbnc', 'rtail', 'vbp',
                'vbn', 'nn2', 'nota', 'pn3f', 'pn3t0', 'pn3t1', 'pn3t2', 'vty', 'vtx', 'ibn4', 'vtg', 'pd4', 'vdd']


def resistor_band(cell, nets, y0):
    """rvt and r1 laid flat, rvt below, each between two dummies 1 um longer at each end that are tied
    together and to vss; the ends rise on metal2 to tracks above the band. Returns the band's top edge."""
    rvt_w, rvt_l, _ = RESISTORS['rvt']
    r1_w, r1_l, _ = RESISTORS['r1']
    x_rvt = g(-rvt_l / 2)
    x_r1 = g(x_rvt + 3)
    blocks = [('rvt', x_rvt, y0), ('r1', x_r1, g(y0 + 3 * (rvt_w + 1.0) + 0.5))]
    top = blocks[1][2] + 3 * (r1_w + 1.0)
    ends = ['vss', 'vtg', 'rsrc', 'rtail']
    y_track = {net: g(top + 0.6 + i * PITCH) for i, net in enumerate(ends)}
    risers = []
    for name, x, y in blocks:
        w, length, (head, foot) = RESISTORS[name]
        pitch = w + 1.0
        for k in range(3):
            yk = y + k * pitch
            longer = 1.0 if k != 1 else 0.0
            xa, xb = x - longer, x + length + longer
            pcell(cell, 'rppd', {'w': um(w), 'l': um(length + 2 * longer), 'b': '0'}, xa, yk + w, 3)
            for end, (p1, p2) in enumerate(((xa - 0.45, xa - 0.11), (xb + 0.11, xb + 0.45))):
                box(cell, 'm1', p1, yk, p2, yk + w)
                if k == 1:
                    risers.append(((p1 + p2) / 2, yk, (foot, head)[end]))
        # the dummies' ends joined by metal1 bars, each bar rising to vss
        for p1, p2 in ((x - 1.45, x - 1.11), (x + length + 1.11, x + length + 1.45)):
            box(cell, 'm1', p1, y, p2, y + 2 * pitch + w)
            risers.append(((p1 + p2) / 2, y, 'vss'))
    reach = {}
    for rx, ry, net in risers:
        ty = y_track[net]
        box(cell, 'v1', rx - 0.095, ry + 0.1, rx + 0.095, ry + 0.29)
        box(cell, 'm2', rx - 0.15, ry + 0.05, rx + 0.15, ty + TRACK)
        box(cell, 'v2', rx - 0.095, ty + 0.105, rx + 0.095, ty + 0.295)
        reach.setdefault(net, []).append(rx)
    for net, xs in reach.items():
        y = y_track[net]
        box(cell, 'm3', min(xs) - 0.3, y, max(xs) + 0.3, y + TRACK)
        nets.add(net, min(xs) - 0.3, max(xs) + 0.3, y, y + TRACK)
    return y_track[ends[-1]] + TRACK


def cap_landing(col, cap_y):
    """the miller cap with its lower edge at cap_y, landing on the vtg and vtx trunks below it"""
    cell = col.cell
    w, l, top, bottom = CAP
    pcell(cell, 'cmim', {'w': um(w), 'l': um(l)}, g(-w / 2), cap_y)
    xb, xt = col.x[bottom], col.x[top]
    box(cell, 'm5', xb - 0.5, cap_y - 3.0, xb + 0.5, cap_y)
    cuts(cell, 'v4', xb - 0.4, cap_y - 2.9, xb + 0.4, cap_y - 1.6)
    col.nets.add(bottom, xb, xb, cap_y - 2.9, cap_y - 1.6)
    cuts(cell, 'v4', xt - 0.4, cap_y - 4.6, xt + 0.4, cap_y - 3.0)
    box(cell, 'm5', xt - 0.85, cap_y - 4.7, xt + 0.85, cap_y - 2.9)
    cuts(cell, 'tv1', xt - 0.85, cap_y - 4.7, xt + 0.85, cap_y - 2.9)
    box(cell, 'tm1', xt - 1.0, cap_y - 4.8, xt + 1.0, cap_y + 2)
    col.nets.add(top, xt, xt, cap_y - 4.6, cap_y - 3.0)


def draw_bias():
    cell = ly.create_cell('bias_ref')

    # left: the resistors, then the core and the vbn mirror
    left = Column('bias_ref_left', LEFT_TRUNKS, DEVICES)
    y = resistor_band(left.cell, left.nets, 3.0) + 1.0
    left_top = left.rows(LEFT_ROWS, y, 'ptap1')

    # right: the switches and the logic, then the pmos rows in an n-well inside an ntap ring, the cap
    # over the upper ones
    right = Column('bias_ref_right', RIGHT_TRUNKS, DEVICES)
    y_ring = g(right.rows(N_ROWS, 3.0, 'ptap1') + 1.5)
    n_half = right.half()
    right.spans = []
    y = right.rows(P_ROWS, y_ring + 2.0, 'ntap1')
    p_half = g(right.half() + 1.5)
    ring_top = g(y + 1.5)
    ring(right.cell, 'ntap1', -p_half - 1, y_ring, p_half + 1, ring_top)
    box(right.cell, 'nwell', -p_half - 1, y_ring, p_half + 1, ring_top)
    right.ties += [('vdd', y_ring, y_ring + 1), ('vdd', ring_top - 1, ring_top)]
    cap_landing(right, g(ring_top - 2.5 - CAP[1]))

    # the columns side by side; nets in both meet on metal5 bridges low in the cell
    x_right = g(left.half() + 2.0 + max(n_half, p_half + 1))
    shared = [net for net in LEFT_TRUNKS if net in left.nets.tracks and net in right.nets.tracks]
    for i, net in enumerate(shared):
        y1 = g(left_top / 4 + i * 1.4)
        for col in (left, right):
            col.nets.add(net, col.x[net], col.x[net], y1, y1 + 0.8)
        xa, xb = left.x[net], x_right + right.x[net]
        box(cell, 'm5', xa - 0.4, y1, xb + 0.4, y1 + 0.8)
        for x in (xa, xb):
            cuts(cell, 'v4', x - 0.4, y1, x + 0.4, y1 + 0.8)
    for col, x in ((left, 0), (right, x_right)):
        col.trunks()
        cell.insert(pya.DCellInstArray(col.cell.cell_index(), pya.DTrans(x, 0)))

    # substrate ring round the cell, tied to vss where each column's trunk meets it
    x1 = g(-left.half() - 1.5)
    x2 = g(x_right + max(n_half, p_half + 1) + 1.5)
    ring(cell, 'ptap1', x1 - 1, 0, x2 + 1, g(max(left_top, ring_top) + 1.5))
    for x in (left.x['vss'], x_right + right.x['vss']):
        stack(cell, x - TRUNK_W / 2, 0.03, x + TRUNK_W / 2, 0.97, 'm1', 'm4')

    for net in PORTS:
        col, x = (right, x_right) if net in right.nets.tracks else (left, 0)
        x1, x2, y1, y2 = col.nets.tracks[net][0]
        if net in col.x:
            label(cell, 'm4', net, x + col.x[net], (y1 + y2) / 2)
        else:
            label(cell, 'm3', net, x + (x1 + x2) / 2, (y1 + y2) / 2)
    return cell


# klayout -rd png=FOLDER also writes FOLDER/layout_bias_ref.png
write(draw_bias(), globals().get('png'))
