import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / 'build' / 'layout'
PCELLS = BUILD / 'pcells'

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
M1 = (8, 0)
V1 = (19, 0)
M2 = (10, 0)
V2 = (29, 0)
M3 = (30, 0)
V3 = (49, 0)
M4 = (50, 0)
V4 = (66, 0)
M5 = (67, 0)
TV1 = (125, 0)
TM1 = (126, 0)
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

# RULES
GRID = 0.005
BUS_W = 0.44
BUS_PITCH = 0.8
VIA = 0.19
TRACK_W = 0.3
TAB_W = 1.64

lib = gdstk.Library('knit', unit=1e-6, precision=1e-9)
top = lib.new_cell('knit_core')
pcell_cells = {}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(layer, x0, y0, x1, y1, cell=None):
    (cell or top).add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))


def box(layer, x, y, w, h):
    rect(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


# PCELLS
def pcell(kind, **params):
    key = kind + '_' + '_'.join(f'{k}{v}' for k, v in params.items()).replace('.', 'p')
    if key in pcell_cells:
        return pcell_cells[key]
    path = PCELLS / f'{key}.gds'
    if not path.exists():
        PCELLS.mkdir(parents=True, exist_ok=True)
        # the kit's PCell library writes scratch modules under fixed names in the temp folder, so
        # two builds at once (signoff's faults) each need their own
        scratch = PCELLS / 'tmp'
        scratch.mkdir(exist_ok=True)
        env = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout",
                   TMPDIR=str(scratch))
        # the kit's PCells run in KLayout's own Python, one cell a call
        subprocess.run([os.environ.get('PYTHON_EXE', 'python3'), str(ROOT / 'layout' / 'pcell.py'),
                        kind, key, str(path)] + [f'{k}={v}' for k, v in params.items()],
                       check=True, env=env)
    cell = gdstk.read_gds(str(path)).cells[0]
    lib.add(cell)
    pcell_cells[key] = cell
    return cell


def shapes(cell, layer):
    found = {}
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found[(round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3))] = None
    return sorted(found, key=lambda b: (b[0], b[1]))


# VIAS
def via1(x, y):
    box(V1, x, y, VIA, VIA)
    box(M1, x, y, 0.21, 0.29)
    box(M2, x, y, 0.2, 0.29)


def via2(x, y):
    box(V2, x, y, VIA, VIA)
    box(M2, x, y, 0.2, 0.29)
    box(M3, x, y, 0.29, 0.2)


def via3(x, y):
    box(V3, x, y, VIA, VIA)
    box(M3, x, y, 0.4, 0.4)
    box(M4, x, y, 0.4, 0.4)


def via4(x, y):
    box(V4, x, y, VIA, VIA)
    box(M4, x, y, 0.4, 0.4)
    box(M5, x, y, 0.4, 0.4)


def contact(x, y):
    box(CONT, x, y, 0.16, 0.16)


# BUSES
class Bus:
    def __init__(self, net, y, width=BUS_W):
        self.net, self.y, self.width = net, y, width
        self.xs = []

    def tap(self, x):
        self.xs.append(x)
        via1(x, self.y)

    def drop(self, x):
        self.xs.append(x)
        via2(x, self.y)

    def draw(self, extra=0.2):
        rect(M2, min(self.xs) - extra, self.y - self.width / 2, max(self.xs) + extra, self.y + self.width / 2)


buses = []


def bus(net, y, width=BUS_W):
    made = Bus(net, y, width)
    buses.append(made)
    return made


# DEVICES
def mos(kind, x, y, params, diffs, gates, routes):
    cell = pcell(kind, **params)
    top.add(gdstk.Reference(cell, (x, y)))
    strips = [s for s in shapes(cell, M1) if s[1] == 0.0]
    polys = [p for p in shapes(cell, GATPOLY)]
    height = strips[0][3]
    assert len(strips) == len(diffs) and len(polys) == len(gates), (kind, params)

    for strip, net in zip(strips, diffs):
        target = routes[net]
        xc = x + (strip[0] + strip[2]) / 2
        if target.y > y:
            rect(M1, x + strip[0], y + height - 0.1, x + strip[2], target.y + 0.145)
        else:
            rect(M1, x + strip[0], target.y - 0.145, x + strip[2], y + 0.1)
        target.tap(xc)

    for poly, net in zip(polys, gates):
        target = routes[net]
        xc = x + (poly[0] + poly[2]) / 2
        pad = max(poly[2] - poly[0], 0.3)
        if target.y > y:
            edge = y + height + 0.18
            rect(GATPOLY, xc - pad / 2, edge - 0.05, xc + pad / 2, edge + 0.4)
            contact(xc, edge + 0.22)
            rect(M1, xc - 0.13, edge + 0.09, xc + 0.13, target.y + 0.145)
        else:
            edge = y - 0.18
            rect(GATPOLY, xc - pad / 2, edge - 0.4, xc + pad / 2, edge + 0.05)
            contact(xc, edge - 0.22)
            rect(M1, xc - 0.13, target.y - 0.145, xc + 0.13, edge - 0.09)
        target.tap(xc)


def label(net, layer, x, y):
    box((layer[0], PIN_DATATYPE), x, y, 0.2, 0.2)
    top.add(gdstk.Label(net, (x, y), layer=layer[0], texttype=TEXT_DATATYPE))


def ring(x0, y0, x1, y1, tie):
    width = 0.6
    for a, b, c, d in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                       (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
        rect(ACTIV, a, b, c, d)
        rect(M1, a, b, c, d)
        if tie == 'p':
            rect(PSD, a - 0.1, b - 0.1, c + 0.1, d + 0.1)
    count_x = int((x1 - x0 - width) / 0.5)
    count_y = int((y1 - y0 - width) / 0.5)
    for i in range(count_x + 1):
        x = x0 + width / 2 + i * (x1 - x0 - width) / count_x
        contact(x, y0 + width / 2)
        contact(x, y1 - width / 2)
    for i in range(1, count_y):
        y = y0 + width / 2 + i * (y1 - y0 - width) / count_y
        contact(x0 + width / 2, y)
        contact(x1 - width / 2, y)


def ring_drop(x, y):
    via1(x, y)
    via2(x, y)
    box(M2, x, y, 0.4, 0.4)


def resistor(x, y, params, nets, routes):
    cell = pcell('rppd', **params)
    top.add(gdstk.Reference(cell, (x, y)))
    pads = [p for p in shapes(cell, M1)]
    for pad, net in zip(pads, nets):
        target = routes[net]
        xc = x + (pad[0] + pad[2]) / 2
        rect(M1, xc - 0.13, target.y - 0.145, xc + 0.13, y + pad[3])
        target.tap(xc)


def capacitor(x, y, size, top_x, bottom_x):
    cell = pcell('cmim', w=f'{size}u', l=f'{size}u')
    top.add(gdstk.Reference(cell, (x, y)))

    # top plate: a TopMetal1 tab down past the bottom plate onto a Metal5 island
    tx, ty = x + top_x, y - 1.7
    rect(TM1, tx - TAB_W / 2, y + 1.0, tx + TAB_W / 2, ty - 0.65)
    box(TV1, tx, ty, 0.42, 0.42)
    box(M5, tx, ty, 0.8, 0.8)
    via4(tx, ty)
    via3(tx, ty)

    # bottom plate: down from its margin
    bx, by = x + bottom_x, y - 0.3
    via4(bx, by)
    via3(bx, by)
    return (tx, ty), (bx, by)


# METAL3 RISERS
# Risers of two nets that touch would short silently in the GDS, so the script stops instead.
drops = []


def drop(net, x, y0, y1):
    lo, hi = min(y0, y1), max(y0, y1)
    for other, ox, olo, ohi in drops:
        if other != net and abs(ox - x) < TRACK_W + 0.21 and olo < hi + 0.21 and lo < ohi + 0.21:
            sys.exit(f'knit_core: Metal3 of {net} at x={x} runs into {other} at x={ox}')
    drops.append((net, x, lo, hi))
    rect(M3, x - TRACK_W / 2, lo - 0.15, x + TRACK_W / 2, hi + 0.15)


def join(net, x, *levels):
    ys = []
    for level in levels:
        assert level.net == net, (level.net, net)
        level.drop(x)
        ys.append(level.y)
    drop(net, x, min(ys), max(ys))


def plate(net, x, y, channel):
    channel[net].drop(x)
    drop(net, x, y, channel[net].y)


# DISCHARGE SINKS: M2, TEN REFERENCE UNITS (R), TEN MREP SINK UNITS (S), TEN THRESHOLD-TOP SINK
# UNITS (K), EACH A LONG DEVICE UNDER ITS SELF-CASCODE, IN ONE COMMON-CENTROID ARRAY ABOUT M2
SINK_ROWS = ['DRSKRSKRSKRSD', 'DDKRSKMKSRKDD', 'DSRKSRKSRKSRD']
SINK_UNIT = {'M': ('VGN2', 'IN'), 'R': ('IDIS', 'IDIS'), 'S': ('IDIS', 'VGR'), 'K': ('VGN2', 'X'),
             'D': ('VSSA', 'VSSA')}
SINK_X, SINK_Y, SINK_PITCH, SINK_ROW = 61.5, 1.5, 5.3, 12.4


def sink_array(channel):
    ring(59.5, 0, 136.5, 39.3, 'p')
    risers = {}
    for row, pattern in enumerate(SINK_ROWS):
        y = SINK_Y + row * SINK_ROW
        routes = {'VSSA': bus('VSSA', y + 1.9), 'IDIS': bus('IDIS', y + 2.7), 'VGN2': bus('VGN2', y + 3.5)}
        drains = {net: bus(net, y + 8.6 + i * BUS_PITCH)
                  for i, net in enumerate(['IN', 'IDIS', 'VGR', 'X', 'VSSA'])}
        for column, kind in enumerate(pattern):
            x = SINK_X + column * SINK_PITCH
            gate, drain = SINK_UNIT[kind]
            if kind == 'D':
                lower = dict(routes, INNER=routes['VSSA'])
                upper = {'INNER': drains['VSSA'], 'DRAIN': drains['VSSA'], 'VSSA': drains['VSSA']}
            else:
                lower = dict(routes, INNER=bus(f'N{row}_{column}', y + 4.3))
                upper = dict(lower, DRAIN=drains[drain])
            mos('nmos', x, y, dict(w='1u', l='4u', ng=1), ['VSSA', 'INNER'], [gate], lower)
            mos('nmos', x + 0.6, y + 5.2, dict(w='5u', l='1u', ng=2), ['INNER', 'DRAIN', 'INNER'],
                [gate, gate], upper)
        for level in list(routes.values()) + list(drains.values()):
            if level.xs:
                risers.setdefault(level.net, []).append(level)
    for i, net in enumerate(['VSSA', 'IDIS', 'VGN2', 'IN', 'VGR', 'X']):
        join(net, 130.7 + i * BUS_PITCH, *risers[net], channel[net])


# M1 (MIDDLE), MREP (P) AND THRESHOLD TOP (T) UNITS: PMOS W=2U L=2U
# Each unit's source runs up to its series switch (2U/0.13U) in the row above: HOLD gates M1's,
# VSSA the always-on twins of Mrep and MT.
PMOS_ROW = 'DTPTPTPTPTP1PTPTPTPTPTD'
PMOS_UNIT = {'1': ('S1', 'IN', 'VG', 'OUT', 'HOLD'), 'P': ('SP', 'VGR', 'VGR', 'VREST', 'VSSA'),
             'T': ('ST', 'X', 'VGT', 'VTOP', 'VSSA')}
UNIT_PITCH, UNIT_Y, SWITCH_Y = 3.2, 83.5, 94.4


def unit_row(channel):
    units = {net: bus(net, 86.4 + i * BUS_PITCH)
             for i, net in enumerate(['OUT', 'IN', 'VG', 'VREST', 'VGR', 'VTOP', 'X', 'VGT', 'VDDA'])}
    gates = {'VSSA': bus('VSSA', 97.4), 'HOLD': bus('HOLD', 98.2)}
    count = {'P': 0, 'T': 0}
    for i, kind in enumerate(PMOS_ROW):
        x = 2 + i * UNIT_PITCH
        if kind == 'D':
            mos('pmos', x, UNIT_Y, dict(w='2u', l='2u', ng=1), ['VDDA', 'VDDA'], ['VDDA'], units)
            continue
        inner, drain, gate, rail, switch_gate = PMOS_UNIT[kind]
        if kind in count:
            count[kind] += 1
            inner = f'{inner}{count[kind]}'
        routes = dict(units, INNER=bus(inner, 93.6), **gates)
        mos('pmos', x, UNIT_Y, dict(w='2u', l='2u', ng=1), ['INNER', drain], [gate], routes)
        mos('pmos', x, SWITCH_Y, dict(w='2u', l='0.13u', ng=1), ['INNER', rail], [switch_gate], routes)
    rect(PSD, 1.82, UNIT_Y - 0.3, 2 + (len(PMOS_ROW) - 1) * UNIT_PITCH + 2.86, UNIT_Y + 2.3)
    for i, net in enumerate(units):
        join(net, 66.0 + i * BUS_PITCH, units[net], channel[net])
    join('VSSA', 65.0, gates['VSSA'], channel['VSSA'])
    label('HOLD', M2, gates['HOLD'].xs[0], gates['HOLD'].y)


def pmos_zone(channel):
    rect(NWELL, 0, 62.0, 94.0, 99.7)
    ring(0.5, 62.5, 93.5, 99.2, 'n')
    ring_drop(40.0, 62.8)
    channel['VDDA'].drop(40.0)
    drop('VDDA', 40.0, channel['VDDA'].y, 62.8)

    # FOLD SOURCE MPF, TWO ROWS OF 36 FINGERS
    for y in (64.5, 73.5):
        fold = {net: bus(net, y + 5.9 + i * BUS_PITCH) for i, net in enumerate(['VDDA', 'FOLD', 'VBPF'])}
        mos('pmos', 2, y, dict(w='180u', l='1u', ng=36), ['VDDA', 'FOLD'] * 18 + ['VDDA'], ['VBPF'] * 36, fold)
        for i, net in enumerate(['VDDA', 'FOLD', 'VBPF']):
            join(net, 10.0 + i * BUS_PITCH, fold[net], channel[net])

    # PMOS CASCODE MPC
    cascode = {net: bus(net, 73.4 + i * BUS_PITCH) for i, net in enumerate(['FOLD', 'OUT', 'VBPC'])}
    mos('pmos', 55, 64.5, dict(w='120u', l='1u', ng=15), ['FOLD', 'OUT'] * 8, ['VBPC'] * 15, cascode)
    for i, net in enumerate(['FOLD', 'OUT', 'VBPC']):
        join(net, 60.0 + i * BUS_PITCH, cascode[net], channel[net])

    # MIC GATE SOURCE MPCI
    source = {net: bus(net, 70.4 + i * BUS_PITCH) for i, net in enumerate(['VCID', 'VDDA', 'VBPF'])}
    mos('pmos', 78, 64.5, dict(w='5u', l='1u', ng=1), ['VCID', 'VDDA'], ['VBPF'], source)
    for i, net in enumerate(['VCID', 'VDDA', 'VBPF']):
        join(net, 80.6 + i * BUS_PITCH, source[net], channel[net])

    # VBP FILTER RESISTOR, BODY IN THE WELL AT VDDA LIKE ITS SCHEMATIC BULK
    ends = {'VBP': bus('VBP', 64.3), 'VBPF': bus('VBPF', 65.1)}
    resistor(84, 66.3, dict(w='0.5u', l='24u', b=11), ['VBP', 'VBPF'], ends)
    join('VBP', 85.0, ends['VBP'], channel['VBP'])
    join('VBPF', 86.0, ends['VBPF'], channel['VBPF'])

    unit_row(channel)


# P-SUBSTRATE FILTER RESISTORS
# (left, right, length, bends)
RESISTORS = [('VCID', 'VCI', '24u', 5), ('VBN', 'VBNF', '48u', 11), ('IDIS', 'VGN2', '48u', 11),
             ('VGR', 'VG', '48u', 11), ('VGR', 'VGT', '48u', 11), ('X', 'XZ', '24u', 11)]


def resistors(channel):
    for i, (left, right, length, bends) in enumerate(RESISTORS):
        x = 96 + i * 9.2
        ends = {left: bus(left, 64.3), right: bus(right, 65.1)}
        resistor(x, 66.3, dict(w='0.5u', l=length, b=bends), [left, right], ends)
        join(left, x + 5.0, ends[left], channel[left])
        join(right, x + 6.0, ends[right], channel[right])


# CAPACITORS ABOVE THE DEVICES: (size, x, y, top plate, bottom plate, top pin, bottom pin)
CAPACITORS = [
    (9.08, 14, 2.5, 'IN', 'OUT', 2.5, 6.5),
    (38, 0, 16, 'VGT', 'VSSA', 8, 9),
    (38, 41, 16, 'XZ', 'VSSA', 3, 4),
    (31.5, 82, 16, 'OUT', 'VSSA', 3, 4),
    (30, 116.5, 16, 'VCI', 'VSSA', 3, 4),
    (38, 0, 58, 'VBPC', 'VDDA', 14, 15),
    (38, 41, 58, 'VGN2', 'VSSA', 6, 7),
    (38, 82, 58, 'VG', 'VSSA', 6, 7),
    (20, 123, 58, 'VBNC', 'VSSA', 3, 4),
    (54, 0, 100, 'VBPF', 'VDDA', 30, 31),
    (54, 57, 100, 'VTOP', 'VSSA', 7, 8),
    (38, 114, 100, 'VBNF', 'VSSA', 3, 4),
]


def capacitors(channel):
    for size, x, y, top_net, bottom_net, top_x, bottom_x in CAPACITORS:
        (tx, ty), (bx, by) = capacitor(x, y, size, top_x, bottom_x)
        plate(top_net, tx, ty, channel)
        plate(bottom_net, bx, by, channel)


def main():
    # CHANNEL (Metal2 tracks between the NMOS and the PMOS zones)
    channel_nets = ['IN', 'INA', 'OUT', 'FOLD', 'VCI', 'VCID', 'VBNF', 'VBN', 'VBNC', 'VBPF', 'VBP',
                    'VBPC', 'VREST', 'IDIS', 'VGN2', 'VGR', 'VG', 'VGT', 'X', 'XZ', 'VTOP']
    channel = {'VSSA': bus('VSSA', 41.8, 1.6)}
    for i, net in enumerate(channel_nets):
        channel[net] = bus(net, 43.4 + i * BUS_PITCH)
    channel['VDDA'] = bus('VDDA', channel[channel_nets[-1]].y + 1.6, 1.6)

    # INPUT PAIR MI / MIC, INTERDIGITATED, ONE DUMMY GATE AT EACH END, IN ITS OWN RING
    ring(0, 0, 33.0, 19.2, 'p')
    ring(32.4, 0, 57.1, 19.2, 'p')
    y = 14.4
    csa = {net: bus(net, y + i * BUS_PITCH) for i, net in enumerate(['VSSA', 'XI', 'FOLD', 'INA', 'VCI'])}
    gates = ['VSSA'] + ['INA', 'VCI', 'VCI', 'INA'] * 8 + ['VSSA']
    diffs = ['VSSA', 'VSSA'] + ['XI', 'FOLD', 'XI', 'VSSA'] * 8 + ['VSSA']
    mos('nmos', 1.5, 1.5, dict(w='408u', l='0.5u', ng=34), diffs, gates, csa)

    # NMOS LOAD MNL AND CASCODE MNC, SHARING NX
    load = {'VSSA': bus('VSSA', 3.65), 'VBNF': bus('VBNF', 4.45), 'NX': bus('NX', 5.25),
            'OUT': bus('OUT', 12.5), 'VBNC': bus('VBNC', 13.3)}
    mos('nmos', 34, 1.5, dict(w='15u', l='1u', ng=12), ['VSSA', 'NX'] * 6 + ['VSSA'], ['VBNF'] * 12, load)
    mos('nmos', 34, 6.6, dict(w='60u', l='1u', ng=12), ['NX', 'OUT'] * 6 + ['NX'], ['VBNC'] * 12, load)

    # MIC GATE DIODES MDC / MDI
    diode = {'VSSA': bus('VSSA', 5.4), 'DCI': bus('DCI', 6.2), 'VCID': bus('VCID', 7.0)}
    mos('nmos', 53, 1.5, dict(w='6u', l='0.5u', ng=2), ['VCID', 'DCI', 'VSSA'], ['VCID', 'DCI'], diode)

    join('VSSA', 2.2, csa['VSSA'], channel['VSSA'])
    join('FOLD', 3.0, csa['FOLD'], channel['FOLD'])
    join('INA', 3.8, csa['INA'], channel['INA'])
    join('VCI', 4.6, csa['VCI'], channel['VCI'])
    join('OUT', 35.0, load['OUT'], channel['OUT'])
    join('VBNC', 35.8, load['VBNC'], channel['VBNC'])
    join('VBNF', 36.6, load['VBNF'], channel['VBNF'])
    join('VSSA', 37.4, load['VSSA'], channel['VSSA'])
    join('VSSA', 53.2, diode['VSSA'], channel['VSSA'])
    join('VCID', 54.0, diode['VCID'], channel['VCID'])
    ring_drop(30.0, 18.9)
    channel['VSSA'].drop(30.0)
    drop('VSSA', 30.0, 18.9, channel['VSSA'].y)

    # THRESHOLD SHUNT
    # Its drain VSH is a port of its own, joined to VTOP a level up, where a probe can break the loop.
    shunt = {'VSH': bus('VSH', 10.5), 'VSSA': bus('VSSA', 11.3), 'X': bus('X', 12.1)}
    mos('nmos', 53, 9.0, dict(w='0.6u', l='0.5u', ng=1), ['VSH', 'VSSA'], ['X'], shunt)
    join('X', 56.0, shunt['X'], channel['X'])
    shunt['VSSA'].tap(56.6)

    sink_array(channel)
    pmos_zone(channel)
    resistors(channel)
    capacitors(channel)

    for b in buses:
        if b.xs:
            b.draw()
    label('VSH', M2, min(shunt['VSH'].xs), shunt['VSH'].y)
    for i, net in enumerate(['VSSA', 'IN', 'INA', 'OUT', 'VREST', 'IDIS', 'VTOP', 'VBP', 'VBPC', 'VBN',
                             'VBNC', 'VDDA']):
        label(net, M2, min(channel[net].xs) - 0.1, channel[net].y)

    BUILD.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(BUILD / 'knit_core.gds'))


if __name__ == '__main__':
    main()
